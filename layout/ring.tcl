set out_dir build/layout
if {[info exists ::env(LAYOUT_DIR)]} { set out_dir $::env(LAYOUT_DIR) }
file mkdir $out_dir
cd $out_dir

# Magic would load and paint over cells left from an earlier run
foreach cell {ring ring_half ring_band} { file delete -force $cell.mag }
file delete -force ring.gds
drc off
snap internal

# PRIMITIVES (um)

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc mcon {x y} {
    pad li $x $y 0.085 0.165
    pad viali $x $y 0.085 0.085
    pad m1 $x $y 0.145 0.145
}

proc via1 {x y} {
    pad m1 $x $y 0.16 0.16
    pad m2 $x $y 0.16 0.16
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.185 0.185
    pad m3 $x $y 0.25 0.25
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.25 0.25
    pad m4 $x $y 0.25 0.25
    pad via3 $x $y 0.16 0.16
}

# Poly to metal 3 at one point, for the starve lines at the spine
proc poly_stack {x y} {
    pad poly $x $y 0.165 0.135
    pad pc $x $y 0.085 0.085
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# Transistor with a horizontal gate over the channel [x, x+w] x [y, y+l] and a contact strip below and above.
# The gate contact goes at the left or right end, or nowhere (none). Strips named in metal also get metal 1.
proc mos {type x y w l gate {metal {bottom top}}} {
    if {[string match n* $type]} { set diff ndiff; set cont ndiffc } else { set diff pdiff; set cont pdiffc }
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    rect $diff $x [expr {$y - 0.29}] $x2 [expr {$y2 + 0.29}]
    rect $type $x $y $x2 $y2
    foreach {c1 c2} [list [expr {$y - 0.23}] [expr {$y - 0.06}] [expr {$y2 + 0.06}] [expr {$y2 + 0.23}]] strip {bottom top} {
        rect $cont [expr {$x + 0.06}] $c1 [expr {$x2 - 0.06}] $c2
        rect li [expr {$x - 0.02}] $c1 [expr {$x2 + 0.02}] $c2
        if {$strip in $metal} {
            rect viali [expr {$x + 0.06}] $c1 [expr {$x2 - 0.06}] $c2
            rect m1 $x [expr {$c1 - 0.03}] $x2 [expr {$c2 + 0.03}]
        }
    }
    set yc [expr {$y + $l / 2.0}]
    set half [expr {$l > 0.27 ? $l / 2.0 : 0.135}]
    switch $gate {
        left {
            rect poly [expr {$x - 0.52}] [expr {$yc - $half}] [expr {$x - 0.19}] [expr {$yc + $half}]
            rect poly [expr {$x - 0.19}] $y [expr {$x2 + 0.13}] $y2
            pad pc [expr {$x - 0.355}] $yc 0.085 0.085
            pad li [expr {$x - 0.355}] $yc 0.165 0.085
        }
        right {
            rect poly [expr {$x2 + 0.19}] [expr {$yc - $half}] [expr {$x2 + 0.52}] [expr {$yc + $half}]
            rect poly [expr {$x - 0.13}] $y [expr {$x2 + 0.19}] $y2
            pad pc [expr {$x2 + 0.355}] $yc 0.085 0.085
            pad li [expr {$x2 + 0.355}] $yc 0.165 0.085
        }
        default {
            rect poly [expr {$x - 0.13}] $y [expr {$x2 + 0.13}] $y2
        }
    }
}

# Row of 1.13 x 1.13 MOS capacitors on one diffusion, source and drain on vss.
# Gate contacts sit on top and the vss line runs through the middle of the row.
proc moscap_row {x y count width} {
    set pitch 1.42
    set x2 [expr {$x + $count * $pitch + 0.29}]
    set top [expr {$y + 1.13}]
    set middle [expr {$y + 0.565}]
    rect ndiff $x $y $x2 $top
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x + 0.29 + $i * $pitch}]
        rect nfet $gx $y [expr {$gx + 1.13}] $top
        rect poly $gx [expr {$y - 0.13}] [expr {$gx + 1.13}] $y
        rect poly $gx $top [expr {$gx + 1.13}] [expr {$top + 0.44}]
        rect pc [expr {$gx + 0.48}] [expr {$top + 0.19}] [expr {$gx + 0.65}] [expr {$top + 0.36}]
    }
    for {set i 0} {$i <= $count} {incr i} {
        set cx [expr {$x + 0.06 + $i * $pitch}]
        rect ndiffc $cx [expr {$y + 0.06}] [expr {$cx + 0.17}] [expr {$top - 0.06}]
        rect li $cx [expr {$y - 0.02}] [expr {$cx + 0.17}] [expr {$top + 0.02}]
        rect viali $cx [expr {$middle - 0.085}] [expr {$cx + 0.17}] [expr {$middle + 0.085}]
    }
    rect m1 0 [expr {$middle - 0.115}] $width [expr {$middle + 0.115}]
}

