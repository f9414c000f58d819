# SIZES
# Cells and their column
set cell_pair nfet_01v8
set cell_cascode nfet_01v8_lvt
set cell_w 0.42
set cell_l 0.15
set cell_rows 16
set row_pitch 1.6
set track_pitch 0.8 ;# CS, GA/GB, VSS, BLA/BLB, VSS from the axis outwards

# Reference pair
set ref_w 6.0
set ref_l 8.33
set casc_w 4.0
set casc_l 0.5
set casc_fingers 2
set exchange_offset 3.2

# Tail sink and bleed replica
set tail_units 10
set replica_units 8
set tail_w 1.0
set tail_l 2.0
set tail_rows 3

# Bleeds, replica and diode loads
set bleed_fingers 20
set replica_fingers 32
set bleed_w 0.6
set bleed_l 4.0
set bleed_rows 6
set diode_w 3.2
set diode_l 3.0
set diode_fingers 2

# Latch
set input_w 4.0
set input_l 0.5
set cross_n {1.5 0.3} ;# w l, drawn as two fingers
set cross_p {1.5 0.5}
set reset_p {0.84 0.15}
set latch_tail {2.0 0.15}
set switch_n {2.0 0.15}
set switch_p {2.0 0.35}

# Buffers, SR latch, equaliser logic and the clock and output inverters: one column each,
# its pfet over its nfet on one gate. reach says where the gate's met3 runs besides the two
# pads: into the pfets' channel (p), the nfets' (n), up from the core (core) or to the pin.
# column gate reach pfet w l contacts nfet w l contacts
set logic {
    -6 OUTA p     pfet_01v8 0.42 0.15 {VDD OA1}  nfet_01v8 0.42 0.15 {VSS OA1}
    -5 OA1  pn    pfet_01v8 0.84 0.15 {VDD RN}   nfet_01v8 0.42 0.15 {VSS RN}
    -4 RN   pn    pfet_01v8 0.84 0.15 {VDD QB}   nfet_01v8 0.84 0.15 {R1 QB}
    -3 Q    pn    pfet_01v8 0.84 0.15 {QB VDD}   nfet_01v8 0.84 0.15 {R1 VSS}
    -2 LCLK pin   pfet_01v8 2.0 0.15  {VDD CLKB} nfet_01v8 1.0 0.15  {VSS CLKB}
    -1 RN   -     pfet_01v8 0.42 0.15 {VDD EQ}   nfet_01v8 0.42 0.15 {EQ E1}
     0 EQ   core  pfet_01v8 0.84 0.15 {VDD EQB}  nfet_01v8 0.42 0.15 {VSS EQB}
     1 SN   -     pfet_01v8 0.42 0.15 {EQ VDD}   nfet_01v8 0.42 0.15 {E1 VSS}
     2 QB   pn    pfet_01v8 1.68 0.15 {VDD DOUT} nfet_01v8 0.84 0.15 {VSS DOUT}
     3 QB   -     pfet_01v8 0.84 0.15 {VDD Q}    nfet_01v8 0.84 0.15 {VSS S1}
     4 SN   pn    pfet_01v8 0.84 0.15 {Q VDD}    nfet_01v8 0.84 0.15 {Q S1}
     5 OB1  pn    pfet_01v8 0.84 0.15 {SN VDD}   nfet_01v8 0.42 0.15 {SN VSS}
     6 OUTB p     pfet_01v8 0.42 0.15 {OB1 VDD}  nfet_01v8 0.42 0.15 {OB1 VSS}
}

# BIT LINES
# Every group taps BLA and BLB on these two lanes. The routes are the met3 paths between
# the pins above the column and the latch's lowest input line, as x y pairs, where "top"
# and "inputs" stand for those two ends.
set bla_x -2.4
set blb_x 2.4
set route(BLA) {-2.4 top -2.4 inputs}
set route(BLB) {2.4 top 2.4 inputs}

# DRAWING HELPERS
set level_pitch 0.55

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via1 on a vertical met1 strip and a horizontal met2 line
proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.37 0.37
    centred m3 $x $y 0.4 0.4
    centred via2 $x $y 0.28 0.28
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# A met2 line; each end reaches past its last via by 0.13 for via1 or 0.185 for via2.
proc line {y x1 x2 {left 0.185} {right 0.185}} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1 $right $left] x1 x2 left right
    }
    rect m2 [expr {$x1 - $left}] [expr {$y - 0.16}] [expr {$x2 + $right}] [expr {$y + 0.16}]
}

proc vert {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# A met3 path through x y pairs
proc route {points} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect m3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $name c $layer
}

# Tap ring on its centre line: diffusion, contacts, li and met1 all round.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set horizontal [expr {$b == $d}]
        foreach {layer half inset} [list $diff 0.205 -0.205  li 0.165 -0.165  m1 0.145 -0.145] {
            if {$horizontal} {
                rect $layer [expr {$a + $inset}] [expr {$b - $half}] [expr {$c - $inset}] [expr {$d + $half}]
            } else {
                rect $layer [expr {$a - $half}] [expr {$b + $inset}] [expr {$c + $half}] [expr {$d - $inset}]
            }
        }
        foreach layer [list $cont mcon] {
            if {$horizontal} {
                rect $layer [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$d + 0.085}]
            } else {
                rect $layer [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$c + 0.085}] [expr {$d - 0.5}]
            }
        }
    }
}

# A tap strip from one side of a ring to the other, on its diffusion and li only, so that it
# crosses the channels' met1 and met2 freely.
proc tap_strip {kind x1 y x2} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diff cont
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect $cont [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
}

# DEVICES
# Each size is drawn once by the kit's generator and placed by the centre of its diffusion.
proc measure {layers} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

