# ota: folded-cascode ota with its switched-capacitor cmfb

# a script that stops half way must leave no stale layout behind
file delete ota.gds

units microns
snap internal
drc off
cellname create ota
load ota

# device sizes: model, w, l (um) and units, the schematic's mult
set size {
    MB       {pfet_01v8 4 1 5}
    MT       {pfet_01v8 4 1 8}
    MTP      {pfet_01v8 4 1 3}
    MTN      {pfet_01v8 4 1 3}
    MBN      {pfet_01v8 4 1 1}
    MBC      {pfet_01v8 4 1 1}
    MPCN     {pfet_01v8 4 0.5 1}
    MPCP     {pfet_01v8 4 0.5 1}
    MPCB     {pfet_01v8 1 4 1}
    M1       {pfet_01v8_lvt 4 0.5 2}
    M2       {pfet_01v8_lvt 4 0.5 2}
    MSA      {nfet_01v8 1 2 7}
    MSB      {nfet_01v8 1 2 7}
    MNB      {nfet_01v8 1 2 1}
    MNP      {nfet_01v8 1 2 1}
    MNCN     {nfet_01v8 2 0.5 1}
    MNCP     {nfet_01v8 2 0.5 1}
    MNBC     {nfet_01v8 0.7 0.5 1}
    MNCB     {nfet_01v8 0.42 8 1}
    switch_n {nfet_01v8_lvt 0.42 0.15 1}
    switch_p {pfet_01v8_lvt 0.42 0.35 1}
}

# mim capacitors: w, l (um)
set capsize {
    CCP {5.0 5.0}
    CCN {5.0 5.0}
    CRP {3.5 3.5}
    CRN {3.5 3.5}
}

# gate, left and right terminal of each device, and its size where that is shared
set pins {
    MB    {IB VDD IB}
    MT    {IB VDD TAIL}
    MTP   {IB VDD PCA}
    MTN   {IB VDD PCB}
    MBN   {IB VDD BN}
    MBC   {IB VDD VCN}
    MPCN  {VCP OUTN PCA}
    MPCB  {VCP VDD VCP}
    MPCP  {VCP PCB OUTP}
    M1    {INP TAIL FA}
    M2    {INN TAIL FB}
    MSA   {CMFB VSS FA}
    MSB   {CMFB VSS FB}
    MNB   {BN VSS BNX}
    MNCN  {VCN OUTN FA}
    MNBC  {VCN BN BNX}
    MNCB  {VCN VCN VSS}
    MNP   {BN VCP VSS}
    MNCP  {VCN FB OUTP}
    MSBNP {P2B CMFB RBN switch_p}
    MRBNP {P1B RBN BN switch_p}
    MRTNP {P1B VCMO RTN switch_p}
    MSTNP {P2B RTN OUTN switch_p}
    MSTPP {P2B OUTP RTP switch_p}
    MRTPP {P1B RTP VCMO switch_p}
    MRBPP {P1B BN RBP switch_p}
    MSBPP {P2B RBP CMFB switch_p}
    MSBNN {P2 CMFB RBN switch_n}
    MRBNN {P1 RBN BN switch_n}
    MRTNN {P1 VCMO RTN switch_n}
    MSTNN {P2 RTN OUTN switch_n}
    MSTPN {P2 OUTP RTP switch_n}
    MRTPN {P1 RTP VCMO switch_n}
    MRBPN {P1 BN RBP switch_n}
    MSBPN {P2 RBP CMFB switch_n}
}

