* MENCA power at 2 MS/s and 18 dB with a full-scale sine, averaged over 4 frames after ready, with
* the routed sequencer on vddd
.include ../spice/menca_core.spice
.include ../spice/menca_analog.spice
.include ../build/netlist/menca_seq.spice
.include frame.spice
* With the routed sequencer, gear integration stopped the runs on a 2.5e-21 s step at the release
* or at a phase edge, with chgtol 1e-16 too; trapezoidal integration runs them through.
.options method=trap chgtol=1e-16

.param vdd=1.2 vcm=0.6 vic=0.6
.param code=3 trel=100n t0={trel+880n}

vsup vsup 0 {vdd}
vsupd vsupd 0 {vdd}
vbsrc vbsrc 0 {vdd}

* 0.1 Vppd at the input, 0.8 Vppd at the output
vinp inp_src 0 SIN({vic} 25m 250k {t0-400n})
vinn inn_src 0 SIN({vic} -25m 250k {t0-400n})
vgain0 gain0_src 0 {vdd}
vgain1 gain1_src 0 {vdd}
xclock clk_src pd_src bench_clock trel={trel}
xrig vsup vsupd vbsrc inp_src inn_src clk_src pd_src gain0_src gain1_src outp outn heldp heldn
+ bench_rig_seq trel={trel}

* 2 ns step limit: 5 ns held the samples of a 0.2 ns limit within 10 uV but stopped some runs
.tran 0.2n {t0+2u} 0 2n
.save i(vsup) i(vsupd) i(vbsrc) v(xrig.ibias)
.meas tran p_supply avg par('v(vsup)*i(vsup)') from={t0} to={t0+2u}
.meas tran p_digital avg par('v(vsupd)*i(vsupd)') from={t0} to={t0+2u}
.meas tran p_ibias avg par('v(xrig.ibias)*i(vbsrc)') from={t0} to={t0+2u}
.end
