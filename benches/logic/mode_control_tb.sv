// Self-checking testbench of the mode controller
`timescale 1ns / 1ps

module mode_control_tb;

    localparam time PERIOD = 10us;
    localparam time HALF = PERIOD / 2;
    localparam int SWAP_CLOCKS = 16;

    logic clk = 1'b0;
    logic test_en = 1'b0;
    logic mode_in = 1'b0;
    logic hold;
    logic ref_en;
    logic ref_sel;
    logic mux_en;

    int failures = 0;
    int checks = 0;

    mode_control dut (
        .clk(clk),
        .test_en(test_en),
        .mode_in(mode_in),
        .hold(hold),
        .ref_en(ref_en),
        .ref_sel(ref_sel),
        .mux_en(mux_en)
    );

    always #(HALF) clk = ~clk;

    // watchdog
    initial begin
        #(5000 * PERIOD);
        $fatal(1, "mode_control_tb did not finish within 5000 clocks");
    end

    // edge monitor
    // test_en falling clears the mode lines at once, away from any rising clk edge. We allow that single
    // exception because clock_gen re-times every mode line to the rising edge before it reaches a switch.
    time last_rise = 0;
    time last_reset = 0;
    bit monitor_on = 1'b0;

    always @(posedge clk) last_rise = $time;
    always @(negedge test_en) last_reset = $time;

    always @(hold, ref_en, ref_sel, mux_en) begin
        if (monitor_on) begin
            checks++;
            if ($time != last_rise && $time != last_reset) begin
                failures++;
                $display("FAIL %t: a mode line changed away from a rising clk edge and a reset", $realtime);
            end
        end
    end

    // checks
    task automatic check_line(input string context_text, input string line, input logic value,
                              input logic expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL %t, %s: %s is %b, expected %b", $realtime, context_text, line, value, expected);
        end
    endtask

    // ref_sel_expected only matters in reference-step mode
    task automatic check_mode(input string context_text, input logic [1:0] code, input logic ref_sel_expected);
        check_line(context_text, "hold", hold, code == 2'b01 || code == 2'b10);
        check_line(context_text, "mux_en", mux_en, code == 2'b01);
        check_line(context_text, "ref_en", ref_en, code == 2'b11);
        check_line(context_text, "ref_sel", ref_sel, code == 2'b11 ? ref_sel_expected : 1'b0);
    endtask

    // mode_in for the window ending at rising edge k after the release
    // Every bit outside the frame is the inverted MSB, so a frame sampled one edge early or late, or loaded
    // again from later bits, gives another code. Codes 01 and 10 catch a swapped bit order.
    function automatic logic frame_bit(input logic [1:0] code, input int k);
        if (k == 3) return code[1];
        if (k == 4) return code[0];
        return ~code[1];
    endfunction

    // release in the high phase (after a rising edge) or the low phase (after a falling edge)
    task automatic release_test_en(input logic [1:0] code, input bit high_phase, input time offset);
        if (high_phase) @(posedge clk);
        else @(negedge clk);
        #(offset);
        mode_in = frame_bit(code, 1);
        test_en = 1'b1;
    endtask

    // One frame from release to reset. test_en falls after `rises` rising edges, at the next falling edge
    // or in the middle of the high phase. Outputs are checked just after every rising edge.
    task automatic run_frame(input string name, input logic [1:0] code, input bit release_high,
                             input time release_offset, input int rises, input bit fall_high);
        string context_text;
        int clocks_loaded;

        check_mode({name, ", before release"}, 2'b00, 1'b0);
        release_test_en(code, release_high, release_offset);

        for (int k = 1; k <= rises; k++) begin
            @(posedge clk);
            #1;
            context_text = $sformatf("%s, rising edge %0d after release", name, k);
            if (k < 4) begin
                check_mode(context_text, 2'b00, 1'b0);
            end else begin
                clocks_loaded = k - 4;
                check_mode(context_text, code, (clocks_loaded / SWAP_CLOCKS) % 2);
            end

            if (k == rises && fall_high) begin
                #(HALF / 2 - 1);
            end else begin
                @(negedge clk);
                mode_in = frame_bit(code, k + 1);
            end
        end

        test_en = 1'b0;
        #1;
        check_mode({name, ", at reset"}, 2'b00, 1'b0);

        // reset holds while mode_in keeps moving
        repeat (2) begin
            @(negedge clk);
            mode_in = ~mode_in;
            @(posedge clk);
            #1;
            check_mode({name, ", in reset"}, 2'b00, 1'b0);
        end
    endtask

    logic [1:0] code;
    logic [1:0] next_code;
    string name;

    initial begin
        $timeformat(-6, 3, " us", 0);
        repeat (2) @(posedge clk);
        #1;
        monitor_on = 1'b1;
        check_mode("start-up reset", 2'b00, 1'b0);

        // every code, released at a falling edge
        for (int index = 0; index < 4; index++) begin
            code = index[1:0];
            run_frame($sformatf("code %b", code), code, 1'b0, 0, 4 + 12, 1'b0);
        end

        // release at both ends and the middle of each clock phase, and fall in both phases
        for (int index = 0; index < 4; index++) begin
            code = index[1:0];
            run_frame($sformatf("code %b, released 10 ns after a rising edge", code), code, 1'b1, 10ns, 6, 1'b1);
            run_frame($sformatf("code %b, released mid high phase", code), code, 1'b1, HALF / 2, 6, 1'b0);
            run_frame($sformatf("code %b, released mid low phase", code), code, 1'b0, HALF / 2, 6, 1'b1);
            run_frame($sformatf("code %b, released 10 ns before a rising edge", code), code, 1'b0,
                      HALF - 10ns, 6, 1'b0);
        end

        // reset in mid-frame, then a frame of another code
        for (int rises = 1; rises <= 3; rises++) begin
            for (int index = 0; index < 4; index++) begin
                code = index[1:0];
                next_code = ~code;
                name = $sformatf("code %b cut after %0d rising edges", code, rises);
                run_frame({name, " at a falling edge"}, code, 1'b0, 0, rises, 1'b0);
                run_frame($sformatf("code %b after a cut frame", next_code), next_code, 1'b0, 0, 8, 1'b0);
                run_frame({name, " in the high phase"}, code, 1'b0, 0, rises, 1'b1);
                run_frame($sformatf("code %b after a cut frame", next_code), next_code, 1'b0, 0, 8, 1'b0);
            end
        end

        // reference step over six swaps, reset once with ref_sel high
        run_frame("reference step", 2'b11, 1'b0, 0, 4 + 6 * SWAP_CLOCKS, 1'b0);
        run_frame("reference step reset with ref_sel high", 2'b11, 1'b0, 0, 4 + SWAP_CLOCKS + 3, 1'b1);
        run_frame("buffer after reference step", 2'b01, 1'b0, 0, 4 + 2 * SWAP_CLOCKS, 1'b0);

        $display("mode_control_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
