`timescale 1ns / 1ps

// Real-number model of the MENCA core, driven by the sequencer's phases. The virtual ground's charge
// is stored when phi1a opens and conserved through the amplification phase, so the output solves
// the charge balance of C1, C2 and the summing-node parasitic against the OTA's finite gain, and
// settles to it with the closed-loop time constant, limited by the tail current's slew rate. The
// amplifier does nothing until the bias has started and the common mode has settled after release.
module menca_amp #(
    parameter real VCM = 0.6,
    // capacitors per side: C1 groups of 1, 1, 2 and 4 units, C2, wiring from each output to its own
    // virtual ground, and what else loads the virtual ground (OTA input, reset switch, wiring)
    parameter real C1_GROUP0 = 402.5e-15,
    parameter real C1_GROUP1 = 402.3e-15,
    parameter real C1_GROUP2 = 804.7e-15,
    parameter real C1_GROUP3 = 1609.5e-15,
    parameter real C2 = 402.5e-15,
    parameter real C_COUPLE = 0.117e-15,
    parameter real CP = 240.8e-15,
    // OTA: incremental DC gain at the centre and at each end of the 0.4 V differential swing
    parameter real A0 = 25171.0,
    parameter real A_POS = 21800.0,
    parameter real A_NEG = 21800.0,
    parameter real VOS_OTA = 5.9e-12,
    parameter real GM = 1.0855e-3,
    parameter real I_TAIL = 109.32e-6,
    // load per side besides C2: output devices, CMFB, switches and wiring; the ADC while phi2 is high
    parameter real C_OUT = 347.5e-15,
    parameter real C_ADC = 1.0026e-12,
    // input-referred offset at 18 dB left by the reset switch's charge, which CDS does not remove
    parameter real VOS_RESIDUAL = 0.0,
    parameter real T_BIAS = 382.7e-9,
    parameter real T_CM = 187.9e-9,
    parameter real STEP = 0.5e-9
) (
    input  logic       bias_pd,
    input  logic       cm_pre,
    input  logic       phi1,
    input  logic       phi1a,
    input  logic       phi2,
    input  logic [3:0] sin,
    input  logic [3:0] sri,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn
);

    localparam real SWING = 0.4;
    localparam real NEVER = 1.0e30;

    real group_cap[4];
    real c1_total, c_feedback, c_sum, beta;

    // 1/A over the swing, a parabola through the centre and both ends
    real inverse_centre, inverse_slope, inverse_bow;

    // closed-loop time constants and slew rates, amplification and reset
    real load_amp, tau_amp, slew_amp;
    real load_reset, tau_reset, slew_reset;

    initial begin
        group_cap[0] = C1_GROUP0;
        group_cap[1] = C1_GROUP1;
        group_cap[2] = C1_GROUP2;
        group_cap[3] = C1_GROUP3;
        c1_total = C1_GROUP0 + C1_GROUP1 + C1_GROUP2 + C1_GROUP3;
        c_feedback = C2 + C_COUPLE;
        c_sum = c1_total + C2 + CP + C_COUPLE;
        beta = c_feedback / c_sum;

        inverse_centre = 1.0 / A0;
        inverse_slope = (1.0 / A_POS - 1.0 / A_NEG) / 2.0;
        inverse_bow = (1.0 / A_POS + 1.0 / A_NEG) / 2.0 - 1.0 / A0;

        load_amp = C_OUT + C_ADC + c_feedback * (1.0 - beta);
        tau_amp = load_amp / (beta * GM);
        slew_amp = I_TAIL / load_amp;
        load_reset = C_OUT + c1_total + C2 + CP;
        tau_reset = load_reset / GM;
        slew_reset = I_TAIL / load_reset;
    end

    // OTA input error for a differential output vo, less its offset: the integral of 1/A
    function automatic real gain_error(input real vo);
        real s;
        s = vo / SWING;
        return SWING * s * (inverse_centre + inverse_slope * s / 2.0 + inverse_bow * s * s / 3.0);
    endfunction

    // differential state: output, bottom plate of each C1 group, free plate of C2, and the
    // virtual ground's charge
    real vod;
    real bottom[4];
    real plate;
    real charge;
    real t_bias_ready, t_cm_ready;
    logic awake;

    initial begin
        vod = 0.0;
        for (int g = 0; g < 4; g++) bottom[g] = 0.0;
        plate = 0.0;
        charge = 0.0;
        t_bias_ready = NEVER;
        t_cm_ready = NEVER;
    end

    // wake-up: the bias needs T_BIAS after bias_pd falls, the CM loop T_CM after cm_pre falls
    always @(bias_pd) t_bias_ready = bias_pd ? NEVER : $realtime * 1e-9 + T_BIAS;
    always @(cm_pre) t_cm_ready = cm_pre ? NEVER : $realtime * 1e-9 + T_CM;

    // End of reset: each input sits on its own output, so x = -vod. The charge is conserved from
    // here, so the OTA offset that it holds cancels in amplification.
    always @(negedge phi1a) begin
        charge = -c_sum * vod - C2 * plate + C_COUPLE * vod + c1_total * VOS_RESIDUAL;
        for (int g = 0; g < 4; g++) charge -= group_cap[g] * bottom[g];
    end

    // reset: x = -vo and x = -VOS_OTA + gain_error(vo)
    function automatic real reset_target();
        real vo;
        vo = 0.0;
        repeat (6) vo = VOS_OTA - gain_error(vo);
        return vo;
    endfunction

    // amplification: c_sum*x - sum(C1*bottom) - C2*plate + C_COUPLE*vo = charge with the plate at
    // -vo, and x = -VOS_OTA + gain_error(vo)
    function automatic real amplify_target();
        real signal, vo;
        signal = charge;
        for (int g = 0; g < 4; g++) signal += group_cap[g] * bottom[g];
        vo = 0.0;
        repeat (6) vo = (signal + c_sum * (VOS_OTA - gain_error(vo))) / c_feedback;
        return vo;
    endfunction

    // one step of single-pole settling, limited by the slew rate
    function automatic real approach(input real from, input real target, input real tau, input real slew);
        real move, limit;
        move = (target - from) * (1.0 - $exp(-STEP / tau));
        limit = slew * STEP;
        if (move > limit) move = limit;
        if (move < -limit) move = -limit;
        return from + move;
    endfunction

    always begin
        #(STEP * 1e9);

        // plates: the input or the output, vcm, or left floating in the gaps
        for (int g = 0; g < 4; g++) begin
            if (sin[g]) bottom[g] = inp - inn;
            else if (sri[g]) bottom[g] = 0.0;
        end
        if (phi2) plate = -vod;
        else if (phi1) plate = 0.0;

        awake = $realtime * 1e-9 >= t_bias_ready && $realtime * 1e-9 >= t_cm_ready;
        if (cm_pre) vod = 0.0;
        else if (awake && phi1a) vod = approach(vod, reset_target(), tau_reset, slew_reset);
        else if (awake && phi2) vod = approach(vod, amplify_target(), tau_amp, slew_amp);

        outp = VCM + vod / 2.0;
        outn = VCM - vod / 2.0;
    end

endmodule