# Gate line over the contacts of gates first..last of a moscap_row, widened to reach x_from..x_to
proc moscap_gates {x y first last x_from x_to} {
    set gy1 [expr {$y + 1.32}]
    set left [expr {$x + 0.29 + $first * 1.42 + 0.40}]
    set right [expr {$x + 0.29 + $last * 1.42 + 0.73}]
    if {$x_from < $left} { set left $x_from }
    if {$x_to > $right} { set right $x_to }
    rect li $left $gy1 $right [expr {$gy1 + 0.17}]
}

proc tap_row {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 $y $x2 [expr {$y + 0.42}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y + 0.125}] [expr {$x2 - 0.3}] [expr {$y + 0.295}]
    rect li [expr {$x1 + 0.22}] [expr {$y + 0.125}] [expr {$x2 - 0.22}] [expr {$y + 0.295}]
    rect viali [expr {$x1 + 0.3}] [expr {$y + 0.125}] [expr {$x2 - 0.3}] [expr {$y + 0.295}]
    rect m1 $x1 [expr {$y + 0.095}] $x2 [expr {$y + 0.325}]
}

# MIM unit, bottom plate on the metal 3 sheet drawn separately
proc mim {x y} {
    rect mimcap $x $y [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + 1.305}] [expr {$y + 1.305}]
}

# HALF STAGE

set cell_width 14.0
set cell_height 16.53

# Ring track heights in half-stage coordinates (metal 4), used by the top cell
set track_y {9.6 10.5 11.4}
set phase_x 2.5
set in_x 1.345
set latch_x 8.0
set exit_x [expr {$cell_width - $latch_x}]

# Gate lines of the two-finger current sources, for the spine
set starve_n_y 9.86
set starve_n_half 0.3
set starve_p_y 14.525
set starve_p_half 0.175

load ring_half
set W $cell_width

# substrate tap
tap_row p 0 $W 0.1

# MOS capacitors, cap3 x8 below, then cap2 x4, cap1 x2, phase x1 and cap0 x1
moscap_row 2.0 0.85 8 $W
moscap_row 2.0 2.8 8 $W
moscap_gates 2.0 0.85 0 7 2.4 2.4
moscap_gates 2.0 2.8 0 3 2.69 7.5
moscap_gates 2.0 2.8 4 5 8.37 10.4
moscap_gates 2.0 2.8 6 6 11.2 11.6
moscap_gates 2.0 2.8 7 7 12.45 12.45

# band switches, drains on the phase line below and sources (cap nodes) above on li only
set switch_y 4.8
set switch_x {12.3 9.92 7.06 2.2}
set switch_w {0.5 1 2 4}
set band_y {5.6 6.2 6.8 7.4}
foreach yb $band_y { rect m2 0 [expr {$yb - 0.15}] $W [expr {$yb + 0.15}] }
foreach xs $switch_x ws $switch_w yb $band_y {
    mos nfet $xs $switch_y $ws 0.15 left bottom
    set gx [expr {$xs - 0.355}]
    rect li [expr {$gx - 0.085}] [expr {$switch_y - 0.01}] [expr {$gx + 0.085}] [expr {$yb + 0.165}]
    mcon $gx $yb
    via1 $gx $yb
}
rect m1 2.2 4.54 12.8 4.77

# gate load on the phase line, straight below it
mcon 11.4 4.205
rect m1 11.25 4.06 11.55 4.77

# cap nodes, down to the capacitor gates on metal 2 and up across the band lines on metal 1
set stack_y 8.3
set source_y [expr {$switch_y + 0.295}]
foreach xc {3.2 7.3 10.2 12.55} yg {2.255 4.205 4.205 4.205} {
    mcon $xc $source_y
    via1 $xc $source_y
    mcon $xc $yg
    via1 $xc [expr {$yg == 2.255 ? $yg : 3.95}]
    rect m2 [expr {$xc - 0.15}] [expr {$yg == 2.255 ? $yg : 3.95}] [expr {$xc + 0.15}] $source_y
    rect m1 [expr {$xc - 0.15}] $source_y [expr {$xc + 0.15}] $stack_y
    via1 $xc $stack_y
    via2 $xc $stack_y
    via3 $xc $stack_y
}

