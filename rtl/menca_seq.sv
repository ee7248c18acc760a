`timescale 1ns / 1ps

// Wake-up sequencer and phase generator of MENCA. Power-down forces the sleep state at once; its
// release passes two flops, the second of which is bias_pd, then 25 cycles later cm_pre falls and
// 5 cycles later the 25-cycle frame starts at its reset phase (cycle 13). The gain code passes a
// two-flop synchroniser and is taken at cycle 13 only when it has held for two cycles, and every
// output is a register so that no decode glitch reaches a switch.
module menca_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic [1:0] gain,
    output logic       bias_pd,
    output logic       cm_pre,
    output logic       phi1,
    output logic       phi1a,
    output logic       phi2,
    output logic [3:0] sin,
    output logic [3:0] sri,
    output logic       sample,
    output logic       ready
);

    localparam int FRAME = 25;
    localparam int BIAS_WAIT = 25;
    localparam int CM_WAIT = 5;

    typedef enum logic [1:0] {
        SLEEP,
        BIAS,
        CM,
        RUN
    } state_t;

    // kept as two bits: a one-hot recoding adds a register, which leaks in power-down
    (* fsm_encoding = "none" *) state_t state;
    logic [4:0] count;
    logic release_meta;
    logic [1:0] gain_meta, gain_sync, gain_last;
    logic [1:0] code;

    // next cycle of the frame
    logic [4:0] cycle_next;
    assign cycle_next = (count == FRAME - 1) ? 5'd0 : count + 5'd1;

    logic gain_stable;
    assign gain_stable = (gain_sync == gain_last);

    // release and gain synchronisers
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_meta <= 1'b1;
            bias_pd <= 1'b1;
            gain_meta <= 2'd0;
            gain_sync <= 2'd0;
            gain_last <= 2'd0;
        end else begin
            release_meta <= 1'b0;
            bias_pd <= release_meta;
            gain_meta <= gain;
            gain_sync <= gain_meta;
            gain_last <= gain_sync;
        end
    end

    // wake sequence and frame counter
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            state <= SLEEP;
            count <= 5'd0;
            cm_pre <= 1'b1;
        end else begin
            case (state)
                // bias_pd fell on the edge before, so the bias wait starts one cycle in
                SLEEP:
                    if (!bias_pd) begin
                        state <= BIAS;
                        count <= 5'd1;
                    end
                BIAS:
                    if (count == BIAS_WAIT - 1) begin
                        state <= CM;
                        count <= 5'd0;
                        cm_pre <= 1'b0;
                    end else begin
                        count <= count + 5'd1;
                    end
                CM:
                    if (count == CM_WAIT - 1) begin
                        state <= RUN;
                        count <= 5'd13;
                    end else begin
                        count <= count + 5'd1;
                    end
                RUN:
                    count <= cycle_next;
                default: state <= SLEEP;
            endcase
        end
    end

    // The code follows the synchroniser all through the wake wait, so the first frame starts
    // with the latest stable code; in the frame it changes only at the start of cycle 13.
    logic load_code;
    assign load_code = gain_stable
        && ((state == BIAS) || (state == CM) || (state == RUN && cycle_next == 5'd13));

    always_ff @(posedge clk or posedge pd) begin
        if (pd) code <= 2'd0;
        else if (load_code) code <= gain_sync;
    end

    // phases of the next cycle
    logic entering_run, in_frame;
    logic [4:0] cycle;
    logic [3:0] enabled;
    assign entering_run = (state == CM) && (count == CM_WAIT - 1);
    assign in_frame = entering_run || (state == RUN);
    assign cycle = entering_run ? 5'd13 : cycle_next;
    // codes 0 to 3 enable groups 0001, 0011, 0111, 1111
    assign enabled = {code == 2'd3, code[1], code != 2'd0, 1'b1};

    logic amplify, reset_phase;
    assign amplify = in_frame && (cycle <= 5'd11);
    assign reset_phase = !in_frame || (cycle >= 5'd13 && cycle <= 5'd23);

    // phase registers; sleep closes phi1, phi1a and sri and opens the rest
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phi1 <= 1'b1;
            phi1a <= 1'b1;
            phi2 <= 1'b0;
            sin <= 4'b0000;
            sri <= 4'b1111;
            sample <= 1'b0;
            ready <= 1'b0;
        end else begin
            phi1 <= reset_phase;
            phi1a <= !in_frame || (cycle >= 5'd13 && cycle <= 5'd22);
            phi2 <= amplify;
            sin <= amplify ? enabled : 4'b0000;
            sri <= reset_phase ? 4'b1111 : ~enabled;
            sample <= in_frame && (cycle <= 5'd10);
            ready <= ready || (in_frame && cycle == 5'd0);
        end
    end

endmodule
