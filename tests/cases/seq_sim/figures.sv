// Known answer: two figures among other lines
module figures;
    initial begin
        $display("FAIL at 5.000 ns: phi1 is 1, expected 0 (frame cycle 24)");
        $display("unknown_outputs = 0");
        $display("failures = 3");
        $finish;
    end
endmodule
