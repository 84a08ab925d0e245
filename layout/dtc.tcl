# ---------------------------------------------------------------------------
# layout/dtc.tcl  DTC and sampling flop drawn from kit devices
# ---------------------------------------------------------------------------
# Run by make dtc from build/dtc, where it writes dtc.mag, its device cells and dtc.gds.

snap internal
set out [pwd]

# ---------------------------------------------------------------- drawing helpers
# Coordinates are in um on the 5 nm grid.
proc um {v} { expr {int(round($v * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

# Via pads carry their extra enclosure along the wire they join: m1 vertical, m2 horizontal.
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
proc via3 {x y} {
    square via3 $x $y 0.16
    rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    square m4 $x $y 0.165
}
proc mcon {x y} {
    square mcon $x $y 0.085
    rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
proc polycontact {x y} {
    square poly $x $y 0.165
    square pc $x $y 0.085
    rect li [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    mcon $x $y
}

# ---------------------------------------------------------------- kit devices
# Every device cell is made before the first layout cell is loaded; the generator
# leaves the edit cell changed behind it.
array set kitcell {}
proc kit {name kind args} {
    global kitcell
    set kitcell($name) [magic::gencell_makecell sky130::sky130_fd_pr__${kind} {*}$args guard 0]
}
proc place {name x y {orient 0}} {
    global kitcell
    box values 0 0 0 0
    getcell $kitcell($name) $orient child 0 0 parent [um $x] [um $y]
}

kit mim     cap_mim_m3_1 w 1.1 l 1.1 nx 1 ny 1
kit sw_n2   nfet_01v8 w 0.84 l 0.15 nf 2 viagate 0
kit sw_p2   pfet_01v8 w 0.84 l 0.15 nf 2 viagate 0
kit pre_p2  pfet_01v8 w 0.42 l 0.15 nf 2 viagate 0
kit sw_n1   nfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 0
kit sw_p1   pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 0
kit pre_p1  pfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 0

# periphery devices, named kind_w_l_nf
proc kitmos {kind w l nf} {
    set type [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    if {$nf == 1} {
        kit ${kind}_${w}_${l}_1 $type w $w l $l nf 1 topc 0 botc 0
    } else {
        kit ${kind}_${w}_${l}_${nf} $type w $w l $l nf $nf viagate 0
    }
}
foreach nf {1 2 4 8} {
    kitmos n 0.42 0.15 $nf
    kitmos p 0.84 0.15 $nf
}
foreach nf {16 32} { kitmos n 0.42 0.15 $nf }
kitmos n 0.84 0.15 1
kitmos p 1.68 0.15 1
kitmos p 0.42 0.15 1
kitmos n 0.42 0.5 1
kitmos p 0.42 0.5 1
kitmos n 2 0.15 1
kitmos p 4 0.15 1
kitmos n 2.25 0.15 1
kitmos p 10 0.15 1

load dtc
snap internal

# ---------------------------------------------------------------- unit array
# One row of 80 columns at a 2.2 um pitch. Each column holds two MIM units, one above
# and one below an island band, that share an m3 island, a via stack to the switches
# beneath, and the switches of both units (nf=2 devices). Every column of a bit is
# drawn alike, so the wiring on each f node grows with the bit's weight.
#
# The bits are nested about the middle of the row: bit 3 takes the four centre columns,
# bits 4, 5 and 6 are split in two halves mirrored about the centre, and the pedestal
# takes the ends. Every column holds one unit above and one below the band, so bits 3 to
# 6 have their centroid on the centre in both directions and a linear gradient cancels
# within each of them. Bits 0 to 2 (7 of 127 units) sit within 8 um of the centre; a
# gradient of 1% per 100 um moves them by under 0.005 LSB together, against the 0.25 LSB
# that is half of the curve's INL. The halves of a bit are joined by a bridge under the
# band whose length, 2^k/2 + 1 columns, grows with the bit.
set pitch   2.2
set columns 80
set bits {}
foreach {count bit} {8 p 16 6 8 5 4 4 2 2 4 3 1 1 1 0 4 4 8 5 16 6 8 p} {
    for {set i 0} {$i < $count} {incr i} { lappend bits $bit }
}
proc colx {i} { global pitch; expr {$i * $pitch} }

# trim stubs: bit, column of the drop, length in um (negative: to the left)
set trim_stubs {1 42 1.3  3 39 2.4  4 33 -2.2  5 27 -5.0  6 20 -1.05}
# boundaries (after the column given) whose shield is tied to vss rather than x
set vss_shields {35 37 42}

# rows of capacitor centres; the bottom-plate contact of each unit points away from the band
set row_a  2.15
set row_b -2.15
set row_da 5.0
set row_db -5.0

# tracks
set y_vss   -0.595
set y_x      2.70
set y_vdd    6.505
set y_ctrl   7.3
set ctrl_pitch 0.34
set y_bridge -1.6
set bridge_pitch 0.34
proc ctrl_y {net} {
    global y_ctrl ctrl_pitch
    regexp {^(on|off)(\d)$} $net -> kind bit
    expr {$y_ctrl + $ctrl_pitch * ($bit + 7 * ($kind eq "off"))}
}

# ---------------------------------------------------------------- capacitor placement
# The generator draws the bottom-plate contact beside the capacitor, so the cell is
# turned to put it above row A (270) or below row B (90).
proc unit_cap {x y side} {
    if {$side eq "up"} { place mim $x [expr {$y + 0.73}] 270 } else { place mim $x [expr {$y - 0.73}] 90 }
}
# dummy: top plate strapped to its own bottom-plate contact
proc dummy_cap {x y side} {
    unit_cap $x $y $side
    set reach [expr {$side eq "up" ? 1.95 : -1.95}]
    vwire m4 $x $y [expr {$y + $reach}] 0.3
}

# ---------------------------------------------------------------- column: MIMs and f stack
proc column_caps {i bit} {
    global row_a row_b
    set x [colx $i]
    unit_cap $x $row_a up
    vwire m4 $x 0 $row_a 0.3
    if {$bit eq "0"} {
        dummy_cap $x $row_b down
    } else {
        unit_cap $x $row_b down
        vwire m4 $x $row_b 0 0.3
    }
    square m3 $x 0 0.25
    via3 $x 0
    via2 $x 0
    via1 $x 0
}

# ---------------------------------------------------------------- column: switches
# nsw (on) below, psw (off) and pre (on) above in the n-well. The middle contacts are f
# and share one m1 line; the outer ones are x (nsw, psw) and vdd (pre). Gates leave
# through poly bars to lane contacts: on at the right, off at the left.
set y_nsw 1.70
set y_psw 3.65
set y_pre 5.40
proc column_switches {i bit} {
    global y_nsw y_psw y_pre y_x y_vdd
    set x [colx $i]
    if {$bit eq "0"} {
        # one unit: single fingers shifted right so that the left contact is f
        set g [expr {$x + 0.22}]
        place sw_n1  $g $y_nsw
        place sw_p1  $g $y_psw
        place pre_p1 $g $y_pre
        set xs [list [expr {$x + 0.44}]]
        set lo [expr {$g - 0.075}]
        set hi [expr {$g + 0.075}]
        rect poly $lo [expr {$y_nsw - 0.825}] $hi [expr {$y_nsw - 0.55}]
        rect poly $lo [expr {$y_psw - 0.825}] $hi [expr {$y_psw - 0.55}]
        rect poly $lo [expr {$y_pre + 0.34}] $hi [expr {$y_pre + 0.615}]
        set nbar_lo $lo ; set pbar_hi $hi ; set rbar_lo $lo
    } else {
        place sw_n2  $x $y_nsw
        place sw_p2  $x $y_psw
        place pre_p2 $x $y_pre
        set xs [list [expr {$x - 0.48}] [expr {$x + 0.48}]]
        # fingers whose generator contact is on the other side
        rect poly [expr {$x + 0.165}] [expr {$y_nsw - 0.825}] [expr {$x + 0.315}] [expr {$y_nsw - 0.55}]
        rect poly [expr {$x + 0.165}] [expr {$y_psw - 0.825}] [expr {$x + 0.315}] [expr {$y_psw - 0.55}]
        rect poly [expr {$x - 0.315}] [expr {$y_pre + 0.34}] [expr {$x - 0.165}] [expr {$y_pre + 0.615}]
        set nbar_lo [expr {$x - 0.405}] ; set pbar_hi [expr {$x + 0.315}] ; set rbar_lo [expr {$x - 0.315}]
    }

    # gate bars and lane contacts
    hwire poly $nbar_lo [expr {$x + 0.88}] [expr {$y_nsw - 0.75}] 0.15
    polycontact [expr {$x + 0.88}] [expr {$y_nsw - 0.75}]
    hwire poly [expr {$x - 0.88}] $pbar_hi [expr {$y_psw - 0.75}] 0.15
    polycontact [expr {$x - 0.88}] [expr {$y_psw - 0.75}]
    hwire poly $rbar_lo [expr {$x + 0.88}] [expr {$y_pre + 0.54}] 0.15
    polycontact [expr {$x + 0.88}] [expr {$y_pre + 0.54}]

    # f line with an x guard above it, x strips, vdd strips
    vwire m1 $x -0.18 [expr {$y_pre + 0.21}] 0.23
    vwire m2 $x 0.33 [expr {$y_pre + 0.35}] 0.5
    foreach xx $xs {
        vwire m1 $xx [expr {$y_nsw - 0.42}] [expr {$y_psw + 0.42}] 0.23
        via1 $xx $y_x
        vwire m1 $xx [expr {$y_pre - 0.21}] [expr {$y_vdd + 0.145}] 0.23
        mcon $xx $y_vdd
        via1 $xx $y_vdd
        square nsc $xx $y_vdd 0.085
    }
}

# gate stubs from the lane contacts to the control tracks
proc column_controls {i bit} {
    global y_nsw y_psw ctrl_pitch y_ctrl
    set x [colx $i]
    set top [expr {$y_ctrl + 13 * $ctrl_pitch + 0.18}]
    vwire m1 [expr {$x + 0.88}] [expr {$y_nsw - 0.75}] $top 0.14
    vwire m1 [expr {$x - 0.88}] [expr {$y_psw - 0.75}] $top 0.14
    via1 [expr {$x + 0.88}] [ctrl_y on$bit]
    via1 [expr {$x - 0.88}] [ctrl_y off$bit]
}

# pedestal column: the island goes straight to x
proc column_pedestal {i} {
    global y_x
    set x [colx $i]
    vwire m1 $x -0.18 [expr {$y_x + 0.13}] 0.23
    via1 $x $y_x
}

# ---------------------------------------------------------------- the array
proc draw_array {} {
    global bits columns pitch row_a row_b row_da row_db y_nsw y_pre y_vdd y_vss y_x y_ctrl ctrl_pitch y_bridge bridge_pitch
    set left  [colx -1]
    set right [colx $columns]

    for {set i 0} {$i < $columns} {incr i} {
        set bit [lindex $bits $i]
        column_caps $i $bit
        if {$bit eq "p"} {
            column_pedestal $i
        } else {
            column_switches $i $bit
            column_controls $i $bit
        }
        # island run to the next column of the same bit
        if {$i + 1 < $columns && [lindex $bits [expr {$i + 1}]] eq $bit && $bit ne "p"} {
            hwire m3 [colx $i] [colx [expr {$i + 1}]] 0 0.3
        }
    }

    # m4 shields between columns of different bits stop the straps of one bit coupling to
    # the next. A shield tied to x takes weight off both sides, one tied to vss adds it;
    # the mix is chosen so that every bit carries the same wiring per unit.
    for {set i 0} {$i + 1 < $columns} {incr i} {
        set here [lindex $bits $i]
        set next [lindex $bits [expr {$i + 1}]]
        if {$here eq $next || $here eq "p" || $next eq "p"} continue
        set xs [expr {[colx $i] + $pitch / 2.0}]
        vwire m4 $xs -2.4 2.4 0.3
        if {$i in $::vss_shields} {
            via3 $xs 2.2
            via3 $xs -2.2
        } else {
            square m3 $xs 0 0.25
            via3 $xs 0
            via2 $xs 0
            vwire m2 $xs -0.19 $y_x 0.3
        }
    }

    # dummy ring
    for {set i -1} {$i <= $columns} {incr i} {
        dummy_cap [colx $i] $row_da up
        dummy_cap [colx $i] $row_db down
    }
    foreach i [list -1 $columns] {
        dummy_cap [colx $i] $row_a up
        dummy_cap [colx $i] $row_b down
    }

    # bottom plates, one over each pair of rows, reaching past the dummies to the vss spines
    set xl [expr {$left - 1.5}]
    set xr [expr {$right + 1.5}]
    rect m3 [expr {$xl - 0.4}] 1.40 [expr {$xr + 0.4}] 7.21
    rect m3 [expr {$xl - 0.4}] -7.21 [expr {$xr + 0.4}] -1.40

    # wells and taps under the switch columns
    set first [lsearch -not $bits p]
    set last  [expr {[llength $bits] - 1 - [lsearch -not [lreverse $bits] p]}]
    set x1 [expr {[colx $first] - $pitch / 2.0}]
    set x2 [expr {[colx $last] + $pitch / 2.0}]
    rect nwell $x1 2.50 $x2 6.95
    rect nsd [expr {$x1 + 0.2}] [expr {$y_vdd - 0.205}] [expr {$x2 - 0.2}] [expr {$y_vdd + 0.205}]
    hwire li [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y_vdd 0.17
    rect psd $left [expr {$y_vss - 0.205}] $right [expr {$y_vss + 0.205}]
    hwire li $left $right $y_vss 0.17
    for {set i 0} {$i < $columns} {incr i} {
        foreach dx {-0.5 0.5} {
            set xx [expr {[colx $i] + $dx}]
            square psc $xx $y_vss 0.085
            mcon $xx $y_vss
            via1 $xx $y_vss
        }
    }

    # bridges under the band
    set k 0
    foreach bit {4 5 6} {
        set inner_left  [expr {[lsearch $bits $bit] + [llength [lsearch -all $bits $bit]] / 2 - 1}]
        set inner_right [expr {$inner_left + 1 + [lsearch [lrange $bits [expr {$inner_left + 1}] end] $bit]}]
        set yb [expr {$y_bridge - (2 * $k + 1) * $bridge_pitch}]
        hwire m2 [colx $inner_left] [colx $inner_right] $yb 0.14
        foreach i [list $inner_left $inner_right] {
            vwire m1 [colx $i] [expr {$yb - 0.13}] -0.18 0.23
            via1 [colx $i] $yb
        }
        incr k
    }
    # Each bridge runs between a vss shield and an x shield. Coupling to x takes weight
    # off a bit, so the two shields leave a bridge about the weight per unit that the
    # contiguous bits carry in their own columns.
    set xx [expr {$xr + 0.9}]
    for {set k 0} {$k <= 6} {incr k 2} {
        set ys [expr {$y_bridge - $k * $bridge_pitch}]
        if {$k % 4 == 0} {
            hwire m2 [expr {$xl - 0.3}] [expr {$xr + 0.3}] $ys 0.14
            via1 $xl $ys
            via1 $xr $ys
        } else {
            hwire m2 [expr {$xl + 0.3}] [expr {$xx + 0.3}] $ys 0.14
            via1 $xx $ys
        }
    }
    vwire m1 $xx [expr {$y_bridge - 6 * $bridge_pitch - 0.18}] [expr {$y_x + 0.18}] 0.3
    via1 $xx $y_x

    # Trim stubs between the vss track and the first shield bring the wiring of every
    # bit to the same weight per unit; their lengths come from the extracted capacitance
    # of each f node.
    set ys [expr {($y_vss + $y_bridge) / 2.0}]
    foreach {bit column length} $::trim_stubs {
        vwire m1 [colx $column] [expr {$ys - 0.13}] -0.18 0.23
        via1 [colx $column] $ys
        hwire m2 [colx $column] [expr {[colx $column] + $length}] $ys 0.14
    }

    # vss spines at both ends: plates and the vss track
    foreach xs [list $xl $xr] {
        vwire m1 $xs -4.5 4.5 0.3
        foreach y {4.3 -4.3} {
            via2 $xs $y
            via1 $xs $y
        }
        via1 $xs $y_vss
    }

    # row tracks
    hwire m2 [expr {$xl - 0.3}] [expr {$xr + 0.3}] $y_vss 0.3
    hwire m2 [expr {$xl - 0.3}] [expr {$xx + 0.3}] $y_x 0.3
    hwire m2 $x1 $x2 $y_vdd 0.3
    for {set k 0} {$k < 14} {incr k} {
        hwire m2 $left $right [expr {$y_ctrl + $k * $ctrl_pitch}] 0.14
    }
}

# ---------------------------------------------------------------- inverter columns
# An nfet below a pfet with the same number of fingers and a common gate. The n
# diffusion starts at yn, the p diffusion ends at yp. Sources run to the rails
# (vss_rail, vdd_rail: the inner edges of the m1 rails); the gate contact sits left of
# the fingers in the gap. Returns {gate_x gate_y drain_xs}, the drain bars crossing the
# gap at the gate's height.
proc devname {kind w l nf} {
    global kitcell
    set name "${kind}_${w}_${l}_${nf}"
    if {![info exists kitcell($name)]} { error "no kit cell $name" }
    return $name
}
proc fingers {x l nf} {
    if {$nf == 1} { return [list [expr {$x - $l / 2.0 - 0.145}] [expr {$x + $l / 2.0 + 0.145}]] }
    set pitch [expr {$l + 0.33}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x + $pitch * ($k - $nf / 2.0)}] }
    return $xs
}
proc inverter {x nf wn wp yn yp vss_rail vdd_rail {ln 0.15} {lp 0.15}} {
    place [devname n $wn $ln $nf] $x [expr {$yn + $wn / 2.0}]
    place [devname p $wp $lp $nf] $x [expr {$yp - $wp / 2.0}]
    set ns [fingers $x $ln $nf]
    set ps [fingers $x $lp $nf]
    set gy [expr {($yn + $wn + $yp - $wp) / 2.0}]

    # gate: every finger through the gap, a bar along it, the contact at the left
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {([lindex $ns $k] + [lindex $ns [expr {$k + 1}]]) / 2.0}]
        rect poly [expr {$gx - $ln / 2.0}] [expr {$yn + $wn}] [expr {$gx + $ln / 2.0}] [expr {$yp - $wp}]
    }
    # The gap is filled with poly between the first and the last finger, so that the
    # generator's gate contacts there leave no narrow notch.
    set px [expr {[lindex $ns 0] - 0.32}]
    set last [expr {([lindex $ns end-1] + [lindex $ns end]) / 2.0 + $ln / 2.0}]
    rect poly [expr {([lindex $ns 0] + [lindex $ns 1]) / 2.0 - 0.165}] [expr {$yn + $wn + 0.075}] [expr {$last - $ln / 2.0 + 0.165}] [expr {$yp - $wp - 0.075}]
    hwire poly $px $last $gy 0.15
    polycontact $px $gy

    # sources to the rails, drains joined through the gap
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xn [lindex $ns $k]
        set xp [lindex $ps $k]
        if {$k % 2 == 0} {
            vwire m1 $xn $vss_rail [expr {$yn + $wn}] 0.23
            vwire m1 $xp [expr {$yp - $wp}] $vdd_rail 0.23
        } else {
            vwire m1 $xn $yn [expr {$yp}] 0.23
            lappend drains $xn
        }
    }
    if {$nf == 1} {
        # a single finger drains on the right
        set drains [list [lindex $ns 1]]
    }
    if {[llength $drains] > 1} {
        hwire m1 [lindex $drains 0] [lindex $drains end] $gy 0.26
    }
    return [list $px $gy $drains]
}

# ---------------------------------------------------------------- code drivers
# One row above the left end of the control tracks. Per bit, code drives off through
# an inverter of m_code fingers and off drives on through one of m_on fingers.
set drv_vss  {12.8 13.2}
set drv_vdd  {16.95 17.35}
set drv_yn   13.85
set drv_yp   16.31
set drv_pins 17.9
proc draw_drivers {} {
    global drv_vss drv_vdd drv_yn drv_yp drv_pins ctrl_pitch y_ctrl
    set x -15.0
    set left [expr {$x - 1.0}]
    foreach {bit m_code m_on} {6 4 8  5 2 4  4 1 2  3 1 1  2 1 1  1 1 1  0 1 1} {
        set results {}
        foreach nf [list $m_code $m_on] {
            set width [expr {$nf == 1 ? 0.44 : 0.48 * $nf}]
            set xc [expr {$x + 0.6 + $width / 2.0}]
            lappend results [inverter $xc $nf 0.42 0.84 $drv_yn $drv_yp [lindex $drv_vss 1] [lindex $drv_vdd 0]]
            set x [expr {$xc + $width / 2.0 + 0.7}]
        }
        lassign [lindex $results 0] gx1 gy1 d1
        lassign [lindex $results 1] gx2 gy2 d2

        # code pin above the row
        via1 $gx1 $gy1
        vwire m2 $gx1 $gy1 $drv_pins 0.3
        dict set ::pins code$bit [list $gx1 $drv_pins]
        # off: to the on inverter's gate and down to its track
        set xoff [lindex $d1 end]
        via1 $xoff $gy1
        hwire m2 $xoff $gx2 $gy1 0.26
        via1 $gx2 $gy2
        # on: down to its track
        set xon [lindex $d2 end]
        via1 $xon $gy2
        foreach {xd net} [list $xoff off$bit $xon on$bit] {
            vwire m2 $xd 12.3 $gy1 0.26
            via1 $xd 12.3
            vwire m1 $xd [ctrl_y $net] 12.3 0.26
            via1 $xd [ctrl_y $net]
        }
    }
    set right $x

    # rails with their taps, and the n-well
    rect m1 $left [lindex $drv_vss 0] $right [lindex $drv_vss 1]
    rect m1 $left [lindex $drv_vdd 0] $right [lindex $drv_vdd 1]
    rect psd $left [lindex $drv_vss 0] $right [expr {[lindex $drv_vss 1] - 0.05}]
    rect nsd $left [expr {[lindex $drv_vdd 0] + 0.05}] $right [lindex $drv_vdd 1]
    rect nwell [expr {$left - 0.2}] [expr {$drv_yn + 0.42 + 0.6}] [expr {$right + 0.2}] [expr {[lindex $drv_vdd 1] + 0.2}]
    set ys [expr {[lindex $drv_vss 0] + 0.175}]
    set yd [expr {[lindex $drv_vdd 1] - 0.175}]
    hwire li $left $right $ys 0.17
    hwire li $left $right $yd 0.17
    for {set xt [expr {$left + 0.3}]} {$xt < $right - 0.3} {set xt [expr {$xt + 0.6}]} {
        foreach {y kind} [list $ys psc $yd nsc] {
            square $kind $xt $y 0.085
            square mcon $xt $y 0.085
        }
    }

    # control tracks reach the drivers
    for {set k 0} {$k < 14} {incr k} {
        hwire m2 [expr {$left}] [colx -1] [expr {$y_ctrl + $k * $ctrl_pitch}] 0.14
    }
}

# ---------------------------------------------------------------- flop rows
# A row has the vss rail at the bottom, n diffusions starting at row(nb), a gap of six
# m2 tracks (T0 to T5), p diffusions ending at row(pt) and the vdd rail on top.
# Columns are single-finger devices; their strips are joined by bars through the gap
# or run to the rails, and gates leave through poly stubs to contacts at a track.
proc row_setup {base} {
    global row
    set row(base)  $base
    set row(vss)   [list $base [expr {$base + 0.4}]]
    set row(nb)    [expr {$base + 1.0}]
    set row(band)  [expr {$base + 1.21}]
    for {set k 0} {$k < 6} {incr k} { set row(T$k) [expr {$base + 2.3 + 0.4 * $k}] }
    set row(pt)    [expr {$base + 6.5}]
    set row(vdd)   [list [expr {$base + 7.05}] [expr {$base + 7.45}]]
}
proc strip {x l side} { expr {$side eq "l" ? $x - $l / 2.0 - 0.145 : $x + $l / 2.0 + 0.145} }

# single nfet and pfet in one column; returns nothing, strips follow from x and l
proc mos_pair {x wn wp {ln 0.15} {lp 0.15}} {
    global row
    if {$wn > 0} { place [devname n $wn $ln 1] $x [expr {$row(nb) + $wn / 2.0}] }
    if {$wp > 0} { place [devname p $wp $lp 1] $x [expr {$row(pt) - $wp / 2.0}] }
}
proc n_rail {xs wn} { global row ; vwire m1 $xs [lindex $row(vss) 1] [expr {$row(nb) + $wn}] 0.23 }
proc p_rail {xs wp} { global row ; vwire m1 $xs [expr {$row(pt) - $wp}] [lindex $row(vdd) 0] 0.23 }
proc bar {xs} { global row ; vwire m1 $xs $row(nb) $row(pt) 0.23 }
proc p_ext {xs wp y} { global row ; vwire m1 $xs [expr {$y - 0.18}] $row(pt) 0.23 }

# common gate: one poly line from n to p with a stub to the contact at (px, y)
proc gate {x wn wp l px y} {
    global row
    rect poly [expr {$x - $l / 2.0}] [expr {$row(nb) + $wn}] [expr {$x + $l / 2.0}] [expr {$row(pt) - $wp}]
    hwire poly $px $x $y 0.15
    polycontact $px $y
}
# split gate of a transmission gate: n contact at the left at yn, p contact at the right at yp
proc tgate {x w yn yp} {
    global row
    set xl [expr {[strip $x 0.15 l] - 0.45}]
    set xr [expr {[strip $x 0.15 r] + 0.45}]
    rect poly [expr {$x - 0.075}] [expr {$row(nb) + $w}] [expr {$x + 0.075}] [expr {$yn + 0.075}]
    hwire poly $xl $x $yn 0.15
    polycontact $xl $yn
    rect poly [expr {$x - 0.075}] [expr {$yp - 0.075}] [expr {$x + 0.075}] [expr {$row(pt) - $w}]
    hwire poly $x $xr $yp 0.15
    polycontact $xr $yp
    return [list $xl $xr]
}

# an inverter: sources to the rails, drain bar at the right; returns {pad_x bar_x}
proc inv {x wn wp y {l 0.15}} {
    mos_pair $x $wn $wp $l $l
    set sl [strip $x $l l]
    set sr [strip $x $l r]
    n_rail $sl $wn
    p_rail $sl $wp
    bar $sr
    set px [expr {$sl - 0.32}]
    gate $x $wn $wp $l $px $y
    return [list $px $sr]
}
proc tap {x y} { via1 $x $y }
proc seg {track x1 x2} { global row ; hwire m2 $x1 $x2 $row($track) 0.24 }

# a bank of nf gate-capacitor fingers (nfet 0.42/0.15): every strip on one net through
# the band track, the gate from a contact at the left on track T0; returns {pad_x left right}
proc bank {x0 nf} {
    global row
    if {$nf == 1} {
        set xs [list $x0 [expr {$x0 + 0.44}]]
        set centre [expr {$x0 + 0.22}]
    } else {
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x0 + 0.48 * $k}] }
        set centre [expr {$x0 + 0.24 * $nf}]
    }
    place [devname n 0.42 0.15 $nf] $centre [expr {$row(nb) + 0.21}]
    foreach xx $xs { tap $xx $row(band) }
    hwire m2 [lindex $xs 0] [lindex $xs end] $row(band) 0.26
    set px [expr {$x0 - 0.32}]
    rect poly [expr {$x0 + 0.075}] [expr {$row(nb) + 0.495}] [expr {[lindex $xs end] - 0.075}] [expr {$row(T0) + 0.165}]
    hwire poly $px [expr {$x0 + 0.075}] $row(T0) 0.15
    polycontact $px $row(T0)
    tap $px $row(T0)
    return [list $px [lindex $xs 0] [lindex $xs end]]
}

