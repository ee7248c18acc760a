* MENCA power-down current: asleep throughout, ibias and clk stopped, the routed sequencer on vddd
.include ../spice/menca_core.spice
.include ../spice/menca_analog.spice
.include ../build/netlist/menca_seq.spice
.include frame.spice
.include clock.spice

.param vdd=1.2 vcm=0.6 vic=0.6
.param trel=1

vsup vsup 0 {vdd}
vsupd vsupd 0 {vdd}
vbsrc vbsrc 0 {vdd}
vinp inp_src 0 {vic}
vinn inn_src 0 {vic}
vgain0 gain0_src 0 {vdd}
vgain1 gain1_src 0 {vdd}
xclock clk_src pd_src bench_clock trel={trel}
xrig vsup vsupd vbsrc inp_src inn_src clk_src pd_src gain0_src gain1_src outp outn heldp heldn
+ bench_rig_seq trel={trel}

* nothing moves, so a large step; the average starts once the power-up transient has gone
.tran 10n 60u 0 1u
.save i(vsup) i(vsupd)
.meas tran idd_avg avg i(vsup) from=50u to=60u
.meas tran idd_digital_avg avg i(vsupd) from=50u to=60u
.end
