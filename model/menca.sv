`timescale 1ns / 1ps

// MENCA as a real-number model: the sequencer's RTL drives the amplifier model. The defaults come
// from the typical corner's block runs (signoff sim signoff/menca.toml model --corner typical).
module menca #(
    parameter real VCM = 0.6,
    parameter real C1_GROUP0 = 402.5e-15,
    parameter real C1_GROUP1 = 402.3e-15,
    parameter real C1_GROUP2 = 804.7e-15,
    parameter real C1_GROUP3 = 1609.5e-15,
    parameter real C2 = 402.5e-15,
    parameter real C_COUPLE = 0.117e-15,
    parameter real CP = 240.8e-15,
    parameter real A0 = 25171.0,
    parameter real A_POS = 21800.0,
    parameter real A_NEG = 21800.0,
    parameter real VOS_OTA = 5.9e-12,
    parameter real GM = 1.0855e-3,
    parameter real I_TAIL = 109.32e-6,
    parameter real C_OUT = 347.5e-15,
    parameter real C_ADC = 1.0026e-12,
    parameter real VOS_RESIDUAL = 0.0,
    parameter real T_BIAS = 382.7e-9,
    parameter real T_CM = 187.9e-9
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [1:0] gain,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    output logic       sample,
    output logic       ready
);

    logic bias_pd, cm_pre, phi1, phi1a, phi2;
    logic [3:0] sin, sri;

    menca_seq sequencer (
        .clk(clk),
        .pd(pd),
        .gain(gain),
        .bias_pd(bias_pd),
        .cm_pre(cm_pre),
        .phi1(phi1),
        .phi1a(phi1a),
        .phi2(phi2),
        .sin(sin),
        .sri(sri),
        .sample(sample),
        .ready(ready)
    );

    menca_amp #(
        .VCM(VCM),
        .C1_GROUP0(C1_GROUP0),
        .C1_GROUP1(C1_GROUP1),
        .C1_GROUP2(C1_GROUP2),
        .C1_GROUP3(C1_GROUP3),
        .C2(C2),
        .C_COUPLE(C_COUPLE),
        .CP(CP),
        .A0(A0),
        .A_POS(A_POS),
        .A_NEG(A_NEG),
        .VOS_OTA(VOS_OTA),
        .GM(GM),
        .I_TAIL(I_TAIL),
        .C_OUT(C_OUT),
        .C_ADC(C_ADC),
        .VOS_RESIDUAL(VOS_RESIDUAL),
        .T_BIAS(T_BIAS),
        .T_CM(T_CM)
    ) amplifier (
        .bias_pd(bias_pd),
        .cm_pre(cm_pre),
        .phi1(phi1),
        .phi1a(phi1a),
        .phi2(phi2),
        .sin(sin),
        .sri(sri),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn)
    );

endmodule
