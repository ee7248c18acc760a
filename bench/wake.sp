* MENCA wake-up: 20 us asleep with ibias and the phases stopped, then release with +50 mV in at 18 dB.
* The run starts from the DC state of the sleep, where the bootstraps of the closed switches have
* leaked away, as after a sleep of milliseconds.
.include ../spice/menca_core.spice
.include ../spice/menca_analog.spice
.include frame.spice

.param vdd=1.2 vcm=0.6 vic=0.6
.param vid=50m trel=20u t0={trel+880n}

vsup vsup 0 {vdd}
vbsrc vbsrc 0 {vdd}
vinp inp_src 0 {vic+vid/2}
vinn inn_src 0 {vic-vid/2}
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
xframe r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd r_fresh bench_frame trel={trel}
xrig vsup vbsrc inp_src inn_src en0 en1 en2 en3 r_phi1 r_phi1a r_phi2 r_sample r_cm_pre r_pd r_fresh
+ outp outn heldp heldn bench_rig trel={trel}

* the 5 ns step limit gives the held samples of a 0.2 ns limit within 10 uV, 5 times faster
.tran 0.2n {t0+3.8u} 0 5n
.save v(heldp) v(heldn) v(outp) v(outn)

.meas tran t_release param='trel'
.meas tran held1 find par('v(heldp)-v(heldn)') at={t0+230n}
.meas tran held2 find par('v(heldp)-v(heldn)') at={t0+730n}
.meas tran held3 find par('v(heldp)-v(heldn)') at={t0+1230n}
.meas tran held4 find par('v(heldp)-v(heldn)') at={t0+1730n}
.meas tran held5 find par('v(heldp)-v(heldn)') at={t0+2230n}
.meas tran held6 find par('v(heldp)-v(heldn)') at={t0+2730n}
.meas tran held7 find par('v(heldp)-v(heldn)') at={t0+3230n}
.meas tran held8 find par('v(heldp)-v(heldn)') at={t0+3730n}
.meas tran t_held1 param='t0+220n'
.meas tran t_held2 param='t0+720n'
.meas tran t_held3 param='t0+1220n'
.meas tran t_held4 param='t0+1720n'
.meas tran t_held5 param='t0+2220n'
.meas tran t_held6 param='t0+2720n'
.meas tran t_held7 param='t0+3220n'
.meas tran t_held8 param='t0+3720n'
.end
