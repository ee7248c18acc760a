* MENCA model parameters: the CM loop in the reset phase, which the first frame after cm_pre starts in
.include ../spice/menca_core.spice
.include loop.spice

.param vdd=1.2 vcm=0.6 vic=0.6

xrcv rcv_p rcv_n rcv_op rcv_on bench_loop amp=0 avp=1 avn=1
xrci rci_p rci_n rci_op rci_on bench_loop amp=0 aip=1 ain=1

.control
set wr_singlescale
ac dec 5 1meg 100meg
let tv = -(v(rcv_op)+v(rcv_on))/(v(rcv_p)+v(rcv_n))
let ix = i(v.xrci.vbreakp)+i(v.xrci.vbreakn)
let ti = ix/(2-ix)
wrdata model_loop_cm.txt tv ti
.endc
.end