# mirrored inverter: bar at the left, sources and contact at the right
proc inv_m {x wn wp y {l 0.15}} {
    mos_pair $x $wn $wp $l $l
    set sl [strip $x $l l]
    set sr [strip $x $l r]
    n_rail $sr $wn
    p_rail $sr $wp
    bar $sl
    set px [expr {$sr + 0.32}]
    gate $x $wn $wp $l $px $y
    return [list $px $sl]
}

# ---------------------------------------------------------------- row 1: banks, buffers, arbiter
# Mirror-symmetric about the arbiter so that a1 and b1 see the same wiring: the match
# bank (b1) at the left, the trim bank (a1) with its drivers at the right. The match
# bank's 77 fingers tied to vdd are split 16/32/16/8/4/1 to mirror the trim groups and
# the 16 held-on fingers at the far end of the trim bank.
proc draw_row1 {x0 base} {
    global row pins
    row_setup $base
    set x $x0
    set b1_pads {}

    # match bank
    foreach {nf tie} {16 vdd 32 vdd 16 vdd 8 vdd 4 vdd 2 vss 1 vdd} {
        lassign [bank [expr {$x + 0.6}] $nf] px left right
        lappend b1_pads $px
        set xv [expr {$right + 0.8}]
        hwire m2 $right $xv $row(band) 0.26
        tap $xv $row(band)
        if {$tie eq "vdd"} {
            vwire m1 $xv $row(band) [lindex $row(vdd) 0] 0.26
        } else {
            vwire m1 $xv [lindex $row(vss) 1] $row(band) 0.26
        }
        set x [expr {$xv + 0.8}]
    }

    # buffers of the divider path, with the first stage of the capture clock between
    # them so that b stays as short as a
    set xb1 [expr {$x + 0.9}]
    lassign [inv $xb1 0.84 1.68 $row(T2)] div_pad b1_bar
    tap $b1_bar $row(T0)
    tap $div_pad $row(T2)
    set xd1 [expr {$xb1 + 1.6}]
    lassign [inv $xd1 0.42 0.84 $row(T1)] d1_pad d1_bar
    tap $d1_pad $row(T1)
    tap $d1_bar $row(T3)
    set xb2 [expr {$xd1 + 1.6}]
    lassign [inv $xb2 0.42 0.84 $row(T0)] pad b_bar
    lappend b1_pads $pad
    tap $pad $row(T0)
    tap $b_bar $row(T1)
    seg T0 [lindex $b1_pads 0] $pad

    # arbiter: NAND b (x4, x3) and NAND a (x2, x1), mirror images about the middle
    set x4 [expr {$xb2 + 1.7}]
    set x3 [expr {$x4 + 1.55}]
    set x2 [expr {$x3 + 1.55}]
    set x1 [expr {$x2 + 1.55}]
    foreach xc [list $x4 $x3 $x2 $x1] { mos_pair $xc 0.84 0.84 }
    # x4, xnandb_nb and xnandb_pb: nb bar at the left, sb and vdd at the right, gate b
    bar [strip $x4 0.15 l]
    p_rail [strip $x4 0.15 r] 0.84
    set pad4 [expr {[strip $x4 0.15 l] - 0.45}]
    gate $x4 0.84 0.84 0.15 $pad4 $row(T1)
    # x3, xnandb_na and xnandb_pa: sb and nb at the left, vss and vdd at the right, gate na
    n_rail [strip $x3 0.15 r] 0.84
    p_rail [strip $x3 0.15 r] 0.84
    p_ext [strip $x3 0.15 l] 0.84 $row(T2)
    set pad3 [expr {[strip $x3 0.15 l] - 0.45}]
    gate $x3 0.84 0.84 0.15 $pad3 $row(T3)
    # x2, xnanda_nb and xnanda_pb: mirror of x3, gate nb
    n_rail [strip $x2 0.15 l] 0.84
    p_rail [strip $x2 0.15 l] 0.84
    p_ext [strip $x2 0.15 r] 0.84 $row(T3)
    set pad2 [expr {[strip $x2 0.15 r] + 0.45}]
    gate $x2 0.84 0.84 0.15 $pad2 $row(T2)
    # x1, xnanda_na and xnanda_pa: mirror of x4, gate a
    bar [strip $x1 0.15 r]
    p_rail [strip $x1 0.15 l] 0.84
    set pad1 [expr {[strip $x1 0.15 r] + 0.45}]
    gate $x1 0.84 0.84 0.15 $pad1 $row(T1)
    # sb and sa in the n band
    hwire m1 [strip $x4 0.15 r] [strip $x3 0.15 l] [expr {$row(nb) + 0.42}] 0.23
    hwire m1 [strip $x2 0.15 r] [strip $x1 0.15 l] [expr {$row(nb) + 0.42}] 0.23
    # b, nb, na, a
    tap $pad4 $row(T1)
    seg T1 $d1_pad $pad4
    tap [strip $x4 0.15 l] $row(T2)
    tap [strip $x3 0.15 l] $row(T2)
    tap $pad2 $row(T2)
    seg T2 [strip $x4 0.15 l] $pad2
    tap $pad3 $row(T3)
    tap [strip $x2 0.15 r] $row(T3)
    tap [strip $x1 0.15 r] $row(T3)
    seg T3 $pad3 [strip $x1 0.15 r]
    tap $pad1 $row(T1)

    # buffers of the DTC output path
    set xa2 [expr {$x1 + 1.7}]
    lassign [inv_m $xa2 0.42 0.84 $row(T0)] a1_pad a_bar
    tap $a_bar $row(T1)
    # a runs on to the mirror image of the clock stage's contact, as far as b does
    seg T1 $pad1 [expr {$x4 + $x1 - $d1_pad}]
    tap $a1_pad $row(T0)
    set xa1 [expr {$xa2 + 3.2}]
    lassign [inv_m $xa1 0.84 1.68 $row(T2)] out_pad a1_bar
    tap $a1_bar $row(T0)
    tap $out_pad $row(T2)
    set x [expr {$xa1 + 1.1}]

    # Dangling track ends give na, a and a1 the wiring that nb, b and b1 carry to the
    # capture flop, the clock stage and the longer match side; lengths from extraction.
    foreach {xs track length} [list [strip $x1 0.15 r] T5 -2.6  $a_bar T4 4.2  $a1_bar T5 4.1] {
        tap $xs $row($track)
        seg $track $xs [expr {$xs + $length}]
    }

    # trim bank, each group with its driver at its left
    set a1_end $a1_pad
    foreach {nf bit} {1 0 2 1 4 2 8 3 16 4 32 5} {
        set xd [expr {$x + 0.8}]
        lassign [inv $xd 0.42 0.84 $row(T2)] trim_pad t_bar
        tap $trim_pad $row(T2)
        tap $t_bar $row(band)
        lassign [bank [expr {$xd + 1.3}] $nf] px left right
        hwire m2 $t_bar $left $row(band) 0.26
        set a1_end $px
        dict set pins trim$bit [list $trim_pad $row(T2)]
        set x $right
    }
    # held-on group, tied to vss like the match bank's on fingers, clear of the last
    # group's poly
    lassign [bank [expr {$x + 1.0}] 16] px left right
    set a1_end $px
    set xv [expr {$right + 0.8}]
    hwire m2 $right $xv $row(band) 0.26
    tap $xv $row(band)
    vwire m1 $xv [lindex $row(vss) 1] $row(band) 0.26
    set x [expr {$xv + 0.2}]
    seg T0 $a1_pad $a1_end
    set x [expr {$x + 0.6}]

    # rails, taps and well
    set left [expr {$x0 - 0.2}]
    rect m1 $left [lindex $row(vss) 0] $x [lindex $row(vss) 1]
    rect m1 $left [lindex $row(vdd) 0] $x [lindex $row(vdd) 1]
    rect psd $left [lindex $row(vss) 0] $x [expr {[lindex $row(vss) 1] - 0.05}]
    rect nsd $left [expr {[lindex $row(vdd) 0] + 0.05}] $x [lindex $row(vdd) 1]
    rect nwell [expr {$left - 0.2}] [expr {$base + 2.2}] [expr {$x + 0.2}] [expr {[lindex $row(vdd) 1] + 0.2}]
    set ys [expr {[lindex $row(vss) 0] + 0.175}]
    set yd [expr {[lindex $row(vdd) 1] - 0.175}]
    hwire li $left $x $ys 0.17
    hwire li $left $x $yd 0.17
    for {set xt [expr {$left + 0.3}]} {$xt < $x - 0.3} {set xt [expr {$xt + 0.6}]} {
        foreach {y kind} [list $ys psc $yd nsc] {
            square $kind $xt $y 0.085
            square mcon $xt $y 0.085
        }
    }

    dict set pins div [list $div_pad $row(T2)]
    dict set pins out [list $out_pad $row(T2)]
    dict set pins row1_d1 [list $d1_bar $row(T3)]
    dict set pins row1_nb [list [strip $x4 0.15 l] $row(T2)]
    dict set pins row1_na [list [strip $x1 0.15 r] $row(T3)]
    return $x
}

