// Reset test of the mode controller: outputs known while test_en is low from time zero
`timescale 1ns / 1ps

module mode_control_reset_tb;

    localparam time PERIOD = 10us;

    logic clk = 1'b0;
    logic test_en = 1'b0;
    logic mode_in = 1'bx;
    logic hold;
    logic ref_en;
    logic ref_sel;
    logic mux_en;

    mode_control dut (
        .clk(clk),
        .test_en(test_en),
        .mode_in(mode_in),
        .hold(hold),
        .ref_en(ref_en),
        .ref_sel(ref_sel),
        .mux_en(mux_en)
    );

    always #(PERIOD / 2) clk = ~clk;

    // An output counts once, however many of the samples find it unknown.
    logic [3:0] unknown = 4'b0000;

    task automatic check_known(input string context_text, input int index, input string line, input logic value);
        if ($isunknown(value)) begin
            unknown[index] = 1'b1;
            $display("UNKNOWN %t, %s: %s is %b", $realtime, context_text, line, value);
        end
    endtask

    task automatic sample_outputs(input string context_text);
        check_known(context_text, 0, "hold", hold);
        check_known(context_text, 1, "ref_en", ref_en);
        check_known(context_text, 2, "ref_sel", ref_sel);
        check_known(context_text, 3, "mux_en", mux_en);
    endtask

    // Two rising edges with each value of mode_in, sampled after both and in the next low phase
    task automatic hold_in_reset(input logic value, input string context_text);
        mode_in = value;
        repeat (2) @(posedge clk);
        #1;
        sample_outputs(context_text);
        @(negedge clk);
        #1;
        sample_outputs(context_text);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        hold_in_reset(1'bx, "mode_in unknown");
        hold_in_reset(1'b0, "mode_in low");
        hold_in_reset(1'b1, "mode_in high");
        hold_in_reset(1'bz, "mode_in floating");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
