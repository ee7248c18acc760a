* MENCA power at 2 MS/s and 18 dB with a full-scale sine, averaged over 4 frames after ready
.include ../spice/menca_core.spice
.include ../spice/menca_analog.spice
.include frame.spice

.param vdd=1.2 vcm=0.6 vic=0.6
.param trel=100n t0={trel+880n}

vsup vsup 0 {vdd}
vbsrc vbsrc 0 {vdd}

* 0.1 Vppd at the input, 0.8 Vppd at the output
vinp inp_src 0 SIN({vic} 25m 250k {t0-400n})
vinn inn_src 0 SIN({vic} -25m 250k {t0-400n})
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
xframe r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd bench_frame trel={trel}
xrig vsup vbsrc inp_src inn_src en0 en1 en2 en3 r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd
+ outp outn heldp heldn bench_rig trel={trel}

* 2 ns step limit: 5 ns held the samples of a 0.2 ns limit within 10 uV but stopped some runs
.tran 0.2n {t0+2u} 0 2n
.save i(vsup) i(vbsrc) v(xrig.ibias)
.meas tran p_supply avg par('v(vsup)*i(vsup)') from={t0} to={t0+2u}
.meas tran p_ibias avg par('v(xrig.ibias)*i(vbsrc)') from={t0} to={t0+2u}
.end