# vss spine of the capacitor area, joining the taps and the capacitor rows
rect m1 13.7 0.195 13.95 8.875

# MIM capacitors over the switches and MOS capacitors; bottom plates are one vss sheet
set mim_x0 1.2
set mim_y0 0.4
set mim_pitch 2.34
rect m3 [expr {$mim_x0 - 0.14}] [expr {$mim_y0 - 0.14}] [expr {$mim_x0 + 4 * $mim_pitch + 1.64}] [expr {$mim_y0 + 2 * $mim_pitch + 1.64}]
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        mim [expr {$mim_x0 + $col * $mim_pitch}] [expr {$mim_y0 + $row * $mim_pitch}]
    }
}
via2 5.46 2.32
via1 5.46 2.32
rect m1 5.31 1.415 5.61 2.32

# top plate straps on metal 4. Row 0 is all cap3, row 1 is cap3 cap3 cap2 cap2 cap1
# and row 2 is cap3 cap2 cap2 cap1 cap0.
proc plate {col row} {
    global mim_x0 mim_y0 mim_pitch
    return [list [expr {$mim_x0 + $col * $mim_pitch}] [expr {$mim_y0 + $row * $mim_pitch}]]
}
proc strap_h {row col1 col2} {
    lassign [plate $col1 $row] x1 y1
    lassign [plate $col2 $row] x2 y2
    rect m4 [expr {$x1 + 0.6}] [expr {$y1 + 0.5}] [expr {$x2 + 0.9}] [expr {$y1 + 1.0}]
}
proc strap_v {col row1 row2} {
    lassign [plate $col $row1] x1 y1
    lassign [plate $col $row2] x2 y2
    rect m4 [expr {$x1 + 0.5}] [expr {$y1 + 0.6}] [expr {$x1 + 1.0}] [expr {$y2 + 0.9}]
}
strap_h 0 0 4
strap_v 0 0 2
strap_v 1 0 1
strap_h 1 0 1
strap_h 1 2 3
strap_v 2 1 2
strap_h 2 1 2
# cap1 joins row 1 column 4 to row 2 column 3 through the column gap
lassign [plate 4 1] xa ya
lassign [plate 3 2] xb yb
set gap_x [expr {$xa - 0.56}]
rect m4 [expr {$gap_x - 0.15}] [expr {$ya + 0.5}] [expr {$xa + 0.9}] [expr {$ya + 1.0}]
rect m4 [expr {$gap_x - 0.15}] [expr {$ya + 0.5}] [expr {$gap_x + 0.15}] [expr {$yb + 1.0}]
rect m4 [expr {$xb + 0.6}] [expr {$yb + 0.5}] [expr {$gap_x + 0.15}] [expr {$yb + 1.0}]

# risers from row 2 to the stacks
set riser_top [expr {$stack_y + 0.25}]
foreach col {0 2 3 4} xs {3.2 7.3 10.2 12.55} {
    lassign [plate $col 2] xp yp
    set xr [expr {$xp + 1.05}]
    rect m4 [expr {$xr - 0.25}] [expr {$yp + 1.0}] [expr {$xr + 0.25}] $riser_top
    rect m4 [expr {min($xr, $xs) - 0.25}] [expr {$stack_y - 0.25}] [expr {max($xr, $xs) + 0.25}] $riser_top
}

# current source tail, two fingers around a shared foot
tap_row p 0 $W 8.55
mos nfet 1.7 9.56 8 0.6 none
mos nfet 1.7 10.45 8 0.6 none
rect poly 0 9.56 $W 10.16
rect poly 0 10.45 $W 11.05
rect poly 12.8 9.56 13.2 11.05
rect m1 0 8.645 $W 9.53
rect m1 9.7 9.30 10.2 9.53
rect m1 9.7 11.08 10.2 11.31
rect m1 9.9 9.30 10.2 11.31

# input and latch devices
mos nfet 1.7 11.9 4 0.15 left
mos nfet 6.2 11.9 1.5 0.15 right
foreach xb {3.3 5.3 7.0} {
    via1 $xb 10.305
    via1 $xb 11.755
    rect m2 [expr {$xb - 0.15}] 10.305 [expr {$xb + 0.15}] 11.755
}