proc device {type w l nf topc botc} {
    global devices top_cell
    set name [string map {. p} "${type}_${w}x${l}_${nf}_${topc}${botc}"]
    if {[info exists devices($name)]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    set options [dict create w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $options]
    set gate [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $type]
    lassign [measure $gate] gx1 gy1 gx2 gy2
    lassign [measure pc] px1 py1 px2 py2
    set cy [expr {($gy1 + $gy2) / 2.0}]
    set devices($name) [dict create cx [expr {($gx1 + $gx2) / 2.0}] cy $cy \
        up [expr {$py2 - 0.085 - $cy}] down [expr {$py1 + 0.085 - $cy}]]
    load $top_cell
    return $name
}

proc pitch_of {l nf} {
    return [expr {($nf > 1 && $l < 0.185 ? 0.185 : $l) + 0.29}]
}

proc contacts_of {x l nf} {
    set pitch [pitch_of $l $nf]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# Points that a channel later joins: channel -> {nets x y}
array set points {}

# A transistor or a strip of fingers. Its gate pads face gate_side (up or down) and its
# diffusion contacts reach the strip channel on the other side. gates holds one net per
# finger or one for all, nets one per contact. A net of "^" stacks up to met3 on the spot,
# "-" leaves it to the caller, and a contact may name several nets of one wire.
# Returns the gate pads' y and half width and the diffusion's edge on the strip side.
proc unit {x y type w l nf gate_side gates nets {gate_channel ""} {strip_channel ""}} {
    global devices points
    set topc [expr {$gate_side eq "up"}]
    set name [device $type $w $l $nf $topc [expr {!$topc}]]
    set info $devices($name)
    getcell $name child [um [dict get $info cx]]um [um [dict get $info cy]]um parent [um $x]um [um $y]um
    set pitch [pitch_of $l $nf]
    set pad_y [expr {$y + [dict get $info $gate_side]}]
    set pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set edge [expr {$y + ($topc ? -1 : 1) * $w / 2.0}]
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }
    set first 0
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        if {$j + 1 < $nf && [lindex $gates [expr {$j + 1}]] eq $net} continue
        set x1 [expr {$x + ($first - ($nf - 1) / 2.0) * $pitch}]
        set x2 [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        rect m1 [expr {$x1 - $pad_half}] [expr {$pad_y - 0.115}] [expr {$x2 + $pad_half}] [expr {$pad_y + 0.115}]
        set middle [expr {($x1 + $x2) / 2.0}]
        if {$net eq "^"} {
            # Set the via off the pad's outer side, clear of the diffusion contacts.
            stack $middle [expr {$pad_y + ($topc ? 0.045 : -0.045)}]
        } elseif {$net ne "-"} {
            lappend points($gate_channel) [list $net $middle $pad_y]
        }
        set first [expr {$j + 1}]
    }
    foreach net $nets cx [contacts_of $x $l $nf] {
        if {$net eq "^"} {
            stack $cx $y
        } elseif {$net ne "-"} {
            lappend points($strip_channel) [list $net $cx $edge]
        }
    }
    return [list $pad_y $pad_half $edge]
}

# A dummy: gate, drain and source on one supply, joined by a plate over the device.
proc dummy {x y type w l gate_side supply strip_channel} {
    lassign [unit $x $y $type $w $l 1 $gate_side - [list $supply $supply] "" $strip_channel] pad_y pad_half edge
    set reach [expr {$l / 2.0 + 0.145 + 0.115}]
    rect m1 [expr {$x - $reach}] $edge [expr {$x + $reach}] [expr {$pad_y + ($pad_y > $edge ? 0.115 : -0.115)}]
}

# One row of a unit grid with a dummy at each end; every unit's gate is on one net
proc grid_row {row end pitch on_axis y type w l supply gate gate_channel strip_channel} {
    foreach slot [concat $row [list [list [expr {-$end}] dummy] [list $end dummy]]] {
        lassign $slot column net
        set x [slot_x $column $pitch $on_axis]
        if {$net eq "dummy"} {
            dummy $x $y $type $w $l up $supply $strip_channel
        } else {
            unit $x $y $type $w $l 1 up $gate [inward $x $net $supply] $gate_channel $strip_channel
        }
    }
}

# A diode: the gate pad is tied to the contact at drain_x.
proc diode_tie {x y drain_x pad_y pad_half} {
    set inner [expr {$drain_x < $x ? $x - $pad_half + 0.05 : $x + $pad_half - 0.05}]
    set outer [expr {$drain_x < $x ? $drain_x - 0.115 : $drain_x + 0.115}]
    rect m1 $outer $y $inner [expr {$pad_y + ($pad_y > $y ? 0.115 : -0.115)}]
}

# Join a channel's points: met1 from each point to its nets' levels, via1 there, and one
# met2 line per net. levels: net y ...; taps: net x kind ..., where kind via2 meets a met3
# vertical and via1 a ring's met1.
proc channel {name levels {taps {}}} {
    global points
    array set level $levels
    array set span {}
    if {[info exists points($name)]} {
        foreach point $points($name) {
            lassign $point nets x y
            set far $y
            foreach net $nets {
                if {![info exists level($net)]} {
                    error "channel $name has no level for $net"
                }
                if {abs($level($net) - $y) > abs($far - $y)} {
                    set far $level($net)
                }
                lappend span($net) $x
            }
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $far
            foreach net $nets {
                via1 $x $level($net)
            }
        }
    }
    foreach {net x kind} $taps {
        lappend span($net) $x
        if {$kind in {via1 via2}} {
            set wide($net,$x) 1
        }
        if {$kind eq "via2"} {
            via2 $x $level($net)
        } elseif {$kind eq "via1"} {
            centred m1 $x $level($net) 0.29 0.32
            centred via1 $x $level($net) 0.26 0.26
        }
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        line $level($net) $x1 $x2 [expr {[info exists wide($net,$x1)] ? 0.185 : 0.13}] \
            [expr {[info exists wide($net,$x2)] ? 0.185 : 0.13}]
    }
}

# COLUMN
# Rows of A and B halves mirrored about x = 0, a dummy row at each end. The tracks run on
# met3 over the devices and drop to them through stacked vias.
proc column {top} {
    global cell_pair cell_cascode cell_w cell_l cell_rows row_pitch track_pitch shield_x column_ends
    set p $track_pitch
    set ma_x $p
    set mca_x [expr {3 * $p - $cell_l / 2.0 - 0.145}]
    set side [expr {$cell_l / 2.0 + 0.145}]
    set ring_top [expr {$top - 1.0}]
    set last [expr {$cell_rows + 1}]
    set y_last [expr {$ring_top - 1.3}]
    set wl_end [expr {4 * $p + 0.5}]
    set ring_x [expr {$wl_end + 0.4}]
    set pin_x [expr {-$ring_x - 0.9}]
    for {set r 0} {$r <= $last} {incr r} {
        set y [expr {$y_last - ($last - $r) * $row_pitch}]
        set cell [expr {$r - 1}]
        set live [expr {$r > 0 && $r < $last}]
        foreach s {-1 1} {
            set nets [expr {$live ? ($s < 0 ? {^ -} : {- ^}) : {- -}}]
            lassign [unit [expr {$s * $mca_x}] $y $cell_cascode $cell_w $cell_l 1 up - $nets] wl_y
            lassign [unit [expr {$s * $ma_x}] $y $cell_pair $cell_w $cell_l 1 down - {- -}] g_y
            set bridge [list [expr {$s * ($ma_x + $side)}] [expr {$s * ($mca_x - $side)}]]
            rect m1 [expr {[tcl::mathfunc::min {*}$bridge] - 0.115}] [expr {$y - $cell_w / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$bridge] + 0.115}] [expr {$y + $cell_w / 2.0}]
            if {$live} {
                stack [expr {$s * $ma_x}] [expr {$g_y - 0.045}]
            }
        }
        if {$live} {
            rect m1 [expr {$side - $ma_x - 0.115}] [expr {$y - $cell_w / 2.0}] [expr {$ma_x - $side + 0.115}] [expr {$y + $cell_w / 2.0}]
            stack 0 $y
            rect m1 [expr {-$wl_end}] [expr {$wl_y - 0.115}] $wl_end [expr {$wl_y + 0.115}]
            via1 [expr {0.13 - $wl_end}] $wl_y
            line $wl_y [expr {0.13 - $wl_end}] $pin_x
            pin WL$cell m2 $pin_x $wl_y
        } else {
            set reach [expr {3 * $p + 0.115}]
            rect m1 [expr {-$reach}] [expr {$g_y - 0.115}] $reach [expr {$wl_y + 0.115}]
            foreach x [list [expr {-2 * $p}] [expr {2 * $p}]] {
                stack $x $y
            }
        }
        if {$r == 1} {set y_first $y; set g_first [expr {$g_y - 0.045}]}
        if {$r == $cell_rows} {set y_top_cell $y}
    }
    set ring_bottom [expr {$y_first - $row_pitch - 1.3}]
    ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    foreach y [list $ring_bottom $ring_top] {
        foreach x $shield_x {
            stack $x $y
        }
    }
    pin VSS m1 [expr {-$ring_x}] [expr {($ring_top + $ring_bottom) / 2.0}]
    foreach x [list [expr {-$p}] $p] name {GA GB} {
        vert $x [expr {$top - 0.3}] $g_first
        pin $name m3 $x [expr {$top - 0.3}]
    }
    set column_ends [list [expr {$top - 0.3}] $y_top_cell $ring_top $ring_bottom]
    return [expr {$ring_bottom - 0.5}]
}

