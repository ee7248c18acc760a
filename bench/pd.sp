* MENCA power-down current: asleep throughout, ibias and the phases stopped
.include ../spice/menca_core.spice
.include ../spice/menca_analog.spice
.include frame.spice

.param vdd=1.2 vcm=0.6 vic=0.6
.param trel=1

vsup vsup 0 {vdd}
vbsrc vbsrc 0 {vdd}
vinp inp_src 0 {vic}
vinn inn_src 0 {vic}
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
xframe r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd bench_frame trel={trel}
xrig vsup vbsrc inp_src inn_src en0 en1 en2 en3 r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd
+ outp outn heldp heldn bench_rig trel={trel}

* nothing moves, so a large step; the average starts once the power-up transient has gone
.tran 10n 60u 0 1u
.save i(vsup)
.meas tran idd_avg avg i(vsup) from=50u to=60u
.end
