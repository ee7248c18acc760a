* Bench rigs: the frame from bench sources or from the routed sequencer, and the ADC model

* phases through the kit's logic and buffers, from raw bench edges
.subckt bench_phases vdd vss r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd en0 en1 en2 en3
+ phi1 phi1a phi2 sample cm_pre bias_pd sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3
xb_phi1 phi1 r_phi1 vdd vss sg13g2_buf_2
xb_phi1a phi1a r_phi1a vdd vss sg13g2_buf_2
xb_phi2 phi2 r_phi2 vdd vss sg13g2_buf_2
xb_sample sample r_sample vdd vss sg13g2_buf_2
xb_pre cm_pre r_cm_pre vdd vss sg13g2_buf_2
xb_pd bias_pd r_pd vdd vss sg13g2_buf_2

* sin_g = phi2 and en_g, sri_g = phi1 or not en_g
xi0 enb0 en0 vdd vss sg13g2_inv_1
xi1 enb1 en1 vdd vss sg13g2_inv_1
xi2 enb2 en2 vdd vss sg13g2_inv_1
xi3 enb3 en3 vdd vss sg13g2_inv_1
xa0 sin_r0 r_phi2 en0 vdd vss sg13g2_and2_1
xa1 sin_r1 r_phi2 en1 vdd vss sg13g2_and2_1
xa2 sin_r2 r_phi2 en2 vdd vss sg13g2_and2_1
xa3 sin_r3 r_phi2 en3 vdd vss sg13g2_and2_1
xo0 sri_r0 r_phi1 enb0 vdd vss sg13g2_or2_1
xo1 sri_r1 r_phi1 enb1 vdd vss sg13g2_or2_1
xo2 sri_r2 r_phi1 enb2 vdd vss sg13g2_or2_1
xo3 sri_r3 r_phi1 enb3 vdd vss sg13g2_or2_1
xb_sin0 sin0 sin_r0 vdd vss sg13g2_buf_2
xb_sin1 sin1 sin_r1 vdd vss sg13g2_buf_2
xb_sin2 sin2 sin_r2 vdd vss sg13g2_buf_2
xb_sin3 sin3 sin_r3 vdd vss sg13g2_buf_2
xb_sri0 sri0 sri_r0 vdd vss sg13g2_buf_2
xb_sri1 sri1 sri_r1 vdd vss sg13g2_buf_2
xb_sri2 sri2 sri_r2 vdd vss sg13g2_buf_2
xb_sri3 sri3 sri_r3 vdd vss sg13g2_buf_2
.ends bench_phases

* raw edges of the plan's frame after a release at trel: bias_pd 2 cycles later, cm_pre 25 cycles
* after that, then the frame from cycle 13, so cycle 0 of the first frame starts at trel + 880 ns
.subckt bench_frame r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd params: trel=100n
.param tb={trel+40n} tc={trel+540n} t0={trel+880n}
vr_phi2 r_phi2 0 PULSE(0 {vdd} {t0} 200p 200p {240n-200p} 500n)
* sample drives only the ADC model; its 1 ns edges are the ADC's, see bench_adc
vr_sample r_sample 0 PULSE(0 {vdd} {t0} 1n 1n {220n-1n} 500n)
vr_phi1 r_phi1 0 PWL(0 {vdd} {t0-20n} {vdd} {t0-19.8n} 0
+ {t0+260n} 0 {t0+260.2n} {vdd} {t0+480n} {vdd}) r={t0-20n}
vr_phi1a r_phi1a 0 PWL(0 {vdd} {t0-40n} {vdd} {t0-39.8n} 0
+ {t0+260n} 0 {t0+260.2n} {vdd} {t0+460n} {vdd}) r={t0-40n}
vr_pre r_cm_pre 0 PULSE({vdd} 0 {tc} 200p 200p 1 2)
vr_pd r_pd 0 PULSE({vdd} 0 {tb} 200p 200p 1 2)
.ends bench_frame

* the IP on its bench: supplies through 1 ohm, vcm through 100 ohm, the mixer's 500 ohm, ibias from trel
.subckt bench_rig vsup vbsrc inp_src inn_src en0 en1 en2 en3 r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd
+ outp outn heldp heldn params: trel=100n
rsup vsup vdda 1
rgnd vssa 0 1
vbench vbench 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
iib vbsrc ibias PULSE(0 10u {trel} 200p 200p 1 2)
rinp inp_src inp 500
rinn inn_src inn 500
xphases vbench 0 r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd en0 en1 en2 en3
+ phi1 phi1a phi2 sample cm_pre bias_pd sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3 bench_phases
xdut vdda vssa inp inn outp outn vcm ibias bias_pd phi1 phi1a phi2 cm_pre sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3
+ menca_analog
* the ADC switch follows the raw sample edge; on the buffered edge runs stopped on a tiny step
xadcp outp heldp r_sample 0 bench_adc
xadcn outn heldn r_sample 0 bench_adc
.ends bench_rig

* the rig with the routed sequencer on vddd: clk, pd and gain through 100 ohm, vddd through 1 ohm
.subckt bench_rig_seq vsup vsupd vbsrc inp_src inn_src clk_src pd_src gain0_src gain1_src
+ outp outn heldp heldn params: trel=100n
rsup vsup vdda 1
rgnd vssa 0 1
rsupd vsupd vddd 1
rgndd vssd 0 1
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
iib vbsrc ibias PULSE(0 10u {trel} 200p 200p 1 2)
rinp inp_src inp 500
rinn inn_src inn 500
rclk clk_src clk 100
rpd pd_src pd 100
rgain0 gain0_src gain0 100
rgain1 gain1_src gain1 100
xseq vddd vssd clk pd gain0 gain1 bias_pd cm_pre phi1 phi1a phi2 sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3
+ sample ready menca_seq
xdut vdda vssa inp inn outp outn vcm ibias bias_pd phi1 phi1a phi2 cm_pre sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3
+ menca_analog
* the ADC's own input slows sample's edge to about 1 ns, as the raw edge of bench_rig
bsample sample_src 0 v=v(sample)
rsample sample_src adc_ctl 1k
csample adc_ctl 0 1p
xadcp outp heldp adc_ctl 0 bench_adc
xadcn outn heldn adc_ctl 0 bench_adc
.ends bench_rig_seq

* bench_clock, the clock and pd for bench_rig_seq, is in clock.spice, written by clock.py

* ADC input: a 200 ohm switch closed while sample is high, onto 1 pF. With ngspice's sw model, or
* with 200 ps edges on its control, runs of more than four frames stopped at a frame start on a
* 6e-21 s step, so a conductance that follows the control smoothly stands in, driven by the raw
* sample with 1 ns edges (and the benches limit the step to 2 ns; design notes, Bench timing):
* 5 mS when closed, 1e-12 S open, 2% to 98% of the change as sample crosses vdd/2 +- 0.1 V.
.subckt bench_adc out held sample vss
badc out held i=(v(out)-v(held))*(2.5m*(1+tanh((v(sample)-vdd/2)*20))+1e-12)
xcadc held vss cap_cmim w=25.8u l=25.8u m=1
.ends bench_adc