# input gates joined on li, then to the tracks on metal 2
rect li [expr {$in_x - 0.165}] 11.89 [expr {$in_x + 0.165}] 13.31
mcon $in_x 11.975
via1 $in_x 11.975
rect m2 [expr {$in_x - 0.15}] [expr {[lindex $track_y 0] - 0.15}] [expr {$in_x + 0.15}] 11.975

# latch gate to the cell top, where the other half's phase arrives
mcon 8.055 11.975
via1 $latch_x 11.975
rect m2 [expr {$latch_x - 0.15}] 11.975 [expr {$latch_x + 0.15}] $cell_height

# p devices in the n-well
set nwell_y 12.68
rect nwell 0 $nwell_y $W $cell_height
mos pfet 1.7 13.15 5 0.15 left
mos pfetlvt 7.6 13.15 2 0.35 none
rect poly 6.7 13.15 7.6 13.30

# phase node, with the line down to the switches and the exit to the other half's latch
rect m1 1.7 12.08 7.7 13.12
rect m1 1.7 12.89 9.6 13.12
via1 $phase_x 12.2
rect m2 [expr {$phase_x - 0.15}] 7.9 [expr {$phase_x + 0.15}] 12.2
via1 $phase_x 7.9
rect m1 [expr {$phase_x - 0.15}] 4.54 [expr {$phase_x + 0.15}] 7.9
via1 $exit_x 13.005
rect m2 [expr {$exit_x - 0.15}] 13.005 [expr {$exit_x + 0.15}] $cell_height

# head bridges over the outer vdd finger to the shared drain
foreach xb {3.0 4.6 9.0} yb {13.445 13.445 13.645} {
    via1 $xb $yb
    via1 $xb 14.845
    rect m2 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] 14.845
}

# starved pull-up, two fingers around a shared head
mos pfetlvt 1.7 14.35 8 0.35 none
mos pfetlvt 1.7 14.99 8 0.35 none
rect poly 0 14.35 $W 14.70
rect poly 0 14.99 $W 15.34
rect poly 12.8 14.35 13.2 15.34
rect m1 9.7 14.09 10.2 14.32
rect m1 9.9 14.09 10.2 15.60
tap_row n 0 $W 15.93
rect m1 0 15.37 $W $cell_height

save ring_half

# BAND INVERTERS

load ring_band
set band_row_y {1.2 2.4 3.6 4.8}
tap_row p 0.6 1.7 0.2
foreach yr $band_row_y {
    mos nfet 1.0 $yr 0.5 0.15 left
    mos pfet 2.1 $yr 1 0.15 none
    rect poly 1.5 $yr 2.1 [expr {$yr + 0.15}]
    rect m1 1.0 [expr {$yr + 0.18}] 4.1 [expr {$yr + 0.41}]
    via1 1.25 [expr {$yr - 0.145}]
    via1 2.6 [expr {$yr - 0.145}]
    mcon 0.645 [expr {$yr + 0.075}]
}
rect nwell 1.9 0.7 3.9 6.4
tap_row n 2.3 3.7 5.75
rect m2 1.1 -0.6 1.4 4.655
via1 1.25 0.41
rect m2 2.45 1.055 2.75 5.96
via1 2.6 5.96
save ring_band

# TOP

# Cell extents in um, read back from Magic (internal units are 5 nm)
proc extent {cell} {
    load $cell
    select top cell
    set values {}
    foreach value [box values] { lappend values [expr {$value / 200.0}] }
    return $values
}

# getcell puts the lower left of the placed bounding box at the box. Place by the cell origin instead,
# which lands on (x, y) both unrotated and rotated by 180 degrees.
proc place {cell x y angle} {
    lassign [extent $cell] x0 y0 x1 y1
    load ring
    if {$angle == 0} {
        box [um [expr {$x + $x0}]] [um [expr {$y + $y0}]] [um [expr {$x + $x0}]] [um [expr {$y + $y0}]]
        getcell $cell
    } else {
        box [um [expr {$x - $x1}]] [um [expr {$y - $y1}]] [um [expr {$x - $x1}]] [um [expr {$y - $y1}]]
        getcell $cell 180
    }
}

load ring
set H $cell_height

# six half-stages: p at the bottom of each column, n rotated above it. Rotation rather than a mirror
# gives both halves the same wiring, and each latch line lands on the other half's phase exit.
for {set stage 0} {$stage < 3} {incr stage} {
    set xc [expr {$stage * $W}]
    place ring_half $xc 0 0
    place ring_half [expr {$xc + $W}] [expr {2 * $H}] 180
}
load ring