# m3 columns: net, x and the bands that each joins; a band is the set of m2 tracks above
# (ROW.gate) or below (ROW.sd) a row: A mirror array, B pmos cascodes, P input pair,
# C nmos cascodes and bias, D sinks, E and F the cmfb switches
set column_table {
    VDD  -22.0 {A.gate A.sd B.sd E.sd}
    RBN  -11.2 {E.sd F.sd}
    PCA  -10.0 {A.sd B.sd}
    OUTN  -8.0 {B.sd C.sd E.sd F.sd}
    FA    -6.0 {P.sd C.sd D.sd}
    RTN   -4.8 {E.sd F.sd}
    IB    -3.6 {A.gate A.sd}
    BNX   -2.4 {C.sd D.sd}
    BN    -1.2 {A.sd C.gate C.sd D.gate E.sd F.sd}
    TAIL   0.0 {A.sd P.gate P.sd}
    CMFB   0.0 {D.gate E.sd F.sd}
    VCN    1.2 {A.sd C.gate C.sd}
    VCP    2.4 {B.gate B.sd C.sd}
    VCMO   3.6 {E.sd F.sd}
    RTP    4.8 {E.sd F.sd}
    FB     6.0 {P.sd C.sd D.sd}
    OUTP   8.0 {B.sd C.sd E.sd F.sd}
    PCB   10.0 {A.sd B.sd}
    RBP   11.2 {E.sd F.sd}
    VSS   22.0 {C.sd D.gate D.sd F.sd}
}
set columns [dict create]
foreach {net x bands} $column_table { dict set columns $net [list $x $bands] }

set pitch 0.7
set track_width 0.38
set ring_width 0.6
set ring_margin 0.6

source [file join [file dirname [info script]] common.tcl]

# bounding box of one layer inside a generated cell
proc layer_box {def layer} {
    load $def
    box values -100 -100 100 100
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    load ota
    return $bbox
}

# one generated transistor per size, measured once: diffusion box, contact columns, gate contact
proc generate {key} {
    global size devcell geom
    lassign [dict get $size $key] model w l
    set id [list $model $w $l]
    if {![info exists devcell($id)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 guard 0 topc 1 botc 0
        set def [instance list celldef scratch]
        select cell scratch
        delete
        set type [string index $model 0]
        lassign [layer_box $def ${type}diff] x0 y0 x1 y1
        lassign [layer_box $def ${type}dc] s0 - s1 -
        lassign [layer_box $def pc] g0 - g1 g3
        set devcell($id) $def
        set geom($id) [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
            left [expr {$s0 + 0.085}] right [expr {$s1 - 0.085}] \
            gate_x [expr {($g0 + $g1) / 2.0}] gate_top $g3]
    }
    return $id
}

proc diff_width {key} {
    global geom
    set g $geom([generate $key])
    expr {[dict get $g x1] - [dict get $g x0]}
}

proc units {name} {
    global size
    lindex [dict get $size $name] 3
}

# centres of diffusions set side by side with a fixed gap, the whole centred on x
proc pack {keys gap {x 0.0}} {
    set total [expr {-$gap}]
    foreach key $keys { set total [expr {$total + [diff_width $key] + $gap}] }
    set left [expr {$x - $total / 2.0}]
    set centres {}
    foreach key $keys {
        set w [diff_width $key]
        lappend centres [grid [expr {$left + $w / 2.0}]]
        set left [expr {$left + $w + $gap}]
    }
    return $centres
}

# unit order of a matched array: an odd unit of each group sits in the middle,
# the rest go out in mirrored pairs, interleaved by share, so each group's
# centroid is the array's centre or within a unit of it
proc array_order {groups} {
    set middle {}
    set pairs {}
    set total 0
    set i 0
    foreach {name count} $groups {
        if {$count % 2} {
            if {$i % 2} { set middle [linsert $middle 0 $name] } else { lappend middle $name }
            incr i
        }
        dict set pairs $name [expr {$count / 2}]
        incr total [expr {$count / 2}]
    }
    set placed [dict map {name count} $pairs { expr 0 }]
    set outward {}
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        set best_score -1e9
        dict for {name count} $pairs {
            if {[dict get $placed $name] >= $count} continue
            set score [expr {double($count) * ($k + 1) / $total - [dict get $placed $name]}]
            if {$score > $best_score + 1e-9} {
                set best $name
                set best_score $score
            }
        }
        lappend outward $best
        dict incr placed $best
    }
    return [concat [lreverse $outward] $middle $outward]
}

