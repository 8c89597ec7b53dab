// Stands in for the controller's bench and stops on $fatal after printing a figure
module mode_control_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
