# menca_core: capacitor array on top, a switch bank under each side, amplifier in the middle

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
source $here/caparray.tcl
source $here/cmfb.tcl
source $here/switches.tcl

# leaf cells
set ::collector_top [dict create]
draw_caparray
finish_caparray
save menca_caparray
draw_cmfb
save menca_cmfb
draw_tg
save menca_tg
draw_rst
save menca_rst
draw_bank
save menca_bank

# the axis of symmetry is the array's centre line
set axis 96.25
set bank_x -14.3
set bank_top -10.0

proc cell_bbox {cell} {
    load $cell -silent
    select top cell
    return [box values]
}

# place a cell so that its own origin lands on x y; mirrored about the vertical axis through it
proc place_origin {cell name x y {mirror 0}} {
    lassign [cell_bbox $cell] x1 y1 x2 y2
    load menca_core -silent
    if {$mirror} {
        place $cell $name [expr {$x - $x2}] [expr {$y + $y1}] h
    } else {
        place $cell $name [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

load menca_core -silent
place_origin menca_caparray xarray 0 0

# banks: the plus side is the minus side mirrored about the axis
lassign [cell_bbox menca_bank] bx1 by1 bx2 by2
set bank_y [expr {$bank_top - $by2}]
place_origin menca_bank xbank_m $bank_x $bank_y
place_origin menca_bank xbank_p [expr {2 * $axis - $bank_x}] $bank_y 1

# bottom plates straight down from the array's collectors into the bank pins
foreach net {bot_m0 bot_m1 bot_m2 bot_m3 c2_m bot_p0 bot_p1 bot_p2 bot_p3 c2_p} {
    vwire metal3 [collector_x $net] $bank_top -8.0 0.3
}

select top cell
save menca_core
gds write menca_core.gds
quit -noprompt