# REFERENCE PAIR
# Cross-quad of A1 B1 over B2 A2, sources on the axis, cascodes between the rows. The
# drains cross in the channel on two levels each: NA is the left of a and all of b, NB
# the right of a and all of c.
proc refpair {top} {
    global ref_w ref_l casc_w casc_l casc_fingers exchange_offset level_pitch shield_x bla_x blb_x
    set lp $level_pitch
    set half [expr {$ref_l / 2.0 + 0.145 + $ref_l / 2.0 + 0.29}]
    set gr_x [expr {$half + 1.3}]
    set ring_x [expr {$gr_x + 0.8}]
    set pin_x [expr {-$ring_x - 0.9}]
    set t1 [expr {$top - 1.0}]
    set y_top [expr {$t1 - $lp - $ref_w / 2.0 - 0.275}]
    unit 0 $y_top nfet_01v8 $ref_w $ref_l 2 up {GRA GRB} {NA ^ NB} reft refc
    set a [expr {$y_top - $ref_w / 2.0 - 0.5}]
    set b [expr {$a - $lp}]
    set c [expr {$b - $lp}]
    set d [expr {$c - $lp}]
    set cw [expr {$casc_w / $casc_fingers}]
    set y_casc [expr {$d - 0.5 - $cw / 2.0}]
    foreach x [list $bla_x $blb_x] side {A B} far {NAb NBc} {
        set nets {}
        for {set k 0} {$k <= $casc_fingers} {incr k} {
            lappend nets [expr {$k % 2 ? "BL$side" : [list N$side $far]}]
        }
        lassign [unit $x $y_casc nfet_01v8_lvt $cw $casc_l $casc_fingers down WLR $nets refw refc] w_pad
    }
    # The exchanged cascodes sit outside the straight ones, each with its drain on the lane's
    # bit line and its sources on the other side's full-width level (c for NB, b for NA).
    foreach x [list [expr {$bla_x - $exchange_offset}] [expr {$blb_x + $exchange_offset}]] side {A B} source {NBc NAb} {
        set nets {}
        for {set k 0} {$k <= $casc_fingers} {incr k} {
            lappend nets [expr {$k % 2 ? "BL$side" : $source}]
        }
        unit $x $y_casc nfet_01v8_lvt $cw $casc_l $casc_fingers down WLX $nets refw refc
    }
    set w1 [expr {$w_pad - $lp}]
    set w2 [expr {$w1 - $lp}]
    set y_bottom [expr {$w2 - 0.5 - $ref_w / 2.0}]
    lassign [unit 0 $y_bottom nfet_01v8 $ref_w $ref_l 2 down {GRB GRA} {NBc ^ NAb} refu refc] u_pad
    set u1 [expr {$u_pad - $lp}]
    set u2 [expr {$u1 - $lp}]
    channel reft [list GRA $t1 GRB $t1] [list GRA [expr {-$gr_x}] via2 GRB $gr_x via2]
    channel refc [list NA $a NB $a NAb $b NBc $c BLA $d BLB $d] [list BLA $bla_x via2 BLB $blb_x via2]
    channel refw [list WLR $w1 WLX $w2] [list WLR $pin_x end WLX $pin_x end]
    channel refu [list GRB $u1 GRA $u2] [list GRA [expr {-$gr_x}] via2 GRB $gr_x via2]
    vert [expr {-$gr_x}] $t1 $u2
    vert $gr_x $t1 $u1
    pin GRA m3 [expr {-$gr_x}] $t1
    pin GRB m3 $gr_x $t1
    pin WLR m2 $pin_x $w1
    pin WLX m2 $pin_x $w2
    set ring_top [expr {$top - 0.3}]
    set ring_bottom [expr {$u2 - 0.8}]
    ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    foreach y [list $ring_bottom $ring_top] {
        foreach x $shield_x {
            stack $x $y
        }
    }
    return [expr {$ring_bottom - 0.5}]
}

