// Serial mode controller of the SC filter
//
// test_en low holds the controller in reset and forces normal mode. Its release passes two flops, so the
// controller leaves reset at the second rising clk edge after test_en rises. The two mode bits follow on the
// next two rising edges, most significant first, and the code then stays in the mode register until test_en
// falls. In reference-step mode ref_sel toggles every 16 clocks.
`timescale 1ns / 1ps

module mode_control (
    input  logic clk,
    input  logic test_en,
    input  logic mode_in,
    output logic hold,
    output logic ref_en,
    output logic ref_sel,
    output logic mux_en
);

    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_BUFFER = 2'b01;
    localparam logic [1:0] MODE_HOLD = 2'b10;
    localparam logic [1:0] MODE_STEP = 2'b11;

    logic       release_meta;
    logic       release_sync;
    logic [1:0] bit_count;
    logic       first_bit;
    logic [1:0] mode;
    logic [3:0] step_count;

    // reset release
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
        end
    end

    // serial frame
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            bit_count <= 2'd0;
            first_bit <= 1'b0;
            mode      <= MODE_NORMAL;
        end else if (release_sync) begin
            case (bit_count)
                2'd0: begin
                    first_bit <= mode_in;
                    bit_count <= 2'd1;
                end
                2'd1: begin
                    mode      <= {first_bit, mode_in};
                    bit_count <= 2'd2;
                end
                default: ;
            endcase
        end
    end

    // reference swap
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            step_count <= 4'd0;
            ref_sel    <= 1'b0;
        end else if (mode == MODE_STEP) begin
            step_count <= step_count + 4'd1;
            if (step_count == 4'd15) ref_sel <= ~ref_sel;
        end else begin
            step_count <= 4'd0;
            ref_sel    <= 1'b0;
        end
    end

    // mode decode
    assign hold   = (mode == MODE_BUFFER) || (mode == MODE_HOLD);
    assign mux_en = (mode == MODE_BUFFER);
    assign ref_en = (mode == MODE_STEP);

endmodule