# a transmission gate column: n below p, both strips joined by bars; returns
# {left_bar right_bar n_pad p_pad}
proc tg {x yn yp} {
    mos_pair $x 0.42 0.42
    set sl [strip $x 0.15 l]
    set sr [strip $x 0.15 r]
    bar $sl
    bar $sr
    lassign [tgate $x 0.42 $yn $yp] xn xp
    tap $xn $yn
    tap $xp $yp
    return [list $sl $sr $xn $xp]
}

# ---------------------------------------------------------------- row 2: capture flop
# The capture clock (ck, ckb) runs on two tracks each, low for the n gates of the
# transmission gates and high for their p gates, so no gate contact crosses another.
proc draw_row2 {x0 base} {
    global row pins
    row_setup $base
    set pitch 1.45
    set x [expr {$x0 + 0.9}]

    # dummy load on na, then the clock delay from d1
    lassign [inv $x 0.42 0.84 $row(T5)] na_pad nd_bar
    tap $na_pad $row(T5)
    set x [expr {$x + $pitch}]
    lassign [inv $x 0.42 0.84 $row(T5)] d1_pad d_bar
    tap $d1_pad $row(T5)
    set nb_land [expr {$x + 1.0}]
    foreach k {2 3} {
        tap $d_bar $row(T2)
        set x [expr {$x + $pitch}]
        lassign [inv $x 0.42 0.84 $row(T2)] pad next
        tap $pad $row(T2)
        seg T2 $d_bar $pad
        set d_bar $next
    }
    set ck_bar $d_bar
    tap $ck_bar $row(T1)
    tap $ck_bar $row(T4)
    set x [expr {$x + $pitch}]
    lassign [inv $x 0.42 0.84 $row(T1)] ck_pad ckb_bar
    tap $ck_pad $row(T1)
    tap $ckb_bar $row(T0)
    tap $ckb_bar $row(T3)

    # master: pass gate, hold gate, inverter, keeper
    set x [expr {$x + 1.75}]
    lassign [tg $x $row(T0) $row(T4)] mp_l mp_r mp_n mp_p
    tap $mp_l $row(T5)
    tap $mp_r $row(T2)
    set x [expr {$x + 1.75}]
    lassign [tg $x $row(T1) $row(T3)] mh_l mh_r mh_n mh_p
    tap $mh_l $row(T5)
    tap $mh_r $row(T2)
    set x [expr {$x + 1.75}]
    lassign [inv $x 0.42 0.84 $row(T2)] minv_pad mb_bar
    tap $minv_pad $row(T2)
    tap $mb_bar $row(T2)
    seg T2 $mp_r $minv_pad
    set x [expr {$x + 1.5}]
    lassign [inv $x 0.42 0.42 $row(T2) 0.5] mk_pad mk_bar
    tap $mk_pad $row(T2)
    tap $mk_bar $row(T5)
    seg T5 $mh_l $mk_bar

    # slave: pass gate, inverter, keeper, hold gate, then the sign output
    set x [expr {$x + 1.8}]
    lassign [tg $x $row(T1) $row(T3)] sp_l sp_r sp_n sp_p
    tap $sp_l $row(T2)
    tap $sp_r $row(T5)
    seg T2 $mb_bar $sp_l
    set x [expr {$x + 1.75}]
    lassign [inv $x 0.42 0.84 $row(T5)] sinv_pad sq_bar
    tap $sinv_pad $row(T5)
    tap $sq_bar $row(T2)
    set x [expr {$x + 1.5}]
    lassign [inv $x 0.42 0.42 $row(T2) 0.5] sk_pad sk_bar
    tap $sk_pad $row(T2)
    tap $sk_bar $row(T2)
    seg T2 $sq_bar $sk_pad
    set x [expr {$x + 1.8}]
    lassign [tg $x $row(T0) $row(T4)] sh_l sh_r sh_n sh_p
    tap $sh_l $row(T2)
    tap $sh_r $row(T5)
    seg T2 $sk_bar $sh_l
    set x [expr {$x + 1.75}]
    lassign [inv $x 0.84 1.68 $row(T5)] sign_pad sign_bar
    tap $sign_pad $row(T5)
    tap $sign_bar $row(T0)
    seg T5 $sp_r $sign_pad

    # clock tracks
    seg T1 $ck_bar $sp_n
    seg T4 $ck_bar $sh_p
    seg T0 $ckb_bar $sh_n
    seg T3 $ckb_bar $sp_p
    # nb from its landing to the master's pass gate
    tap $nb_land $row(T5)
    seg T5 $nb_land $mp_l
    set x [expr {$x + 1.0}]

    # rails, taps and well
    set left [expr {$x0 - 0.2}]
    rect m1 $left [lindex $row(vss) 0] $x [lindex $row(vss) 1]
    rect m1 $left [lindex $row(vdd) 0] $x [lindex $row(vdd) 1]
    rect psd $left [lindex $row(vss) 0] $x [expr {[lindex $row(vss) 1] - 0.05}]
    rect nsd $left [expr {[lindex $row(vdd) 0] + 0.05}] $x [lindex $row(vdd) 1]
    rect nwell [expr {$left - 0.2}] [expr {$base + 2.2}] [expr {$x + 0.2}] [expr {[lindex $row(vdd) 1] + 0.2}]
    set ys [expr {[lindex $row(vss) 0] + 0.175}]
    set yd [expr {[lindex $row(vdd) 1] - 0.175}]
    hwire li $left $x $ys 0.17
    hwire li $left $x $yd 0.17
    for {set xt [expr {$left + 0.3}]} {$xt < $x - 0.3} {set xt [expr {$xt + 0.6}]} {
        foreach {y kind} [list $ys psc $yd nsc] {
            square $kind $xt $y 0.085
            square mcon $xt $y 0.085
        }
    }

    dict set pins row2_na [list $na_pad $row(T5)]
    dict set pins row2_d1 [list $d1_pad $row(T5)]
    dict set pins row2_nb [list $nb_land $row(T5)]
    dict set pins sign [list $sign_bar $row(T0)]
    return $x
}

