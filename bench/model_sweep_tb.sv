`timescale 1ns / 1ps

// Model linearity bench: DC inputs in LEVELS steps across +-0.4/G, the last of REPEAT samples of each held
module model_sweep_tb;
    parameter int CODE = 3;
    parameter int LEVELS = 41;
    parameter int REPEAT = 2;
    parameter real VCM = 0.6;

    logic [1:0] gain = CODE;
    real inp = VCM, inn = VCM;

`include "model_dut.svh"

    real full, vid;

    // each level is set 30 ns after a hold, once sin has opened
    initial begin
        full = 0.4 / (1 << CODE);
        #100 pd = 1'b0;
        @(posedge ready);
        @(negedge sample);
        for (int n = 1; n <= LEVELS; n++) begin
            vid = full * (2.0 * (n - 1) / (LEVELS - 1) - 1.0);
            #30;
            inp = VCM + vid / 2.0;
            inn = VCM - vid / 2.0;
            repeat (REPEAT) @(negedge sample);
            $display("level %0d %.9e", n, vid);
            $display("held %0d %.3f %0d %.9e", n, $realtime, ready, outp - outn);
        end
        $finish;
    end

endmodule
