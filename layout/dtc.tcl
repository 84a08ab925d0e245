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

load dtc
snap internal

# ---------------------------------------------------------------- unit array
# One row of 80 columns at a 2.2 um pitch. Each column holds two MIM units, one above
# and one below an island band, that share an m3 island, a via stack to the switches
# beneath, and the switches of both units (nf=2 devices). Every column of a bit is
# drawn alike, so the wiring on each f node grows with the bit's weight.
#
# The bits are nested about the middle of the row: bit 3 sits on the centre, bits 4, 5
# and 6 are split in two halves mirrored about it, and the pedestal takes the ends.
# Every split bit therefore has its centroid on the centre and a linear gradient
# cancels within it. Bits 0 to 2 (7 of 127 units) sit beside the centre; a gradient of
# 1% over the 180 um row moves them by under 0.02 LSB. Each half pair is joined by a
# bridge under the band whose length, 2^k/2 + 1 columns, keeps the wiring per unit of
# bits 4 to 6 within 10% of each other.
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

    # bridges under the band, each between two vss shields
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
        set nets [list code$bit off$bit off$bit on$bit]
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
