// A bench that stops on $fatal after printing its figure
module fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