# ---------------------------------------------------------------- delay stage and output inverters
# Right of the array, in one tall row: the pull-up of the delay stage is a single
# 10 um finger. x reaches the delay stage and the first output inverter along the
# array's x track.
proc draw_output {x0} {
    global row pins y_x
    set row(nb)  -7.1
    set row(pt)   6.6
    set row(vss) {-8.0 -7.6}
    set row(vdd) {7.15 7.55}
    set xd $x0
    lassign [inv $xd 2.25 10 -4.1] in_pad x_bar
    tap $in_pad -4.1
    tap $x_bar $y_x
    set x1 [expr {$xd + 1.6}]
    lassign [inv $x1 0.42 0.84 $y_x] x_pad y1_bar
    tap $x_pad $y_x
    hwire m2 [colx -1] $x_pad $y_x 0.3
    set x2 [expr {$x1 + 1.6}]
    lassign [inv $x2 0.84 1.68 0.0] y1_pad y2_bar
    tap $y1_bar 0.0
    tap $y1_pad 0.0
    hwire m2 $y1_bar $y1_pad 0.0 0.26
    set x3 [expr {$x2 + 1.7}]
    lassign [inv $x3 2 4 -1.0] y2_pad out_bar
    tap $y2_bar -1.0
    tap $y2_pad -1.0
    hwire m2 $y2_bar $y2_pad -1.0 0.26
    tap $out_bar 4.0

    set left [expr {$x0 - 1.3}]
    set right [expr {$x3 + 1.0}]
    rect m1 $left [lindex $row(vss) 0] $right [lindex $row(vss) 1]
    rect m1 [expr {$x0 - 0.8}] [lindex $row(vdd) 0] $right [lindex $row(vdd) 1]
    rect psd $left [lindex $row(vss) 0] $right [expr {[lindex $row(vss) 1] - 0.05}]
    rect nsd [expr {$x0 - 0.8}] [expr {[lindex $row(vdd) 0] + 0.05}] $right [lindex $row(vdd) 1]
    rect nwell [expr {$x0 - 1.0}] -4.45 [expr {$right + 0.2}] [expr {[lindex $row(vdd) 1] + 0.2}]
    set ys [expr {[lindex $row(vss) 0] + 0.175}]
    set yd [expr {[lindex $row(vdd) 1] - 0.175}]
    hwire li $left $right $ys 0.17
    hwire li [expr {$x0 - 0.8}] $right $yd 0.17
    for {set xt [expr {$left + 0.3}]} {$xt < $right - 0.3} {set xt [expr {$xt + 0.6}]} {
        square psc $xt $ys 0.085
        square mcon $xt $ys 0.085
        if {$xt > $x0 - 0.5} {
            square nsc $xt $yd 0.085
            square mcon $xt $yd 0.085
        }
    }
    dict set pins in [list $in_pad -4.1]
    dict set pins out_stage [list $out_bar 4.0]
    return $right
}

