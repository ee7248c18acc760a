`timescale 1ns / 1ps

// Model spectrum bench: a coherent sine of 0.8 Vppd output at 18 dB, SAMPLES held samples after ready
module model_sine_tb;
    parameter int SAMPLES = 64;
    parameter int CYCLES = 7;
    parameter int SKIP = 4;
    parameter real VCM = 0.6;
    parameter real AMPLITUDE = 0.05;

    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = CYCLES * 2.0e6 / SAMPLES;

    logic [1:0] gain = 2'd3;
    real inp = VCM, inn = VCM;

`include "model_dut.svh"

    // the source moves every 0.5 ns, as often as the amplifier model steps
    real vid;
    always begin
        #0.5;
        vid = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-9);
        inp = VCM + vid / 2.0;
        inn = VCM - vid / 2.0;
    end

    initial begin
        #100 pd = 1'b0;
        @(posedge ready);
        repeat (SKIP) @(negedge sample);
        for (int n = 1; n <= SAMPLES; n++) begin
            @(negedge sample);
            $display("held %0d %.3f %0d %.9e", n, $realtime, ready, outp - outn);
        end
        $finish;
    end

endmodule