# COMMON-CENTROID GRID
proc middle_first {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order $i
    }
    return [lsort -command [list apply {{count a b} {
        set da [expr {abs($a - ($count - 1) / 2.0)}]
        set db [expr {abs($b - ($count - 1) / 2.0)}]
        if {$da != $db} {
            return [expr {$da < $db ? -1 : 1}]
        }
        return [expr {$a - $b}]
    }} $count] $order]
}

# Slots mirror about the axis. groups holds left right count ...: a group whose sides are
# equal fills a slot pair with two units, otherwise with one unit of each side, swapped
# from slot to slot so that both sides keep their centroid on the axis. Slot pairs are
# handed out in rows mirrored about the middle row, or on the middle row itself, so each
# group's centroid stays in the middle too, and earlier groups take the inner columns. An
# odd unit of an equal-sided group sits on the axis. Returns the slot pairs per row,
# whether the axis is used, and each row's {column net} list, column 0 being the axis.
proc centroid_grid {groups rows} {
    set pairs 0
    set axis {}
    foreach {left right count} $groups {
        if {$left eq $right} {
            incr pairs [expr {$count / 2}]
            if {$count % 2} {
                lappend axis $left
            }
        } else {
            incr pairs $count
        }
    }
    set columns [expr {($pairs + $rows - 1) / $rows}]
    set free {}
    for {set k 1} {$k <= $columns} {incr k} {
        if {$rows % 2} {
            lappend free [list [list [expr {$rows / 2}] $k]]
        }
        for {set r [expr {$rows / 2 - 1}]} {$r >= 0} {incr r -1} {
            lappend free [list [list $r $k] [list [expr {$rows - 1 - $r}] $k]]
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set grid($r) {}
    }
    foreach {left right count} $groups {
        set n [expr {$left eq $right ? $count / 2 : $count}]
        while {$n > 0} {
            set want [expr {$n >= 2 ? 2 : 1}]
            set i [lsearch -exact [lmap group $free {llength $group}] $want]
            if {$i < 0} {
                set i 0
            }
            set taken [lindex $free $i]
            set free [lreplace $free $i $i]
            if {[llength $taken] > $n} {
                lappend free [lrange $taken 1 end]
                set taken [lrange $taken 0 0]
            }
            foreach slot $taken {
                lassign $slot r k
                lassign [expr {($r + $k) % 2 ? [list $right $left] : [list $left $right]}] a b
                lappend grid($r) [list [expr {-$k}] $a] [list $k $b]
            }
            incr n [expr {-[llength $taken]}]
        }
    }
    foreach group $free {
        foreach slot $group {
            lassign $slot r k
            lappend grid($r) [list [expr {-$k}] dummy] [list $k dummy]
        }
    }
    if {[llength $axis] > $rows} {
        error "more odd units than rows"
    }
    if {[llength $axis]} {
        foreach r [middle_first $rows] j [lsearch -all [lrepeat $rows x] x] {
            lappend grid($r) [list 0 [expr {$j < [llength $axis] ? [lindex $axis $j] : "dummy"}]]
        }
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result $grid($r)
    }
    return [list $columns [expr {[llength $axis] > 0}] $result]
}

proc slot_x {column pitch on_axis} {
    if {$on_axis || $column == 0} {
        return [expr {$column * $pitch}]
    }
    return [expr {($column > 0 ? $column - 0.5 : $column + 0.5) * $pitch}]
}

# Contacts of a one-finger unit at x, drain towards the axis
proc inward {x drain supply} {
    return [expr {$x > 0 ? [list $drain $supply] : [list $supply $drain]}]
}

# TAIL SINK AND BLEED REPLICA
# One grid of equal units with the replica's in the inner columns and dummies at both ends
# of each row. CS comes down the axis into the first row's channel and reaches the others
# on the tracks beside it. BP leaves on the axis for the bleeds, two levels below CS, so
# the two met3 ends keep their spacing.
proc tail {top} {
    global tail_units replica_units tail_w tail_l tail_rows level_pitch shield_x track_pitch points tail_ends
    set lp $level_pitch
    lassign [centroid_grid [list BP BP $replica_units CS CS $tail_units] $tail_rows] columns on_axis rows
    set pitch [expr {$tail_l + 0.58 + 0.27}]
    set end [expr {$columns + 1}]
    set end_x [slot_x $end $pitch $on_axis]
    set ring_x [expr {$end_x + $tail_l / 2.0 + 0.29 + 0.7}]
    set nbias_x [expr {-([slot_x $columns $pitch $on_axis] + $end_x) / 2.0}]
    set g [expr {$top - 1.0}]
    set levels {}
    set r 0
    foreach row $rows {
        set y [expr {$g - $lp - $tail_w / 2.0 - 0.275}]
        grid_row $row $end $pitch $on_axis $y nfet_01v8 $tail_w $tail_l VSS NBIAS tg$r ts$r
        channel tg$r [list NBIAS $g] [list NBIAS $nbias_x via2]
        set cs [expr {$y - $tail_w / 2.0 - 0.5}]
        lappend levels [list $g $cs [expr {$cs - $lp}] [expr {$cs - 2 * $lp}]]
        set g [expr {$cs - 3 * $lp}]
        incr r
    }
    set cs_top [lindex $levels 0 1]
    set cs_bottom [lindex $levels end 1]
    set r 0
    foreach level $levels {
        lassign $level gate cs vss bp
        set taps [list VSS [expr {-$ring_x}] via1 VSS $ring_x via1]
        if {[llength $levels] > 1} {
            lappend taps CS [expr {-$track_pitch}] via2 CS $track_pitch via2
        }
        if {$r == 0} {
            lappend taps CS 0 via2
        }
        if {[lsearch -index 0 $points(ts$r) BP] >= 0} {
            lappend taps BP 0 via2
            if {![info exists bp_top]} {
                set bp_top $bp
            }
        }
        channel ts$r [list CS $cs VSS $vss BP $bp] $taps
        incr r
    }
    vert $nbias_x [lindex $levels 0 0] [lindex $levels end 0]
    pin NBIAS m3 $nbias_x [lindex $levels 0 0]
    if {[llength $levels] > 1} {
        foreach x [list [expr {-$track_pitch}] $track_pitch] {
            vert $x $cs_top $cs_bottom
        }
    }
    set ring_top [expr {$top - 0.3}]
    set ring_bottom [expr {$g + $lp - 0.8}]
    ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    foreach y [list $ring_bottom $ring_top] {
        foreach x $shield_x {
            stack $x $y
        }
    }
    set tail_ends [list $cs_top $bp_top]
    return [expr {$ring_bottom - 0.5}]
}

# BLEEDS, REPLICA AND DIODE LOADS
# One-finger units of the same size in one grid with the replica's in the inner columns,
# and the diode loads as a cross-quad below them. All share one n-well and its ring.
proc bleeds {top} {
    global bleed_fingers replica_fingers bleed_w bleed_l bleed_rows diode_w diode_l diode_fingers
    global level_pitch bla_x blb_x points bleed_ends
    set lp $level_pitch
    lassign [centroid_grid [list BP BP $replica_fingers BLA BLB $bleed_fingers] $bleed_rows] columns on_axis rows
    set pitch [expr {$bleed_l + 0.58 + 0.27}]
    set end [expr {$columns + 1}]
    set ring_x [expr {[slot_x $end $pitch $on_axis] + $bleed_l / 2.0 + 0.29 + 0.7}]
    set diode_unit [expr {$diode_w / $diode_fingers}]
    lassign [centroid_grid [list BLA BLB $diode_fingers] 2] diode_columns diode_axis diode_rows
    set diode_pitch [expr {$diode_l + 0.58 + 0.27}]
    set g [expr {$top - 1.2}]
    set r 0
    foreach row $rows {
        set y [expr {$g - $lp - $bleed_w / 2.0 - 0.32}]
        grid_row $row $end $pitch $on_axis $y pfet_01v8 $bleed_w $bleed_l VDD BP bg$r bs$r
        channel bg$r [list BP $g] [list BP 0 via2]
        set bleed_ends $g
        set vdd [expr {$y - $bleed_w / 2.0 - 0.5}]
        lassign [expr {$r % 2 ? [list BLB BLA] : [list BLA BLB]}] near far
        set taps [list VDD [expr {-$ring_x}] via1 VDD $ring_x via1 BLA $bla_x via2 BLB $blb_x via2]
        if {[lsearch -index 0 $points(bs$r) BP] >= 0} {
            lappend taps BP 0 via2
            set bleed_ends [expr {$vdd - 2 * $lp}]
        }
        channel bs$r [list VDD $vdd $near [expr {$vdd - $lp}] BP [expr {$vdd - 2 * $lp}] $far [expr {$vdd - 3 * $lp}]] $taps
        set g [expr {$vdd - 4 * $lp}]
        if {$r == [llength $rows] / 2 - 1} {
            # An n-tap across the well between the channels of the middle rows, on the ring's
            # diffusion and li, keeps every p-diffusion within 15 um of a tap (LU.3).
            tap_strip n [expr {-$ring_x}] [expr {$g + $lp / 2.0}] $ring_x
        }
        incr r
    }
    set end [expr {$diode_columns + 1}]
    set r 0
    foreach row $diode_rows {
        set y [expr {$g - $diode_unit / 2.0 - 0.32}]
        foreach slot [concat $row [list [list [expr {-$end}] dummy] [list $end dummy]]] {
            lassign $slot column net
            set x [slot_x $column $diode_pitch $diode_axis]
            if {$net eq "dummy"} {
                dummy $x $y pfet_01v8_lvt $diode_unit $diode_l up VDD ds$r
            } else {
                set nets [inward $x $net VDD]
                lassign [unit $x $y pfet_01v8_lvt $diode_unit $diode_l 1 up - $nets "" ds$r] pad_y pad_half
                set drain_x [lindex [contacts_of $x $diode_l 1] [lsearch $nets $net]]
                diode_tie $x $y $drain_x $pad_y $pad_half
            }
        }
        set vdd [expr {$y - $diode_unit / 2.0 - 0.5}]
        lassign [expr {$r % 2 ? [list BLB BLA] : [list BLA BLB]}] near far
        channel ds$r [list VDD $vdd $near [expr {$vdd - $lp}] $far [expr {$vdd - 2 * $lp}]] \
            [list VDD [expr {-$ring_x}] via1 VDD $ring_x via1 BLA $bla_x via2 BLB $blb_x via2]
        set g [expr {$vdd - 3 * $lp}]
        incr r
    }
    set ring_top [expr {$top - 0.5}]
    set ring_bottom [expr {$g + $lp - 0.8}]
    ring n [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    rect nwell [expr {-$ring_x - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_top + 0.6}]
    pin VDD m1 [expr {-$ring_x}] [expr {($ring_top + $ring_bottom) / 2.0}]
    global vdd_rings
    lappend vdd_rings [list $ring_x $ring_top $ring_bottom]
    return [expr {$ring_bottom - 2.0}]
}

# LATCH
# Core: the cross-coupled pfets, resets and the pfet bit-line switch in one n-well row;
# below it the cross-coupled nfets, then the input pair as a cross-quad (A B over B A)
# around the nfet switch and the tail. Logic: one column per gate under the core.
proc place_row {y side units gate_channel strip_channel} {
    foreach u $units {
        lassign $u x type w l gate nets
        if {$gate eq "dummy"} {
            dummy $x $y $type $w $l $side $nets $strip_channel
        } else {
            unit $x $y $type $w $l 1 $side $gate $nets $gate_channel $strip_channel
        }
    }
}

proc latch {top} {
    global input_w input_l cross_n cross_p reset_p latch_tail switch_n switch_p logic
    global level_pitch bla_x blb_x shield_x latch_ends
    set lp $level_pitch
    set s 1.4
    set ring_x 12.0
    set pa_x -6.4
    set clkb_x -5.25
    set eqb_x 5.25
    set out_x 0.8
    lassign $cross_p cpw cpl
    lassign $cross_n cnw cnl
    lassign $reset_p rw rl
    lassign $switch_p spw spl
    lassign $switch_n snw snl
    lassign $latch_tail tw tl
    set cpw [expr {$cpw / 2.0}]
    set cnw [expr {$cnw / 2.0}]
    set iw [expr {$input_w / 2.0}]

    # CORE PFETS
    set ring_top [expr {$top - 0.6}]
    set l4 [expr {$ring_top - 0.8}]
    set levels [list VDD [expr {$l4 - 3 * $lp}] PA [expr {$l4 - 2 * $lp}] INA [expr {$l4 - 2 * $lp}] \
        INB [expr {$l4 - 2 * $lp}] PB [expr {$l4 - 2 * $lp}] OUTA [expr {$l4 - $lp}] OUTB $l4]
    set tallest [expr {max($spw, $cpw, $rw)}]
    set y [expr {$l4 - 3 * $lp - 0.5 - $tallest / 2.0}]
    place_row $y down [list \
        [list [expr {-5 * $s}] pfet_01v8 $rw $rl CLKB {VDD PA}] \
        [list [expr {-4 * $s}] pfet_01v8 $rw $rl CLKB {VDD OUTA}] \
        [list [expr {-3 * $s}] pfet_01v8_lvt $cpw $cpl dummy VDD] \
        [list [expr {-2 * $s}] pfet_01v8_lvt $cpw $cpl OUTB {VDD OUTA}] \
        [list [expr {-$s}] pfet_01v8_lvt $cpw $cpl OUTA {VDD OUTB}] \
        [list 0 pfet_01v8_lvt $spw $spl EQB {INA INB}] \
        [list $s pfet_01v8_lvt $cpw $cpl OUTB {OUTA VDD}] \
        [list [expr {2 * $s}] pfet_01v8_lvt $cpw $cpl OUTA {OUTB VDD}] \
        [list [expr {3 * $s}] pfet_01v8_lvt $cpw $cpl dummy VDD] \
        [list [expr {4 * $s}] pfet_01v8 $rw $rl CLKB {OUTB VDD}] \
        [list [expr {5 * $s}] pfet_01v8 $rw $rl CLKB {PB VDD}]] gp1 cp1
    channel cp1 $levels [list VDD [expr {-$ring_x}] via1 VDD $ring_x via1 INA $bla_x via2 INB $blb_x via2 \
        PA $pa_x via2 PB [expr {-$pa_x}] via2 OUTA [expr {-$out_x}] via2 OUTB $out_x via2]
    set g1 [expr {$y - $tallest / 2.0 - 0.32 - $lp}]
    channel gp1 [list CLKB $g1 OUTB [expr {$g1 - $lp}] OUTA [expr {$g1 - 2 * $lp}] EQB [expr {$g1 - 3 * $lp}]] \
        [list CLKB $clkb_x via2 OUTB $out_x via2 OUTA [expr {-$out_x}] via2 EQB $eqb_x via2]
    set core_top [list [expr {$l4 - $lp}] $l4 $g1 [expr {$g1 - 3 * $lp}]]
    set ring_bottom [expr {$g1 - 3 * $lp - 0.8}]
    ring n [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    rect nwell [expr {-$ring_x - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_top + 0.6}]
    set vdd_sides [list $ring_top $ring_bottom]

    # CORE NFETS
    set ring_top [expr {$ring_bottom - 1.5}]
    set vss_sides [list $ring_top]
    set g2 [expr {$ring_top - 0.8}]
    set y [expr {$g2 - 2 * $lp - $cnw / 2.0 - 0.275}]
    place_row $y up [list \
        [list [expr {-3 * $s}] nfet_01v8 $cnw $cnl dummy VSS] \
        [list [expr {-2 * $s}] nfet_01v8 $cnw $cnl OUTB {PA OUTA}] \
        [list [expr {-$s}] nfet_01v8 $cnw $cnl OUTA {PB OUTB}] \
        [list $s nfet_01v8 $cnw $cnl OUTB {OUTA PA}] \
        [list [expr {2 * $s}] nfet_01v8 $cnw $cnl OUTA {OUTB PB}] \
        [list [expr {3 * $s}] nfet_01v8 $cnw $cnl dummy VSS]] gn1 cn1
    channel gn1 [list OUTB [expr {$g2 - $lp}] OUTA $g2] [list OUTB $out_x via2 OUTA [expr {-$out_x}] via2]
    set l1 [expr {$y - $cnw / 2.0 - 0.5}]
    channel cn1 [list VSS $l1 PA [expr {$l1 - $lp}] OUTA [expr {$l1 - 2 * $lp}] OUTB [expr {$l1 - 3 * $lp}] PB [expr {$l1 - 4 * $lp}]] \
        [list VSS [expr {-$ring_x}] via1 VSS $ring_x via1 PA $pa_x via2 PB [expr {-$pa_x}] via2 \
            OUTA [expr {-$out_x}] via2 OUTB $out_x via2]
    set outs_bottom [expr {$l1 - 3 * $lp}]
    set pads [expr {$l1 - 5 * $lp - 0.1}]
    set tallest [expr {max($iw, $snw)}]
    set y [expr {$pads - $tallest / 2.0 - 0.275}]
    place_row $y up [list \
        [list [expr {-3 * $s}] nfet_01v8_lvt $iw $input_l dummy VSS] \
        [list $bla_x nfet_01v8_lvt $iw $input_l ^ {PA TAIL}] \
        [list 0 nfet_01v8_lvt $snw $snl ^ {INA INB}] \
        [list $blb_x nfet_01v8_lvt $iw $input_l ^ {TAIL PB}] \
        [list [expr {3 * $s}] nfet_01v8_lvt $iw $input_l dummy VSS]] "" s2
    set eq_top [expr {$y + $snw / 2.0 + 0.275}]
    set s1 [expr {$y - $tallest / 2.0 - 0.5}]
    set s6 [expr {$s1 - 5 * $lp}]
    set y [expr {$s6 - 0.5 - $tallest / 2.0}]
    place_row $y down [list \
        [list [expr {-3 * $s}] nfet_01v8_lvt $iw $input_l dummy VSS] \
        [list $bla_x nfet_01v8_lvt $iw $input_l INB {PBl TAIL}] \
        [list 0 nfet_01v8 $tw $tl CLKB {TAIL VSS}] \
        [list $blb_x nfet_01v8_lvt $iw $input_l INA {TAIL PAr}] \
        [list [expr {3 * $s}] nfet_01v8_lvt $iw $input_l dummy VSS]] gn2 s2
    channel s2 [list INA $s1 INB $s1 PA [expr {$s1 - $lp}] PB [expr {$s1 - $lp}] TAIL [expr {$s1 - 2 * $lp}] \
        PAr [expr {$s1 - 3 * $lp}] PBl [expr {$s1 - 4 * $lp}] VSS $s6] \
        [list INA $bla_x via2 INB $blb_x via2 PA $pa_x via2 PB [expr {-$pa_x}] via2 \
            PAr $pa_x via2 PBl [expr {-$pa_x}] via2 VSS [expr {-$ring_x}] via1 VSS $ring_x via1]
    set g1 [expr {$y - $tallest / 2.0 - 0.275 - $lp}]
    # The tail's clock runs under a VSS shield and as far right of the axis as left of it.
    # Beside INA it gave BLA almost three times the clock coupling of BLB.
    channel gn2 [list INB $g1 INA [expr {$g1 - $lp}] VSS [expr {$g1 - 2 * $lp}] CLKB [expr {$g1 - 3 * $lp}]] \
        [list INB $blb_x via2 INA $bla_x via2 VSS [expr {-$ring_x}] via1 VSS $ring_x via1 \
            CLKB $clkb_x via2 CLKB [expr {-$clkb_x}] end]
    set bit_lines_end [expr {$g1 - $lp}]
    set ring_bottom [expr {$g1 - 3 * $lp - 0.8}]
    ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    lappend vss_sides $ring_bottom
    foreach y $vss_sides {
        foreach x $shield_x {
            stack $x $y
        }
    }
    vert $pa_x [expr {[lindex $core_top 0] - $lp}] [expr {$s1 - 3 * $lp}]
    vert [expr {-$pa_x}] [expr {[lindex $core_top 0] - $lp}] [expr {$s1 - 4 * $lp}]

    # LOGIC PFETS
    set ring_top [expr {$ring_bottom - 1.5}]
    set vdd_sides [concat $vdd_sides [list $ring_top]]
    set top_level [expr {$ring_top - 0.8}]
    set cpd [dict create OUTA $top_level OUTB $top_level]
    foreach net {OA1 QB SN} {dict set cpd $net [expr {$top_level - $lp}]}
    foreach net {RN CLKB EQ DOUT OB1} {dict set cpd $net [expr {$top_level - 2 * $lp}]}
    dict set cpd Q [expr {$top_level - 3 * $lp}]
    dict set cpd EQB [expr {$top_level - 4 * $lp}]
    dict set cpd VDD [expr {$top_level - 5 * $lp}]
    set pitch 1.5
    set dout_x [expr {2.5 * $pitch}]
    set tallest 0
    foreach {column gate reach pt pw pl pn nt nw nl nn} $logic {
        set tallest [expr {max($tallest, $pw)}]
    }
    set y [expr {$top_level - 5 * $lp - 0.5 - $tallest / 2.0}]
    set taps [list VDD [expr {-$ring_x}] via1 VDD $ring_x via1 OUTA [expr {-$out_x}] via2 OUTB $out_x via2 \
        CLKB $clkb_x via2 EQB $eqb_x via2 DOUT $dout_x via2]
    set low $y
    foreach {column gate reach pt pw pl pn nt nw nl nn} $logic {
        set x [expr {$column * $pitch}]
        lassign [unit $x $y $pt $pw $pl 1 down ^ $pn "" cpd] pad
        set p_pad($column) $pad
        set low [expr {min($low, $pad)}]
        if {$reach in {p pn core}} {
            lappend taps $gate $x via2
        }
    }
    channel cpd $cpd $taps
    set g1 [expr {$low - $lp}]
    channel gpd [list RN $g1 SN $g1 QB [expr {$g1 - $lp}]] \
        [list RN [expr {-4 * $pitch}] via2 RN [expr {-$pitch}] via2 SN $pitch via2 SN [expr {4 * $pitch}] via2 \
            QB [expr {2 * $pitch}] via2 QB [expr {3 * $pitch}] via2]
    set ring_bottom [expr {$g1 - $lp - 0.8}]
    ring n [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    rect nwell [expr {-$ring_x - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_top + 0.6}]
    lappend vdd_sides $ring_bottom
    foreach x [list [expr {-$out_x}] $out_x] level [lrange $core_top 0 1] {
        vert $x $level $top_level
    }

    # LOGIC NFETS
    set ring_top [expr {$ring_bottom - 1.5}]
    lappend vss_sides $ring_top
    set tallest 0
    foreach {column gate reach pt pw pl pn nt nw nl nn} $logic {
        set tallest [expr {max($tallest, $nw)}]
    }
    set y [expr {$ring_top - 1.0 - $tallest / 2.0 - 0.275}]
    set l1 [expr {$y - $tallest / 2.0 - 0.5}]
    set cnd [dict create VSS $l1]
    foreach net {OA1 R1 EQ DOUT S1 OB1} {dict set cnd $net [expr {$l1 - $lp}]}
    foreach net {RN CLKB E1 SN} {dict set cnd $net [expr {$l1 - 2 * $lp}]}
    dict set cnd QB [expr {$l1 - 3 * $lp}]
    dict set cnd Q [expr {$l1 - 4 * $lp}]
    dict set cnd EQB [expr {$l1 - 5 * $lp}]
    set ring_bottom [expr {$l1 - 5 * $lp - 0.8}]
    set pin_y [expr {$ring_bottom - 1.0}]
    set taps [list VSS [expr {-$ring_x}] via1 VSS $ring_x via1 CLKB $clkb_x via2 EQB $eqb_x via2 DOUT $dout_x via2]
    foreach {column gate reach pt pw pl pn nt nw nl nn} $logic {
        set x [expr {$column * $pitch}]
        lassign [unit $x $y $nt $nw $nl 1 up ^ $nn "" cnd] pad
        set upper [expr {$reach in {p pn} ? [dict get $cpd $gate] : $p_pad($column)}]
        set lower $pad
        if {$reach in {pn core}} {
            set lower [dict get $cnd $gate]
            lappend taps $gate $x via2
        }
        if {$reach eq "core"} {
            set upper $eq_top
        } elseif {$reach eq "pin"} {
            set lower $pin_y
            pin $gate m3 $x $pin_y
        }
        vert $x $upper $lower
    }
    channel cnd $cnd $taps
    ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
    lappend vss_sides $ring_bottom
    vert $dout_x [dict get $cpd DOUT] $pin_y
    pin DOUT m3 $dout_x $pin_y
    vert $clkb_x [lindex $core_top 2] [dict get $cnd CLKB]
    vert $eqb_x [lindex $core_top 3] [dict get $cnd EQB]
    set latch_ends [list $bit_lines_end $vdd_sides $vss_sides]
    return [expr {$pin_y - 0.5}]
}

# ASSEMBLY
set top_cell puf_core
set shield_x [list [expr {-4 * $track_pitch}] [expr {-2 * $track_pitch}] [expr {2 * $track_pitch}] [expr {4 * $track_pitch}]]
load $top_cell -silent
set y [column 0]
set y [refpair $y]
set y [tail $y]
set y [bleeds $y]
set y [latch $y]
lassign $column_ends pins_y top_cell_y column_ring_top
lassign $tail_ends cs_end bp_start
lassign $latch_ends bit_lines_end vdd_sides vss_sides

# TRUNKS
vert 0 $top_cell_y $cs_end
vert 0 $bp_start $bleed_ends
foreach name {BLA BLB} {
    set path [string map [list top $pins_y inputs $bit_lines_end] $route($name)]
    route $path
    pin $name m3 {*}[lrange $path 0 1]
}
foreach x $shield_x {
    vert $x $column_ring_top [lindex $vss_sides 1]
}

# SUPPLIES BETWEEN RINGS
# The shields stop at the latch core, so VSS reaches the logic's rings on its own tracks.
lassign [lindex $vdd_rings 0] bleed_x bleed_top bleed_bottom
foreach x {-11.25 11.25} {
    vert $x $bleed_bottom [lindex $vdd_sides end]
    foreach y [concat [list $bleed_bottom] $vdd_sides] {
        stack $x $y
    }
}
foreach x {-10.5 10.5} {
    vert $x [lindex $vss_sides 1] [lindex $vss_sides end]
    foreach y [lrange $vss_sides 1 end] {
        stack $x $y
    }
}

select top cell
file mkdir build/layout
gds write build/layout/puf_core.gds
quit -noprompt
