`timescale 1ns / 1ps

// Model gain bench: from release, two held samples at +0.4/G, two at -0.4/G and two at zero input
module model_gain_tb;
    parameter int CODE = 3;
    parameter real VCM = 0.6;

    logic [1:0] gain = CODE;
    real inp, inn;

`include "model_dut.svh"

    real vid;
    real levels[6];

    // the input moves 30 ns after each hold, once sin has opened
    initial begin
        vid = 0.4 / (1 << CODE);
        levels = '{vid, vid, -vid, -vid, 0.0, 0.0};
        $display("vid %.9e", vid);
        inp = VCM + levels[0] / 2.0;
        inn = VCM - levels[0] / 2.0;
        #100 pd = 1'b0;
        for (int n = 0; n < 6; n++) begin
            @(negedge sample);
            $display("held %0d %.3f %0d %.9e", n + 1, $realtime, ready, outp - outn);
            #30;
            if (n < 5) begin
                inp = VCM + levels[n + 1] / 2.0;
                inn = VCM - levels[n + 1] / 2.0;
            end
        end
        $finish;
    end

endmodule
