# menca_core: capacitor array on top, switch banks below it on each side, amplifier in the middle

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
source $here/caparray.tcl
source $here/cmfb.tcl

set ::collector_top [dict create]
draw_caparray
finish_caparray
save menca_caparray

draw_cmfb
save menca_cmfb

load menca_core -silent
place menca_caparray xarray 0 0
place menca_cmfb xcmfb 70 -60

select top cell
save menca_core
gds write menca_core.gds
quit -noprompt