# close the n-well around the tap rows at both ends of the array
rect nwell -0.2 $nwell_y 0 [expr {2 * $H - $nwell_y}]
rect nwell [expr {3 * $W}] $nwell_y [expr {3 * $W + 0.2}] [expr {2 * $H - $nwell_y}]

# ring tracks on metal 4, each from a stage's phase line to the next stage's input line
for {set stage 0} {$stage < 3} {incr stage} {
    set next [expr {($stage + 1) % 3}]
    set yp [lindex $track_y $stage]
    set yn [expr {2 * $H - $yp}]
    set xo [expr {$stage * $W + $phase_x}]
    set xi [expr {$next * $W + $in_x}]
    rect m4 [expr {min($xo, $xi) - 0.25}] [expr {$yp - 0.15}] [expr {max($xo, $xi) + 0.25}] [expr {$yp + 0.15}]
    foreach x [list $xo $xi] { via2 $x $yp; via3 $x $yp }
    set xo [expr {$stage * $W + $W - $phase_x}]
    set xi [expr {$next * $W + $W - $in_x}]
    rect m4 [expr {min($xo, $xi) - 0.25}] [expr {$yn - 0.15}] [expr {max($xo, $xi) + 0.25}] [expr {$yn + 0.15}]
    foreach x [list $xo $xi] { via2 $x $yn; via3 $x $yn }
}

# SPINE

# vss, starve and band select lines of both rows, joined on metal 3 left of the array
set spine_vss -0.8
set spine_starve_n -1.6
set spine_starve_p -2.4
set spine_band {-5.6 -4.8 -4.0 -3.2}

proc spine_line {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.25}]
}

foreach y [list 0.31 [expr {2 * $H - 0.31}]] {
    rect m1 [expr {$spine_vss - 0.2}] [expr {$y - 0.115}] 0 [expr {$y + 0.115}]
    via1 $spine_vss $y
    via2 $spine_vss $y
}
spine_line $spine_vss 0.31 [expr {2 * $H - 0.31}]

foreach {xs yc half} [list $spine_starve_n $starve_n_y $starve_n_half $spine_starve_p $starve_p_y $starve_p_half] {
    foreach y [list $yc [expr {2 * $H - $yc}]] {
        rect poly [expr {$xs - 0.165}] [expr {$y - $half}] 0 [expr {$y + $half}]
        poly_stack $xs $y
    }
    spine_line $xs $yc [expr {2 * $H - $yc}]
}

foreach xs $spine_band yb $band_y {
    foreach y [list $yb [expr {2 * $H - $yb}]] {
        rect m2 [expr {$xs - 0.185}] [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
        via2 $xs $y
    }
    spine_line $xs $yb [expr {2 * $H - $yb}]
}

# band inverters left of the spine, outputs to the spine lines
set band_x -10.3
set vdd_y $H
set band_y0 [expr {$vdd_y - 3.295}]
place ring_band $band_x $band_y0 0
load ring
foreach yr $band_row_y xs $spine_band {
    set y [expr {$band_y0 + $yr + 0.295}]
    rect m1 [expr {$band_x + 4.1}] [expr {$y - 0.115}] [expr {$xs + 0.16}] [expr {$y + 0.115}]
    via1 $xs $y
    via2 $xs $y
}

# supplies of the band inverters
rect m1 -0.6 [expr {$vdd_y - 0.8}] 0 [expr {$vdd_y + 0.8}]
via1 -0.4 $vdd_y
rect m2 [expr {$band_x + 2.45}] [expr {$vdd_y - 0.15}] -0.4 [expr {$vdd_y + 0.15}]
set vss_feed_y [expr {$band_y0 - 0.45}]
rect m2 [expr {$band_x + 1.1}] [expr {$vss_feed_y - 0.15}] $spine_vss [expr {$vss_feed_y + 0.15}]
via2 $spine_vss $vss_feed_y

# PORTS

proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}
port_label vdd m1 5.0 $H
port_label vss m3 $spine_vss 5.0
port_label starve_p m3 $spine_starve_p $H
port_label starve_n m3 $spine_starve_n $H
foreach yr $band_row_y index {0 1 2 3} {
    port_label band$index m1 [expr {$band_x + 0.645}] [expr {$band_y0 + $yr + 0.075}]
}
port_label out_p m4 [expr {2 * $W + $phase_x - 1.0}] [lindex $track_y 2]
port_label out_n m4 [expr {2 * $W + $W - $phase_x - 1.0}] [expr {2 * $H - [lindex $track_y 2]}]

save ring
gds write ring
quit -noprompt