# ---------------------------------------------------------------- block
proc stack123 {x y} { via1 $x $y ; via2 $x $y }
proc jump {x1 y1 yj x2 y2} {
    # m3 up from a via2 at (x1, y1), m4 across at yj, m3 down to a via2 at (x2, y2)
    via2 $x1 $y1
    vwire m3 $x1 $y1 $yj 0.3
    via3 $x1 $yj
    hwire m4 $x1 $x2 $yj 0.3
    via3 $x2 $yj
    vwire m3 $x2 $yj $y2 0.3
    via2 $x2 $y2
}
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

proc draw_block {} {
    global pins y_vss y_vdd y_x columns
    set pins [dict create]
    draw_array
    draw_drivers
    set row1_end [draw_row1 54.7 12.4]
    set row2_x0 105.68
    set row2_end [draw_row2 $row2_x0 20.3]
    set out_end  [draw_output 180.2]

    # rows 1 and 2: d1, nb, na
    lassign [dict get $pins row1_d1] xs ys ; lassign [dict get $pins row2_d1] xt yt ; jump $xs $ys 21.0 $xt $yt
    lassign [dict get $pins row1_nb] xs ys ; lassign [dict get $pins row2_nb] xt yt ; jump $xs $ys 21.8 $xt $yt
    lassign [dict get $pins row1_na] xs ys ; lassign [dict get $pins row2_na] xt yt ; jump $xs $ys 22.6 $xt $yt

    # out: from the last output inverter to the buffer of the sampling flop
    lassign [dict get $pins out_stage] xs ys
    lassign [dict get $pins out] xt yt
    stack123 $xs $ys
    vwire m3 $xs $ys 12.25 0.3
    hwire m3 [expr {$xt - 0.15}] [expr {$xs + 0.15}] 12.1 0.3
    vwire m3 $xt 11.95 $yt 0.3
    via2 $xt $yt

    # power: vss
    set xv 178.9
    rect m1 $row1_end 12.4 [expr {$xv + 0.15}] 12.8
    vwire m1 $xv -8.0 12.8 0.3
    hwire m2 177.8 [expr {$xv + 0.15}] $y_vss 0.3
    via1 $xv $y_vss
    vwire m1 -15.9 $y_vss 13.2 0.3
    hwire m2 -16.05 -3.7 $y_vss 0.3
    via1 -15.9 $y_vss
    # power: vdd
    hwire m2 -15.7 [colx 8] $y_vdd 0.3
    hwire m2 [colx 71] 179.75 $y_vdd 0.3
    vwire m2 179.6 $y_vdd 7.35 0.3
    via1 179.6 7.35
    rect m1 $row1_end 19.45 186.15 19.85
    foreach y {7.35 19.65} { stack123 186.0 $y }
    vwire m3 186.0 7.35 19.65 0.3
    foreach y [list $y_vdd 17.15] { stack123 -15.2 $y }
    vwire m3 -15.2 $y_vdd 17.15 0.3
    # row 2 rails to row 1
    set xr [expr {$row2_x0 - 1.8}]
    rect m1 $xr 20.3 $row2_x0 20.7
    rect m1 $xr 27.35 $row2_x0 27.75
    foreach {x y1 y2} [list [expr {$xr + 0.25}] 12.6 20.5  [expr {$xr + 0.9}] 19.65 27.55] {
        stack123 $x $y1
        stack123 $x $y2
        vwire m3 $x $y1 $y2 0.3
    }

    # pins, in the order of the schematic's ports
    set top 28.6
    pin vdd m3 -15.2 12.0 1
    pin vss m1 -15.9 5.0 2
    lassign [dict get $pins in] x y
    vwire m2 $x -8.5 $y 0.26
    pin in m2 $x -8.4 3
    set index 4
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lassign [dict get $pins code$bit] x y
        pin code$bit m2 $x [expr {$y - 0.1}] $index
        incr index
    }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lassign [dict get $pins trim$bit] x y
        via2 $x $y
        vwire m3 $x $y $top 0.3
        pin trim$bit m3 $x [expr {$top - 0.1}] $index
        incr index
    }
    lassign [dict get $pins div] x y
    via2 $x $y
    vwire m3 $x $y $top 0.3
    pin div m3 $x [expr {$top - 0.1}] $index
    incr index
    lassign [dict get $pins out_stage] x y
    pin out m3 $x 10.0 $index
    incr index
    lassign [dict get $pins sign] x y
    via2 $x $y
    vwire m3 $x $y $top 0.3
    pin sign m3 $x [expr {$top - 0.1}] $index
}

# ---------------------------------------------------------------- write
draw_block
select top cell
writeall force
gds write $out/dtc.gds
quit -noprompt
