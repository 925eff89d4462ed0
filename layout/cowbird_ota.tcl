# ------------------------------------------------------------------------
# cowbird_ota.tcl
# OTA core layout from the kit's devices
# ------------------------------------------------------------------------

# Fingers stay 25 um wide at most, so that no diffusion lies more than
# 15 um from its guard ring's tap (latch-up rules LU.2 and LU.3). The
# finger pitch and pad edges below are those of the kit's generator.

set out_gds build/gds/cowbird_ota.gds
file mkdir [file dirname $out_gds]

drc off
load cowbird_ota -silent
box values 0 0 0 0

# ---------------------------------------------------------------- procedures

# a coordinate in um, on the 5 nm grid
proc on_grid {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# metal1 strip of width w along x, from y1 to y2
proc m1_strip {x y1 y2 {w 0.23}} {
    set h [expr {$w / 2.0}]
    paint_box m1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# metal2 rail of width 0.5 at y, from x1 to x2
proc rail2 {y x1 x2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    paint_box m2 [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# vias centred on (x, y), with the metal margins of the kit's own via procedures
proc put_via1 {x y} {
    box values [on_grid [expr {$x - 0.13}]]um [on_grid [expr {$y - 0.13}]]um [on_grid [expr {$x + 0.13}]]um [on_grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}
proc put_via2 {x y} {
    box values [on_grid [expr {$x - 0.14}]]um [on_grid [expr {$y - 0.14}]]um [on_grid [expr {$x + 0.14}]]um [on_grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc put_via3 {x y} {
    box values [on_grid [expr {$x - 0.16}]]um [on_grid [expr {$y - 0.16}]]um [on_grid [expr {$x + 0.16}]]um [on_grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# Move an instance by (dx, dy) um.
proc shift_cell {name dx dy} {
    select cell $name
    set dx [on_grid $dx]
    set dy [on_grid $dy]
    if {$dx >= 0} { move e ${dx}um } else { move w [on_grid [expr {-$dx}]]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [on_grid [expr {-$dy}]]um }
    select clear
}

# Place a kit device with its origin at (x, y); for a transistor that is the
# centre of its guard ring, whose half width and height are returned. gencell
# puts the lower-left corner of the cell's fixed box at the box.
proc place_device {model name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set scale [cif scale out]
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    shift_cell $name [expr {$x + [lindex $fixed 0] * $scale}] [expr {$y + [lindex $fixed 1] * $scale}]
    return [list [expr {-[lindex $fixed 0] * $scale}] [expr {-[lindex $fixed 1] * $scale}]]
}

proc put_pin {name layer x y} {
    box values [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name c $layer
}

# ---------------------------------------------------------------- sizes

# A transistor row: fingers of width W, gate pads on one side. Strip and pad
# edges are measured from the row's centre on the pad side (see the header).
set pw   25.0   ;# pair finger width
set pl   1.5
set pnf  82     ;# 40 units of two fingers, and a dummy finger at each end
set mw   20.0   ;# mirror finger width
set ml   8.0
set mnf  14     ;# 7 units of two fingers a row
set lw   25.0   ;# load finger width
set ll   2.5
set lnf  8      ;# 4 fingers of the upper device, 4 of the lower one

proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc column_x {xc l nf j} { return [expr {$xc + ($j - $nf / 2.0) * [finger_pitch $l]}] }

# pfet: strips from -w/2-0.18 to w/2-0.18, gate pads w/2+0.025 to w/2+0.255
# nfet: strips from -w/2-0.155 to w/2-0.155, gate pads w/2+0.005 to w/2+0.235
# (signs flipped for a row with its pads below)
set pstrip 0.18
set ppad   {0.025 0.255}
set nstrip 0.155
set npad   {0.005 0.235}

set rp   1.0    ;# rail pitch in a channel
set r0   0.8    ;# guard ring centre to the first rail

# ---------------------------------------------------------------- vertical plan

# loads
set yl2  14.0
set lring [expr {$lw / 2.0 + 0.63}]            ;# ring centre from the row centre
set yl1  [expr {$yl2 + 2 * $lring + 2 * $r0 + 3 * $rp}]
set y_dsplit [expr {$yl1 - $lring - $r0}]
set y_split  [expr {$y_dsplit - $rp}]
set y_lo1    [expr {$y_split - $rp}]
set y_vss    [expr {$y_lo1 - $rp}]
set y_dn1    [expr {$yl1 + $lw / 2.0 + 0.12}]  ;# over the gate pads
set y_dn2    [expr {$yl2 - $lw / 2.0 - 0.12}]

# pair
set pring [expr {$pw / 2.0 + 0.655}]
set y_g2n  [expr {$yl1 + $lring + 1.6}]        ;# rails under the lower pair row
set y_g2p  [expr {$y_g2n + $rp}]
set yp2    [expr {$y_g2p + $r0 + $pring}]
set yp1    [expr {$yp2 + 2 * $pring + 2 * $r0 + 2 * $rp}]
set y_so1  [expr {$yp1 - $pring - $r0}]
set y_sdn  [expr {$y_so1 - $rp}]
set y_stl  [expr {$y_sdn - $rp}]
set y_g0p  [expr {$yp1 + $pring + $r0}]        ;# rails over the upper pair row
set y_g0n  [expr {$y_g0p + $rp}]

# mirror
set mring [expr {$mw / 2.0 + 0.655}]
set ym2    [expr {$y_g0n + 2.0 + $mring}]
set ym1    [expr {$ym2 + 2 * $mring + 2 * $r0 + 2 * $rp}]
set y_vdd  [expr {$ym1 - $mring - $r0}]
set y_ib   [expr {$y_vdd - $rp}]
set y_mtl  [expr {$y_ib - $rp}]
set y_top  [expr {$ym1 + $mring + 1.6}]        ;# ibias to pbias link

# ---------------------------------------------------------------- devices

set pair_params [list w $pw l $pl nf $pnf guard 1 viagl 100 viagr 0 viagt 0 viagb 0]
set fp [place_device sky130_fd_pr__pfet_01v8_lvt xp1 0 $yp1 [concat $pair_params topc 1 botc 0]]
place_device sky130_fd_pr__pfet_01v8_lvt xp2 0 $yp2 [concat $pair_params topc 0 botc 1]
set pfx [lindex $fp 0]                          ;# ring centre, half width

set mirror_params [list w $mw l $ml nf $mnf guard 1 viagl 100 viagr 0 viagt 0 viagb 0]
set fm [place_device sky130_fd_pr__pfet_01v8_lvt xm1 0 $ym1 [concat $mirror_params topc 1 botc 0]]
place_device sky130_fd_pr__pfet_01v8_lvt xm2 0 $ym2 [concat $mirror_params topc 0 botc 1]
set mfx [lindex $fm 0]

# lanes: vertical metal1 beside the pair
set x_tail [expr {-$pfx - 1.2}]
set x_inp  [expr {-$pfx - 2.4}]
set x_dn   [expr {$pfx + 1.2}]
set x_o1   [expr {$pfx + 2.4}]
set x_inn  [expr {$pfx + 3.6}]

# loads: four cells a row, the right cell's ring in line with the pair's
set load_params [list w $lw l $ll nf $lnf guard 1 viagl 100 viagr 0 viagt 0 viagb 0]
set lcells {D O O D}
set ltb [list [concat $load_params topc 1 botc 0] [concat $load_params topc 0 botc 1]]
set lfx [lindex [place_device sky130_fd_pr__nfet_01v8_lvt xl10 0 $yl1 [lindex $ltb 0]] 0]
set lcp [expr {2 * $lfx + 1.0}]                 ;# cell pitch
set xlc [expr {$pfx - 1.5 * $lcp - $lfx}]       ;# centre of the four cells
set xl {}
for {set k 0} {$k < 4} {incr k} {
    lappend xl [expr {$xlc + ($k - 1.5) * $lcp}]
}
shift_cell xl10 [lindex $xl 0] 0
for {set k 0} {$k < 4} {incr k} {
    if {$k > 0} {
        place_device sky130_fd_pr__nfet_01v8_lvt xl1$k [lindex $xl $k] $yl1 [lindex $ltb 0]
    }
    place_device sky130_fd_pr__nfet_01v8_lvt xl2$k [lindex $xl $k] $yl2 [lindex $ltb 1]
}

# Cc: 2 x 2 MIM units of 22.3 x 22.3, the area of one 44.6 x 44.6 plate. The
# generator draws at most 30 x 30 a unit.
set x_v   [expr {[lindex $xl 0] - $lfx - 1.4}]  ;# split's via stack
set xc_c  [expr {$x_v - 0.75 - 24.76}]
set yc_c  [expr {($yl1 + $yl2) / 2.0}]
place_device sky130_fd_pr__cap_mim_m3_1 xcc $xc_c $yc_c {-spice w 22.3 l 22.3 nx 2 ny 2}

# ---------------------------------------------------------------- pair wiring

# unit u (fingers 2u+1 and 2u+2, drain column 2u+2) is A (inp, o1) or B (inn, dn)
proc unit_side {u} { return [string index "ABBA" [expr {$u % 4}]] }

set p_top [expr {$yp1 - $pw / 2.0 - $pstrip}]   ;# upper row's strips end here
set p_bot [expr {$yp2 + $pw / 2.0 + $pstrip}]   ;# lower row's strips end here
for {set j 0} {$j <= $pnf} {incr j} {
    set x [column_x 0 $pl $pnf $j]
    m1_strip $x [expr {$p_top + 0.05}] [expr {$p_bot - 0.05}]
    if {$j % 2 == 1 || $j == 0 || $j == $pnf} {
        put_via1 $x $y_stl
    } elseif {[unit_side [expr {$j / 2 - 1}]] eq "A"} {
        put_via1 $x $y_so1
    } else {
        put_via1 $x $y_sdn
    }
}

# gates: a stub from each finger's pad to its rail, over and under the pair
set pad_hi [expr {$pw / 2.0 + [lindex $ppad 1]}]
set pad_lo [expr {$pw / 2.0 + [lindex $ppad 0]}]
for {set f 1} {$f <= $pnf - 2} {incr f} {
    set x [expr {([column_x 0 $pl $pnf $f] + [column_x 0 $pl $pnf [expr {$f + 1}]]) / 2.0}]
    if {[unit_side [expr {($f - 1) / 2}]] eq "A"} {
        set r1 $y_g0p; set r2 $y_g2p
    } else {
        set r1 $y_g0n; set r2 $y_g2n
    }
    m1_strip $x [expr {$yp1 + $pad_hi - 0.05}] [expr {$r1 + 0.13}] 0.3
    put_via1 $x $r1
    m1_strip $x [expr {$yp2 - $pad_hi + 0.05}] [expr {$r2 - 0.13}] 0.3
    put_via1 $x $r2
}

# dummies: each end finger's gate joins its outer strip, on tail
foreach j [list 0 $pnf] s {1 -1} {
    set x [column_x 0 $pl $pnf $j]
    set x1 [expr {$x - $s * 0.115}]
    set x2 [expr {$x + $s * 0.465}]
    paint_box m1 [expr {min($x1, $x2)}] [expr {$yp1 + $pw / 2.0 - 0.3}] [expr {max($x1, $x2)}] [expr {$yp1 + $pad_hi}]
    paint_box m1 [expr {min($x1, $x2)}] [expr {$yp2 - $pad_hi}] [expr {max($x1, $x2)}] [expr {$yp2 - $pw / 2.0 + 0.3}]
}

# guard rings (n-well taps) on tail, through their left metal1
set x_pg [expr {-$pfx}]
m1_strip $x_pg [expr {$yp1 - $pring + 0.025}] [expr {$yp2 + $pring - 0.025}]
put_via1 $x_pg $y_stl

# one n-well for both rows
paint_box nwell [expr {-$pfx - 0.265}] [expr {$yp2 - $pring - 0.265}] [expr {$pfx + 0.265}] [expr {$yp1 + $pring + 0.265}]

# rails and lanes
rail2 $y_so1 [column_x 0 $pl $pnf 2] $x_o1
rail2 $y_sdn [column_x 0 $pl $pnf 4] $x_dn
rail2 $y_stl $x_tail [column_x 0 $pl $pnf $pnf]
rail2 $y_g0p $x_inp $pfx
rail2 $y_g0n -$pfx $x_inn
rail2 $y_g2p $x_inp $pfx
rail2 $y_g2n -$pfx $x_inn

m1_strip $x_inp [expr {$y_g2p - 0.25}] [expr {$y_g0p + 0.25}] 0.5
put_via1 $x_inp $y_g0p
put_via1 $x_inp $y_g2p
m1_strip $x_inn [expr {$y_g2n - 0.25}] [expr {$y_g0n + 0.25}] 0.5
put_via1 $x_inn $y_g0n
put_via1 $x_inn $y_g2n

# ---------------------------------------------------------------- mirror wiring

# drain columns 1 3 5 7 9 11 13 are T T R T R T T; even columns are sources
set m_top [expr {$ym1 - $mw / 2.0 - $pstrip}]
set m_bot [expr {$ym2 + $mw / 2.0 + $pstrip}]
for {set j 0} {$j <= $mnf} {incr j} {
    set x [column_x 0 $ml $mnf $j]
    m1_strip $x [expr {$m_top + 0.05}] [expr {$m_bot - 0.05}]
    if {$j % 2 == 0} {
        put_via1 $x $y_vdd
    } elseif {$j == 5 || $j == 9} {
        put_via1 $x $y_ib
    } else {
        put_via1 $x $y_mtl
    }
}
set x_mg [expr {-$mfx}]
m1_strip $x_mg [expr {$ym1 - $mring + 0.025}] [expr {$ym2 + $mring - 0.025}]
put_via1 $x_mg $y_vdd

# gate bars, out through the rings' right sides (no metal1 there) to pbias
set x_pb [expr {$mfx + 1.3}]
set x_ib [expr {$x_pb + 1.7}]
set m_pad_lo [expr {$mw / 2.0 + [lindex $ppad 0]}]
set m_pad_hi [expr {$mw / 2.0 + [lindex $ppad 1]}]
set bar_x0 [expr {[column_x 0 $ml $mnf 0] + 0.165}]
paint_box m1 $bar_x0 [expr {$ym1 + $m_pad_lo}] $x_pb [expr {$ym1 + $m_pad_hi}]
paint_box m1 $bar_x0 [expr {$ym2 - $m_pad_hi}] $x_pb [expr {$ym2 - $m_pad_lo}]

rail2 $y_vdd $x_mg [column_x 0 $ml $mnf $mnf]
rail2 $y_ib [column_x 0 $ml $mnf 5] $x_ib
rail2 $y_mtl $x_tail [column_x 0 $ml $mnf 13]

m1_strip $x_pb [expr {$ym2 - $m_pad_hi}] [expr {$y_top + 0.25}] 0.5
m1_strip $x_ib [expr {$y_ib - 0.25}] [expr {$y_top + 0.25}] 0.5
put_via1 $x_ib $y_ib

# ibias and pbias: one net, two pins, joined by 1 um of metal1 resistor
paint_box m1 $x_pb [expr {$y_top - 0.25}] $x_ib [expr {$y_top + 0.25}]
paint_box rm1 [expr {$x_pb + 0.35}] [expr {$y_top - 0.25}] [expr {$x_pb + 1.35}] [expr {$y_top + 0.25}]

# tail from the mirror down to the pair
m1_strip $x_tail [expr {$y_stl - 0.25}] [expr {$y_mtl + 0.25}] 0.5
put_via1 $x_tail $y_stl
put_via1 $x_tail $y_mtl

# ---------------------------------------------------------------- load wiring

# columns of a cell: even ones are the split node, 1 and 3 the upper drain,
# 5 and 7 vss. On the dn side (D) the upper drain is the gate: diode-connected.
set l_top [expr {$yl1 - $lw / 2.0 - $nstrip}]
set l_bot [expr {$yl2 + $lw / 2.0 + $nstrip}]
set l_pad_lo [expr {$lw / 2.0 + [lindex $npad 0]}]
set l_pad_hi [expr {$lw / 2.0 + [lindex $npad 1]}]
set l_strip_hi [expr {$lw / 2.0 - $nstrip}]
foreach x $xl side $lcells {
    for {set j 0} {$j <= $lnf} {incr j} {
        set xj [column_x $x $ll $lnf $j]
        if {$j == 1 || $j == 3} {
            if {$side eq "D"} {
                # the drain joins the gate bar through the gap between two pads
                paint_box m1 [expr {$xj - 0.165}] [expr {$yl1 + $l_strip_hi - 0.1}] [expr {$xj + 0.165}] [expr {$yl1 + $l_pad_hi}]
                paint_box m1 [expr {$xj - 0.165}] [expr {$yl2 - $l_pad_hi}] [expr {$xj + 0.165}] [expr {$yl2 - $l_strip_hi + 0.1}]
                continue
            }
            set r $y_lo1
        } elseif {$j == 5 || $j == 7} {
            set r $y_vss
        } elseif {$side eq "D"} {
            set r $y_dsplit
        } else {
            set r $y_split
        }
        m1_strip $xj [expr {$l_top + 0.05}] [expr {$l_bot - 0.05}]
        put_via1 $xj $r
    }
    # gate bars over and under the cell, and their vias to the dn rails
    set b0 [expr {[column_x $x $ll $lnf 0] + 0.165}]
    set b1 [expr {[column_x $x $ll $lnf $lnf] - 0.165}]
    paint_box m1 $b0 [expr {$yl1 + $l_pad_lo}] $b1 [expr {$yl1 + $l_pad_hi}]
    paint_box m1 $b0 [expr {$yl2 - $l_pad_hi}] $b1 [expr {$yl2 - $l_pad_lo}]
    set xv [expr {([column_x $x $ll $lnf 3] + [column_x $x $ll $lnf 4]) / 2.0}]
    put_via1 $xv $y_dn1
    put_via1 $xv $y_dn2
    # guard ring (p-tap) on vss
    set xg [expr {$x - $lfx}]
    m1_strip $xg [expr {$yl1 - $lring + 0.025}] [expr {$yl2 + $lring - 0.025}]
    put_via1 $xg $y_vss
}

set xl0 [lindex $xl 0]
set xl3 [lindex $xl 3]
rail2 $y_dsplit [column_x $xl0 $ll $lnf 0] [column_x $xl3 $ll $lnf $lnf]
rail2 $y_split $x_v [column_x [lindex $xl 2] $ll $lnf $lnf]
rail2 $y_lo1 [column_x [lindex $xl 1] $ll $lnf 1] $x_o1
rail2 $y_vss [expr {$xl0 - $lfx}] [column_x $xl3 $ll $lnf 7]
rail2 $y_dn1 [expr {$xl0 - $lfx + 1.0}] $x_dn 0.4
rail2 $y_dn2 [expr {$xl0 - $lfx + 1.0}] $x_dn 0.4

m1_strip $x_dn [expr {$y_dn2 - 0.25}] [expr {$y_sdn + 0.25}] 0.5
put_via1 $x_dn $y_sdn
put_via1 $x_dn $y_dn1
put_via1 $x_dn $y_dn2
m1_strip $x_o1 [expr {$y_lo1 - 0.25}] [expr {$y_so1 + 0.25}] 0.5
put_via1 $x_o1 $y_so1
put_via1 $x_o1 $y_lo1

# ---------------------------------------------------------------- Cc wiring

# Each column of units has its top plates joined by a metal4 strip at x -13.41
# and 11.95 from the array's centre, and its bottom plates by one at -0.86 and
# 24.5; the strips end 23.9 um above and below the centre.
set t_y [expr {$yc_c + 24.7}]
set b_y [expr {$yc_c - 24.7}]
foreach dx {-13.67 11.69} {
    paint_box m4 [expr {$xc_c + $dx}] [expr {$yc_c + 23.8}] [expr {$xc_c + $dx + 0.52}] [expr {$t_y + 0.3}]
}
foreach dx {-1.12 24.24} {
    paint_box m4 [expr {$xc_c + $dx}] [expr {$b_y - 0.3}] [expr {$xc_c + $dx + 0.52}] [expr {$yc_c - 23.8}]
}
paint_box m4 [expr {$xc_c - 13.67}] [expr {$t_y - 0.3}] [expr {$x_v + 0.3}] [expr {$t_y + 0.3}]
paint_box m4 [expr {$xc_c - 1.12}] [expr {$b_y - 0.3}] [expr {$xc_c + 24.76}] [expr {$b_y + 0.3}]

# split: metal2 rail, via2, metal3 up beside the array, via3 to the top plates
paint_box m3 [expr {$x_v - 0.25}] [expr {$y_split - 0.25}] [expr {$x_v + 0.25}] [expr {$t_y + 0.25}]
put_via2 $x_v $y_split
put_via3 $x_v $t_y

# ---------------------------------------------------------------- pins

put_pin vdd   m2 [expr {$x_mg + 1.0}] $y_vdd
put_pin vss   m2 [expr {$xl0 - $lfx + 1.0}] $y_vss
put_pin inp   m1 $x_inp [expr {($y_g0p + $y_g2p) / 2.0}]
put_pin inn   m1 $x_inn [expr {($y_g0n + $y_g2n) / 2.0}]
put_pin o1    m1 $x_o1 [expr {($y_so1 + $y_lo1) / 2.0}]
put_pin dn    m1 $x_dn [expr {($y_sdn + $y_dn1) / 2.0}]
put_pin out   m4 [expr {$xc_c + 12.0}] $b_y
put_pin ibias m1 $x_ib [expr {$y_top - 8.0}]
put_pin pbias m1 $x_pb [expr {$y_top - 2.0}]

set n 1
foreach name {vdd vss inp inn o1 dn out ibias pbias} {
    select clear
    box values 0 0 0 0
    findlabel $name
    port make $n
    incr n
}

# ---------------------------------------------------------------- check and write

select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "cowbird_ota: [drc list count total] Magic DRC errors"
gds write $out_gds
puts "cowbird_ota: wrote $out_gds"
quit -noprompt
