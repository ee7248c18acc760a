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

# drawn on the minus side and mirrored onto the plus side
proc mirror_x {x} {
    return [expr {2 * $::axis - $x}]
}
proc both_hwire {layer x1 x2 y w} {
    hwire $layer $x1 $x2 $y $w
    hwire $layer [mirror_x $x1] [mirror_x $x2] $y $w
}
proc both_vwire {layer x y1 y2 w} {
    vwire $layer $x $y1 $y2 $w
    vwire $layer [mirror_x $x] $y1 $y2 $w
}
proc both_via {layer x y w h} {
    via $layer $x $y $w $h
    via $layer [mirror_x $x] $y $w $h
}

# bottom plates straight down from the array's collectors into the bank pins
foreach net {bot_m0 bot_m1 bot_m2 bot_m3 c2_m bot_p0 bot_p1 bot_p2 bot_p3 c2_p} {
    vwire metal3 [collector_x $net] $bank_top -8.0 0.3
}

# virtual ground: TopMetal2 from the array's collector along the bank's top edge, then a
# staggered via stack down to a Metal3 line that passes the bank's top pin on its way to the amplifier
set vg_x 72.0
set amp_top -60.0
both_hwire metal7 -6.0 [expr {$vg_x + 1.0}] -9.0 2.0
both_via via6 $vg_x -9.0 2.0 2.0
both_vwire metal6 $vg_x -9.0 -12.6 2.0
both_via via5 $vg_x -11.7 1.0 1.0
both_vwire metal5 $vg_x -11.7 -13.4 1.0
both_via via4 $vg_x -13.2 0.5 0.5
both_vwire metal4 $vg_x -13.2 -14.4 0.5
both_via via3 $vg_x -14.2 0.3 0.5
both_vwire metal3 $vg_x -14.2 $amp_top 0.3
both_hwire metal3 66.3 [expr {$vg_x + 0.15}] -27.62 0.3

# bank output down to the amplifier's output pin
set out_x 66.65
both_via via2 $out_x -48.94 0.3 0.3
both_hwire metal2 66.3 [expr {$out_x + 0.15}] -48.94 0.3
both_vwire metal3 $out_x -48.94 $amp_top 0.3

select top cell
save menca_core
gds write menca_core.gds
quit -noprompt
