# intcap: Cs and Ci in one common-centroid array of 0.1 pF MIM units, switches and the ota's
# chopper below it

units microns
snap internal
drc off
cellname create intcap
load intcap

source [file join [file dirname [info script]] common.tcl]

# vias from metal level a down to metal level b at one point
proc stack {x y a b} {
    for {set level $a} {$level > $b} {incr level -1} {
        via via[expr {$level - 1}] $x $y
    }
}

# one generated device per distinct size, placed by its origin
proc device {name gencell orient x y args} {
    global devcells
    set key [list $gencell {*}$args]
    if {![info exists devcells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$gencell scratch {*}$args
        set devcells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    box values 0 0 0 0
    getcell $devcells($key) $orient child 0 0 parent $x $y
    identify $name
    select clear
}

# capacitor array: 16 columns by 4 rows, the outer ring of units dummies
set pitch_x 10.0
set pitch_y 8.6
set channel 22.8
set row_y [list [expr {-$channel / 2 - $pitch_y}] [expr {-$channel / 2}] \
               [expr {$channel / 2}] [expr {$channel / 2 + $pitch_y}]]
proc col_x {c} { global pitch_x; expr {($c - 7.5) * $pitch_x} }

# unit cell: capm spans x -4.18..2.72 and y -3.45..3.45 about the origin, top plate on m4,
# the bottom plate rises to m4 at x 3.88..4.36
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 6.9 l 6.9
set unitcell [instance list celldef scratch]
select cell scratch
delete

# orbit k holds the columns 7-k and 8+k of both active rows: Cs on orbits 1 and 4, Ci on the
# rest; the positive half takes the right of the upper row and the left of the lower row,
# so all four capacitors share the centre of the array
set kind {I S I I S I I}
proc unit_nets {row c} {
    global kind
    set k [expr {$c >= 8 ? $c - 8 : 7 - $c}]
    set positive [expr {($row == 2) == ($c >= 8)}]
    set type [lindex $kind $k]$positive
    return [dict get {I1 {SUMN OUTP} I0 {SUMP OUTN} S1 {TP BP} S0 {TN BN}} $type]
}

# channel between the active rows: one band of tracks for each row, the two bands mirror
# images, bottom plates on m3 and top plates on m4; the positive nets run on the right of the
# upper band and on the left of the lower band, and cross over near the centre
set upper_y [dict create TP 6.3 SUMN 4.1 OUTP 2.5 BP 0.9 TN 6.3 SUMP 4.1 OUTN 2.5 BN 0.9]
set layer_of [dict create TP m4 SUMN m4 OUTP m3 BP m3 TN m4 SUMP m4 OUTN m3 BN m3]
set width_of [dict create m3 0.8 m4 1.2]
set level_of [dict create m1 1 m2 2 m3 3 m4 4]
set positive {TP SUMN OUTP BP}
set negative {TN SUMP OUTN BN}
set screen_of [dict create BP OUTP BN OUTN]
set cross_x 3.3
set cross_offset [dict create BP 0.8 OUTP 1.6 SUMN 2.4 TP 3.2 BN 0.8 OUTN 1.6 SUMP 2.4 TN 3.2]

# where a track segment has to reach: the key is the net and the band (upper or lower)
set reach [dict create]
proc need {net band x half} {
    global reach
    dict lappend reach "$net $band" [expr {$x - $half}] [expr {$x + $half}]
}
proc track_y {net band} {
    global upper_y
    set y [dict get $upper_y $net]
    expr {$band eq "upper" ? $y : -$y}
}

for {set r 0} {$r < 4} {incr r} {
    set y [lindex $row_y $r]
    for {set c 0} {$c < 16} {incr c} {
        set x [col_x $c]
        box values 0 0 0 0
        getcell $unitcell child 0 0 parent $x $y
        identify C_${r}_${c}
        select clear
        if {$r == 0 || $r == 3 || $c == 0 || $c == 15} {
            # plates shorted, so LVS drops the unit; dummy rows chain along m4
            set span [expr {($r == 0 || $r == 3) && $c < 15 ? 6.2 : 4.0}]
            rect m4 [expr {$x + 2.4}] [expr {$y - 2.0}] [expr {$x + $span}] [expr {$y + 2.0}]
            continue
        }
        lassign [unit_nets $r $c] top bottom
        set band [expr {$r == 2 ? "upper" : "lower"}]
        set away [expr {$r == 2 ? 1 : -1}]
        # top plate: m4 tab beyond the far edge of the unit, since via4 may not stand on the
        # capm contact, then m5 across the unit to its m4 track
        set sx [expr {$x - 0.73}]
        set sy [expr {$y + $away * 4.3}]
        set ty [track_y $top $band]
        vwire m4 $sx [expr {$y + $away * 3.2}] $sy 1.18
        via via4 $sx $sy
        vwire m5 $sx $sy $ty 1.6
        via via4 $sx $ty
        need $top $band $sx 0.59
        # a Cs top-plate track spans its whole unit, between the plate and the summing node
        if {$top in {TP TN}} {
            need $top $band [expr {$x - 4.4}] 0
            need $top $band [expr {$x + 4.4}] 0
        }
        # bottom plate: via2 on the m3 plate beside the capm, m2 to its m3 track
        set bx [expr {$x + 3.3}]
        set by [expr {$y - $away * 3.3}]
        set ty [track_y $bottom $band]
        via via2 $bx $by
        vwire m2 $bx $by $ty 0.28
        via via2 $bx $ty
        need $bottom $band $bx 0.25
        # a Cs drop passes under the summing-node track, so an output-plate patch goes between
        # them; it stops 1.34 um short of the capm above (capm.11)
        if {$bottom in {BP BN}} {
            set sy [track_y [dict get $screen_of $bottom] $band]
            rect m3 [expr {$bx - 0.8}] [expr {min($sy, $away * 6.6)}] \
                [expr {$bx + 0.8}] [expr {max($sy, $away * 6.6)}]
        }
    }
}

# column dummies join their dummy rows on m4
foreach c {0 15} {
    set x [col_x $c]
    foreach {ra rb} {0 1 2 3} {
        rect m4 [expr {$x - 2.0}] [expr {[lindex $row_y $ra] + 3.0}] [expr {$x}] [expr {[lindex $row_y $rb] - 3.0}]
    }
}

# grounded m4 strip beside each Cs unit, tied into the dummy row: its bottom plate rises to m4
# right next to the neighbouring Ci top plate, and would otherwise couple to the summing node
# past the top-plate switch
foreach {row dummy} {1 0 2 3} {
    set y [lindex $row_y $row]
    set yd [lindex $row_y $dummy]
    set inner [expr {$y + ($row == 1 ? 3.9 : -3.9)}]
    for {set c 1} {$c < 15} {incr c} {
        if {[lindex [unit_nets $row $c] 1] ni {BP BN}} continue
        set x [col_x $c]
        rect m4 [expr {$x + 4.76}] [expr {min($inner, $yd)}] [expr {$x + 5.06}] [expr {max($inner, $yd)}]
    }
}

# crossovers: a positive net drops to m2 at the end of its upper segment and comes up at the
# start of its lower segment; its negative twin does the same on m1, so the two never meet
foreach net [concat $positive $negative] {
    set layer [dict get $layer_of $net]
    set level [dict get $level_of $layer]
    set yu [track_y $net upper]
    set yl [track_y $net lower]
    set offset [dict get $cross_offset $net]
    if {$net in $positive} {
        set xu [expr {$cross_x + $offset}]
        set xl [expr {$cross_x - $offset}]
        set h [expr {$yl + 0.6}]
        stack $xu $yu $level 2
        vwire m2 $xu $yu $h 0.28
        hwire m2 $h $xl $xu 0.28
        vwire m2 $xl $h $yl 0.28
        stack $xl $yl $level 2
    } else {
        set xu [expr {$cross_x - $offset}]
        set xl [expr {$cross_x + $offset}]
        stack $xu $yu $level 1
        vwire m1 $xu $yu $yl 0.23
        hwire m1 $yl $xu $xl 0.23
        stack $xl $yl $level 1
    }
    need $net upper $xu 0.25
    need $net lower $xl 0.25
}

# each net drops on m2 to its row below the array, most through a gap between two columns; the
# summing nodes go down under a Ci plate, away from the Cs plate on the other side of the gap.
# the summing-node rows, which run out to the chopper, sit between the output and top-plate rows
set low_y [dict create OUTP -26.0 OUTN -27.6 SUMN -29.2 SUMP -29.2 TP -30.8 TN -30.8 BP -32.4 BN -32.4]
set drops {SUMN -8.9 TP -10.3 OUTP -19.7 BP -20.3 SUMP 8.9 TN 10.3 OUTN 19.7 BN 20.3}
set low_x [dict create]
foreach {net x} $drops {
    set layer [dict get $layer_of $net]
    set y [track_y $net lower]
    stack $x $y [dict get $level_of $layer] 2
    vwire m2 $x $y [dict get $low_y $net] 0.28
    via via2 $x [dict get $low_y $net]
    need $net lower $x 0.25
    dict lappend low_x $net $x
    # the Cs drop gets the same output-plate patch, and the top-plate drop starts up at the
    # summing-node track so that it stands between the Cs drop of the unit beside it and the
    # summing-node drop
    if {$net in {BP BN}} {
        set sy [track_y [dict get $screen_of $net] lower]
        rect m3 [expr {$x - 0.8}] -6.6 [expr {$x + 0.8}] $sy
    }
    if {$net in {TP TN}} {
        vwire m2 $x $y -3.9 0.28
    }
}

# track segments, each as long as its landings need
dict for {key xs} $reach {
    lassign $key net band
    set layer [dict get $layer_of $net]
    set xs [lsort -real $xs]
    hwire $layer [track_y $net $band] [lindex $xs 0] [lindex $xs end] [dict get $width_of $layer]
}

# grounded m4 over the bottom-plate tracks in the middle of the channel, tied to the dummy
# columns at both ends
hwire m4 0 -73.9 73.9 2.6
foreach side {-1 1} {
    foreach away {-1 1} {
        vwire m4 [expr {$side * 73.5}] 0 [expr {$away * 9.0}] 0.8
    }
}

# substrate ring round the array; the dummy rows tie to it
set ring_x 80.6
set ring_y 24.5
proc tap_bar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect li [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
foreach sign {1 -1} {
    set y [expr {$sign * $ring_y}]
    tap_bar [expr {-$ring_x - 0.3}] [expr {$y - 0.3}] [expr {$ring_x + 0.3}] [expr {$y + 0.3}]
    set x [expr {$sign * $ring_x}]
    tap_bar [expr {$x - 0.3}] [expr {-$ring_y - 0.3}] [expr {$x + 0.3}] [expr {$ring_y + 0.3}]
}
foreach r {0 3} {
    set sign [expr {$r == 0 ? -1 : 1}]
    set by [expr {[lindex $row_y $r] + $sign * 3.3}]
    for {set c 0} {$c < 16} {incr c} {
        set bx [expr {[col_x $c] + 3.3}]
        via via2 $bx $by
        vwire m2 $bx $by [expr {$sign * $ring_y}] 0.28
        via via1 $bx [expr {$sign * $ring_y}]
    }
}

# switches: ring tops at one height, stubs rise on m2 to the rows, gates and sources fall on
# m1 to the control tracks
set ring_top -34.0
set via_y -33.4
set track_y [dict create VSS -40.0 VDD -40.8 VCMI -41.6 VREF -42.4 INP -43.2 INN -43.2 \
    P1 -44.0 P1D -44.8 P1DB -45.6 P2 -46.4 DP -47.2 DPB -48.0 DN -48.8 DNB -49.6 RST -50.4 RSTB -51.2 \
    CH -52.0 CHB -52.8 OOP -54.8 OON -57.2 OIP -62.0 OIN -64.4]
set edge 89.5

# the ota's terminals run only between their drops, its outputs above its inputs with a grounded
# track between them and another below. a capacitance between an ota input and an ota output
# holds a charge that follows x, and every reversal of the chopper moves it onto a summing node
set local_tracks {OOP OON OIP OIN}
set shield_y {-59.6 -66.8}
set track_x [dict create]

proc stub {x net} {
    global low_y low_x via_y
    set y [dict get $low_y $net]
    via via1 $x $via_y
    vwire m2 $x $via_y $y 0.28
    via via2 $x $y
    dict lappend low_x $net $x
}

proc drop {x y0 net} {
    global track_y track_x
    set y [dict get $track_y $net]
    vwire m1 $x $y0 $y 0.23
    via via1 $x $y
    dict lappend track_x $net $x
}

# ring half-sizes, gate pad offset, ring m1 offset and lower end, source-drain strip offset
array set turned {
    n1 {1.215 0.875 -0.62 1.13 -0.765 0.22}
    n2 {1.715 0.875 -1.12 1.63 -0.765 0.22}
    p2 {1.74 0.975 -1.14 1.655 -0.865 0.32}
    p4 {2.74 0.975 -2.14 2.655 -0.865 0.32}
}

# a switch turned so that one terminal faces the rows and the other the tracks
proc switch_turned {name model size w l x side up down gate body} {
    global turned ring_top via_y
    lassign $turned($size) hx hy gx rx rbot sy
    set y [expr {$ring_top - $hy}]
    set orient [expr {$side > 0 ? "90" : "90h"}]
    device $name sky130_fd_pr__$model $orient $x $y w $w l $l nf 1 topc 0 botc 1 viagt 100
    set cx [expr {$x + $side * 0.15}]
    vwire m1 $cx [expr {$y + $sy - 0.1}] $via_y 0.3
    stub $cx $up
    vwire m1 $cx [expr {$y - $sy + 0.1}] [expr {$y - $hy - 0.5}] 0.3
    drop $cx [expr {$y - $hy - 0.5}] $down
    drop [expr {$x + $side * $gx}] [expr {$y + 0.1}] $gate
    drop [expr {$x + $side * $rx}] [expr {$y + $rbot + 0.2}] $body
}

# ring half-sizes, strip offset, gate pad offset, ring m1 offset and lower end
array set upright {
    n1 {0.875 1.215 0.22 0.62 0.79 -1.105}
    n2 {0.875 1.715 0.22 1.12 0.79 -1.605}
    p4 {0.975 2.74 0.32 2.14 0.89 -2.63}
}

# a switch with both terminals on rows below the array
proc switch_upright {name model size w l x side left right gate body} {
    global upright ring_top via_y
    lassign $upright($size) hx hy sx gy rx rbot
    set y [expr {$ring_top - $hy}]
    set orient [expr {$side > 0 ? "0" : "h"}]
    device $name sky130_fd_pr__$model $orient $x $y w $w l $l nf 1 topc 0 botc 1 viagr 100
    foreach net [list $left $right] dir {-1 1} {
        set sdx [expr {$x + $side * $dir * $sx}]
        set vx [expr {$x + $side * $dir * 0.7}]
        vwire m1 $sdx $y [expr {$via_y + 0.16}] 0.23
        hwire m1 $via_y $sdx $vx 0.32
        stub $vx $net
    }
    drop $x [expr {$y - $gy + 0.1}] $gate
    drop [expr {$x + $side * $rx}] [expr {$y + $rbot + 0.2}] $body
}

# reset of the output plates, at the centre
switch_upright MZON nfet_01v8_lvt n2 2 0.15 -2.0 1 OUTN OUTP RST VSS
switch_upright MZOP pfet_01v8_lvt p4 4 0.35 2.0 1 OUTN OUTP RSTB VDD

# each half below its own drops: summing-side switches nearest the centre, bottom-plate
# switches outward
foreach side {-1 1} {
    if {$side < 0} {
        lassign {P TP SUMN BP INP DP DPB DN MZSN} h t sum b in dref drefb dgnd sumreset
    } else {
        lassign {N TN SUMP BN INN DN DNB DP MZSP} h t sum b in dref drefb dgnd sumreset
    }
    switch_upright MT$h nfet_01v8 n1 1 0.15 [expr {$side * 6.0}] $side $t $sum P2 VSS
    switch_turned $sumreset nfet_01v8 n1 1 0.15 [expr {$side * 9.5}] $side $sum VCMI RST VSS
    switch_turned MC$h nfet_01v8 n1 1 0.15 [expr {$side * 13.0}] $side $t VCMI P1 VSS
    switch_turned MG$h nfet_01v8 n1 1 0.15 [expr {$side * 16.5}] $side $b VSS $dgnd VSS
    switch_turned MR${h}N nfet_01v8_lvt n2 2 0.15 [expr {$side * 20.15}] $side $b VREF $dref VSS
    switch_turned MR${h}P pfet_01v8_lvt p4 4 0.35 [expr {$side * 27.0}] $side $b VREF $drefb VDD
    switch_turned MI${h}N nfet_01v8_lvt n1 1 0.15 [expr {$side * 33.0}] $side $b $in P1D VSS
    switch_turned MI${h}P pfet_01v8_lvt p2 2 0.35 [expr {$side * 37.5}] $side $b $in P1DB VDD
}

# chopper: each side holds the switches of its own summing node and output, the input pair
# beside the bottom-plate switches and the output pair outward, so the two sides mirror each
# other with P and N exchanged. the outermost pmos stands beyond the ring's ground drop
foreach side {-1 1} {
    if {$side < 0} {
        lassign {SUMN OIN OIP MHIN MHXN OUTP OOP OON MHOP MHYN} sum in_straight in_cross \
            in_name in_cross_name out out_straight out_cross out_name out_cross_name
    } else {
        lassign {SUMP OIP OIN MHIP MHXP OUTN OON OOP MHON MHYP} sum in_straight in_cross \
            in_name in_cross_name out out_straight out_cross out_name out_cross_name
    }
    switch_turned ${in_name}N nfet_01v8_lvt n1 1 0.15 [expr {$side * 42.5}] $side $sum $in_straight CHB VSS
    switch_turned ${in_name}P pfet_01v8_lvt p2 2 0.35 [expr {$side * 47.0}] $side $sum $in_straight CH VDD
    switch_turned ${in_cross_name}N nfet_01v8_lvt n1 1 0.15 [expr {$side * 52.0}] $side $sum $in_cross CH VSS
    switch_turned ${in_cross_name}P pfet_01v8_lvt p2 2 0.35 [expr {$side * 56.5}] $side $sum $in_cross CHB VDD
    switch_turned ${out_name}N nfet_01v8_lvt n2 2 0.15 [expr {$side * 62.0}] $side $out $out_straight CHB VSS
    switch_turned ${out_name}P pfet_01v8_lvt p4 4 0.35 [expr {$side * 68.5}] $side $out $out_straight CH VDD
    switch_turned ${out_cross_name}N nfet_01v8_lvt n2 2 0.15 [expr {$side * 75.0}] $side $out $out_cross CH VSS
    switch_turned ${out_cross_name}P pfet_01v8_lvt p4 4 0.35 [expr {$side * 86.0}] $side $out $out_cross CHB VDD
}

# the top-plate rows run on beneath the summing-node rows as far as the bottom-plate rows reach,
# so that no bottom plate lies beside a summing node on its way out to the chopper
dict lappend low_x TP -38.3
dict lappend low_x TN 38.3

# rows below the array, each as long as its stubs need
dict for {net xs} $low_x {
    set xs [lsort -real $xs]
    hwire m3 [dict get $low_y $net] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.8
}

# beside the summing-node rows each side's output row widens over the row of the other output,
# so that the two summing nodes see the same neighbour, their own Ci's output plate
rect m3 -57.2 -28.0 -9.5 -25.6
rect m3 9.5 -28.0 57.2 -25.6

# control tracks across the whole cell
dict for {net y} $track_y {
    if {$net in $local_tracks} {
        set xs [lsort -real [dict get $track_x $net]]
        hwire m2 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
        continue
    }
    switch $net {
        INP { hwire m2 $y -$edge -0.5 0.4 }
        INN { hwire m2 $y 0.5 $edge 0.4 }
        default { hwire m2 $y -$edge $edge 0.4 }
    }
}

# array ring to the ground track at both ends
foreach side {1 -1} {
    drop [expr {$side * $ring_x}] [expr {-$ring_y}] VSS
}

# shields, joined to the ground track at both ends
foreach y $shield_y {
    hwire m2 $y -$edge $edge 0.4
    foreach side {-1 1} {
        set x [expr {$side * ($edge - 0.3)}]
        vwire m1 $x [dict get $track_y VSS] $y 0.23
        via via1 $x [dict get $track_y VSS]
        via via1 $x $y
    }
}

# port labels
proc port_label {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}
dict for {net y} $track_y {
    if {$net in $local_tracks} {
        set x [lindex [lsort -real [dict get $track_x $net]] 0]
    } elseif {$net eq "INN"} {
        set x [expr {$edge - 0.5}]
    } else {
        set x [expr {0.5 - $edge}]
    }
    port_label $net m2 $x $y
}
foreach net {SUMP SUMN OUTP OUTN} {
    set x [expr {$net in $positive ? 40.0 : -40.0}]
    port_label $net [dict get $layer_of $net] $x [track_y $net upper]
}

select top cell
drc on
drc check
drc catchup
drc count total
gds write intcap.gds
quit -noprompt