# each group's centroid from the array's centre, in units
proc centroids {order} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set text {}
    foreach name [lsort -unique $order] {
        set offsets [lmap i [lsearch -all $order $name] { expr {$i - $centre} }]
        lappend text "$name [format %+.2f [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]]"
    }
    return [join $text ", "]
}

# tracks: slot_y holds the height of each net's m2 track in a row's gate or drain band,
# points the places where something lands on it
set slot_y [dict create]
set points [dict create]

proc add_point {band net x} {
    global points
    set xs {}
    if {[dict exists $points $band $net]} { set xs [dict get $points $band $net] }
    dict set points $band $net [linsert $xs end $x]
}

# m1 line from a device contact down or up to its track
proc land {band net x from_y} {
    global slot_y
    set y [dict get $slot_y $band $net]
    vwire m1 $x $from_y $y 0.23
    via via1 $x $y
    add_point $band $net $x
}

# track onto a ring side
proc tie {band net x} {
    global slot_y
    via via1 $x [dict get $slot_y $band $net]
    add_point $band $net $x
}

proc column {net} {
    global columns slot_y
    lassign [dict get $columns $net] x bands
    set ys {}
    foreach band $bands {
        set y [dict get $slot_y $band $net]
        lappend ys $y
        via via2 $x $y
        add_point $band $net $x
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
}

proc draw_tracks {} {
    global slot_y points track_width
    dict for {band nets} $points {
        set spans {}
        dict for {net xs} $nets {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set y [dict get $slot_y $band $net]
            foreach {other y_other a b} $spans {
                if {$y_other == $y && $x1 < $b + 0.5 && $a < $x2 + 0.5} {
                    error "tracks $net and $other of $band overlap"
                }
            }
            lappend spans $net $y $x1 $x2
            hwire m2 $y $x1 $x2 $track_width
        }
    }
}

# a row of transistors, diffusion bottoms aligned, gate contacts up to the gate band
# and source and drain columns down to the drain band; cursor walks down the cell
set cursor 0.0
set block {}

proc row {name units gate_slots sd_slots} {
    global cursor geom devcell slot_y pitch block
    set reach 0
    foreach unit $units {
        set g $geom([generate [lindex $unit 1]])
        set reach [expr {max($reach, [dict get $g gate_top] - [dict get $g y0])}]
    }
    set y [expr {$cursor - $pitch / 2.0}]
    foreach slot $gate_slots {
        foreach net $slot { dict set slot_y $name.gate $net $y }
        set last $y
        set y [expr {$y - $pitch}]
    }
    set base [grid [expr {$last - 0.6 - $reach}]]
    set y [expr {$base - 0.6}]
    foreach slot $sd_slots {
        foreach net $slot { dict set slot_y $name.sd $net $y }
        set last $y
        set y [expr {$y - $pitch}]
    }
    set cursor [expr {$last - $pitch / 2.0}]

    foreach unit $units {
        lassign $unit inst key xc gate left right
        set id [generate $key]
        set g $geom($id)
        set ox [grid [expr {$xc - ([dict get $g x0] + [dict get $g x1]) / 2.0}]]
        set oy [grid [expr {$base - [dict get $g y0]}]]
        box values $ox $oy $ox $oy
        getcell $devcell($id) child 0 0 parent $ox $oy
        identify $inst
        select clear
        land $name.gate $gate [expr {$ox + [dict get $g gate_x]}] [expr {$oy + [dict get $g gate_top] - 0.1}]
        set mid [expr {$oy + ([dict get $g y0] + [dict get $g y1]) / 2.0}]
        land $name.sd $left [expr {$ox + [dict get $g left]}] $mid
        land $name.sd $right [expr {$ox + [dict get $g right]}] $mid
        dict set block x0 [expr {min([dict get $block x0], $ox + [dict get $g x0] - 0.4)}]
        dict set block x1 [expr {max([dict get $block x1], $ox + [dict get $g x1] + 0.4)}]
    }
}

# units of a device list, each with its own pins
proc device_units {names centres} {
    global pins
    set units {}
    foreach name $names x $centres {
        lassign [dict get $pins $name] gate left right key
        if {$key eq ""} { set key $name }
        lappend units [list $name $key $x $gate $left $right]
    }
    return $units
}

# a matched array: dummies at both ends, their pins on the source net
proc array_units {prefix order dummy_pins gap} {
    global pins
    set keys [concat [lindex $order 0] $order [lindex $order end]]
    set units {}
    set i 0
    foreach key $keys x [pack $keys $gap] {
        if {$i == 0 || $i == [llength $keys] - 1} {
            lassign $dummy_pins gate left right
            lappend units [list ${prefix}_dummy$i $key $x $gate $left $right]
        } else {
            lassign [dict get $pins $key] gate left right
            lappend units [list ${key}_$i $key $x $gate $left $right]
        }
        incr i
    }
    return $units
}

# tap bar and ring: p taps on the substrate, n taps in a well
proc tap_bar {kind x1 y1 x2 y2} {
    set diff [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect li [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set w $ring_width
    tap_bar $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap_bar $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_bar $kind $x1 $y1 [expr {$x1 + $w}] $y2
    tap_bar $kind [expr {$x2 - $w}] $y1 $x2 $y2
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    return [list [expr {$x1 + $w / 2.0}] [expr {$x2 - $w / 2.0}]]
}

proc block_start {} {
    global cursor block ring_width ring_margin
    set block [dict create top $cursor x0 1e9 x1 -1e9]
    set cursor [expr {$cursor - $ring_width - $ring_margin}]
}

# ring round the rows since block_start; returns the x of its sides
proc block_end {kind {x0 ""} {x1 ""}} {
    global cursor block ring_width ring_margin
    if {$x0 eq ""} { set x0 [expr {[dict get $block x0] - $ring_margin - $ring_width}] }
    if {$x1 eq ""} { set x1 [expr {[dict get $block x1] + $ring_margin + $ring_width}] }
    set bottom [expr {$cursor - $ring_margin - $ring_width}]
    set sides [ring $kind [grid $x0] [grid $bottom] [grid $x1] [grid [dict get $block top]]]
    dict set block bottom $bottom
    set cursor $bottom
    return $sides
}

# one generated mim capacitor per size: its m3 plate, capm and bottom-plate via3 strip
proc cap_generate {name} {
    global capsize capcell
    lassign [dict get $capsize $name] w l
    set id [list $w $l]
    if {![info exists capcell($id)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $w l $l
        set def [instance list celldef scratch]
        select cell scratch
        delete
        set capcell($id) [list $def [layer_box $def m3] [layer_box $def capm] [layer_box $def via3]]
    }
    return $capcell($id)
}

proc plate_width {name} {
    set plate [lindex [cap_generate $name] 1]
    expr {[lindex $plate 2] - [lindex $plate 0]}
}

# nearest x to want, in steps of 0.1 um, at least 1 um from every x in taken
proc free_x {want taken} {
    for {set step 0} {$step < 100} {incr step} {
        foreach x [list [expr {$want + $step * 0.1}] [expr {$want - $step * 0.1}]] {
            set clear 1
            foreach other $taken { if {abs($x - $other) < 1.0} { set clear 0 } }
            if {$clear} { return [grid $x] }
        }
    }
    error "no free place for a capacitor line near $want"
}

# capacitor with its plate centred on x and its top edge at y; the bottom plate rises
# on the kit's m4 strip, the top plate on an m4 line from the middle of the plate; each
# line jogs above the plate to a place clear of the m3 columns, since its via3 and via2
# stack lands on m3 at the track
set cap_lines {}
proc capacitor {name x y mirror band top_net bottom_net} {
    global slot_y columns cap_lines
    lassign [cap_generate $name] def plate capm strip
    set sign [expr {$mirror ? -1 : 1}]
    set ox [grid [expr {$x - $sign * ([lindex $plate 0] + [lindex $plate 2]) / 2.0}]]
    set oy [grid [expr {$y - [lindex $plate 3]}]]
    box values $ox $oy $ox $oy
    getcell $def [expr {$mirror ? "h" : "0"}] child 0 0 parent $ox $oy
    identify $name
    select clear
    set taken $cap_lines
    dict for {net column} $columns {
        lassign $column column_x bands
        if {$band in $bands} { lappend taken $column_x }
    }
    set top_x [grid [expr {$ox + $sign * ([lindex $capm 0] + [lindex $capm 2]) / 2.0}]]
    set bottom_x [grid [expr {$ox + $sign * ([lindex $strip 0] + [lindex $strip 2]) / 2.0}]]
    set centre_y [expr {$oy + ([lindex $capm 1] + [lindex $capm 3]) / 2.0}]
    foreach cx [list $top_x $bottom_x] net [list $top_net $bottom_net] jog {0.6 1.5} \
        from [list $centre_y [expr {$oy + [lindex $strip 3] - 0.3}]] {
        set jog_y [expr {$y + $jog}]
        set line_x [free_x $cx $taken]
        lappend taken $line_x
        lappend cap_lines $line_x
        set ty [dict get $slot_y $band $net]
        vwire m4 $cx $from $jog_y 0.5
        hwire m4 $jog_y [expr {$cx - 0.25}] [expr {$cx + 0.25}] 0.5
        hwire m4 $jog_y [expr {min($cx, $line_x) - 0.25}] [expr {max($cx, $line_x) + 0.25}] 0.5
        vwire m4 $line_x $jog_y $ty 0.5
        via via3 $line_x $ty
        via via2 $line_x $ty
        add_point $band $net $line_x
    }
    return [expr {$oy + [lindex $plate 1]}]
}

# pmos mirror array and cascodes, in one vdd well
block_start
set mirror_order [array_order [list MB [units MB] MT [units MT] MTP [units MTP] MTN [units MTN] \
    MBN [units MBN] MBC [units MBC]]]
puts "mirror array: $mirror_order; centroids [centroids $mirror_order]"
row A [array_units A $mirror_order {VDD VDD VDD} 0.62] {VDD IB} {VDD IB TAIL PCA PCB BN VCN}
set cascodes {MPCN MPCB MPCP}
row B [device_units $cascodes [pack $cascodes 2.0]] {VCP} {{PCA PCB} {OUTN OUTP} VDD VCP}
lassign [block_end n] left right
foreach x [list $left $right] { tie A.sd VDD $x; tie B.sd VDD $x }
set pmos_bottom [expr {$cursor - 0.4}]

# input pair in its own tail well, a substrate ring round it
set cursor [expr {$pmos_bottom - 1.6 - $ring_width - 1.4}]
block_start
set pair_order [array_order [list M1 [units M1] M2 [units M2]]]
puts "input pair: $pair_order; centroids [centroids $pair_order]"
row P [array_units P $pair_order {TAIL TAIL TAIL} 0.62] {TAIL INP INN} {TAIL FA FB}
lassign [block_end n] left right
foreach x [list $left $right] { tie P.sd TAIL $x }
set pair_ring $block
set outer_x0 [expr {[dict get $pair_ring x0] - $ring_margin - $ring_width - 1.4 - $ring_width}]
set outer_x1 [expr {[dict get $pair_ring x1] + $ring_margin + $ring_width + 1.4 + $ring_width}]
set outer_top [expr {[dict get $pair_ring top] + 1.4 + $ring_width}]
set outer_bottom [expr {[dict get $pair_ring bottom] - 1.4 - $ring_width}]
ring p [grid $outer_x0] [grid $outer_bottom] [grid $outer_x1] [grid $outer_top]
set cursor [expr {$outer_bottom - 1.0}]

# nmos cascodes, bias and the sink array
block_start
set bias {MNBC MNCB MNP}
set bias_x [pack $bias 1.0]
set half [expr {([lindex $bias_x end] + [diff_width MNP] / 2.0) + 2.0 + [diff_width MNCP] / 2.0}]
row C [device_units [concat MNCN $bias MNCP] [concat [expr {-$half}] $bias_x $half]] \
    {VCN BN} {{FA FB} {OUTN OUTP} BN BNX VCN VCP VSS}
set sink_order [array_order [list MNB [units MNB] MSA [units MSA] MSB [units MSB]]]
puts "sink array: $sink_order; centroids [centroids $sink_order]"
row D [array_units D $sink_order {VSS VSS VSS} 0.62] {VSS BN CMFB} {FA FB BNX VSS}
set nmos_top [dict get $block top]
lassign [block_end p] left right
foreach x [list $left $right] { tie C.sd VSS $x; tie D.sd VSS $x }

# the pair's substrate ring joins the nmos ring
foreach x [list [expr {$outer_x0 + 0.3}] [expr {$outer_x1 - 0.3}]] {
    vwire m1 $x [expr {$outer_bottom + 0.3}] [expr {$nmos_top - 0.3}] 0.4
}
set cursor [expr {$cursor - 2.0}]

# cmfb switches: pmos row in a vdd well, nmos row above the capacitors; sense capacitors
# in the middle, the switched ones outside, the left half mirrored
set cap_gap 3.0
set sense_x [expr {($cap_gap + [plate_width CCP]) / 2.0}]
set switched_x [expr {$sense_x + ([plate_width CCP] + [plate_width CRP]) / 2.0 + $cap_gap}]
set cmfb_half [expr {max(23.0, $switched_x + [plate_width CRP] / 2.0 + $ring_margin + $ring_width + 1.0)}]

set left_switches {MSBN MRBN MRTN MSTN}
set right_switches {MSTP MRTP MRBP MSBP}
block_start
set names {}
foreach name [concat $left_switches $right_switches] { lappend names ${name}P }
row E [device_units $names [pack [lrepeat 8 switch_p] 1.6]] {P1B P2B} \
    {VDD CMFB BN VCMO {OUTN OUTP} {RTN RTP} {RBN RBP}}
lassign [block_end n [expr {-$cmfb_half}] $cmfb_half] left right
foreach x [list $left $right] { tie E.sd VDD $x }
set cursor [expr {$cursor - 0.4 - 1.6}]

block_start
set names {}
foreach name [concat $left_switches $right_switches] { lappend names ${name}N }
row F [device_units $names [pack [lrepeat 8 switch_n] 1.6]] {P1 P2} \
    {VSS CMFB BN VCMO {OUTN OUTP} {RTN RTP} {RBN RBP}}
set cap_top [expr {$cursor - 2.4}]
set low $cap_top
foreach {name x mirror top bottom} [list \
    CRN [expr {-$switched_x}] 1 RTN RBN \
    CCN [expr {-$sense_x}] 1 OUTN CMFB \
    CCP $sense_x 0 OUTP CMFB \
    CRP $switched_x 0 RTP RBP] {
    set low [expr {min($low, [capacitor $name $x $cap_top $mirror F.sd $top $bottom])}]
}
set cursor [expr {$low - 0.6}]
lassign [block_end p [expr {-$cmfb_half}] $cmfb_half] left right
foreach x [list $left $right] { tie F.sd VSS $x }

# columns
foreach net [dict keys $columns] { column $net }

draw_tracks

# ports
proc port_label {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make
}
foreach {net band} {VDD A.sd VSS D.sd IB A.sd OUTP C.sd OUTN C.sd VCMO E.sd} {
    port_label $net m3 [lindex [dict get $columns $net] 0] [dict get $slot_y $band $net]
}
foreach {net band} {INP P.gate INN P.gate P1 F.gate P2 F.gate P1B E.gate P2B E.gate} {
    set xs [dict get $points $band $net]
    port_label $net m2 [tcl::mathfunc::min {*}$xs] [dict get $slot_y $band $net]
}

select top cell
drc on
drc check
drc catchup
drc count total
gds write ota.gds
quit -noprompt
