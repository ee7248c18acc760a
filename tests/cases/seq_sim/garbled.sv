// A figure whose value is not a number
module garbled;
    initial begin
        $display("failures = 3 of 7");
        $finish;
    end
endmodule
