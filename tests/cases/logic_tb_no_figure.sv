// Stands in for the controller's bench and stops before its figure
module mode_control_tb;
    initial begin
        $display("mode_control_tb: 0 checks");
        $finish;
    end
endmodule
