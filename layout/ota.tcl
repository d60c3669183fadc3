# Folded-cascode OTA core, P half (OUTP, FOLDP, SRCP) left of x = 0, N half right of it

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# M2 tracks are collected by net and height and drawn at the end
proc reach {net y x} {
    global wires
    lappend wires($net,[format %.3f $y]) $x
}

proc via1 {x y {net ""}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    if {$net ne ""} {reach $net $y $x}
}

proc via2 {x y {net ""}} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    if {$net ne ""} {reach $net $y $x}
}

# M3 column with a via2 onto the M2 track of its net at each listed height
proc column {net x ys {y1 ""} {y2 ""} {half 0.15}} {
    set lo [tcl::mathfunc::min {*}$ys {*}$y1]
    set hi [tcl::mathfunc::max {*}$ys {*}$y2]
    rect m3 [expr {$x - $half}] [expr {$lo - 0.25}] [expr {$x + $half}] [expr {$hi + 0.25}]
    foreach y $ys {via2 $x $y $net}
}

proc tie {diffusion contact x1 x2 y} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc pin {name index layer x y} {
    box values [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
        [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# One row of fingers in a single diffusion from the kit's generator, centred on x, y.
# contacts names the net of each diffusion contact from left to right, gates the net of
# each finger. Contacts on railnet run to the rail in metal1, contacts with a track get
# a via1 onto it. A finger gated by railnet is a dummy: its gate joins the rail contacts
# beside it that no active finger shares. Neighbouring gates of one net share a metal1
# bar 0.3 um tall; returns net -> {x1 x2} of the bars.
# With gate contacts on one side only, the generator shifts the device 0.095 um away
# from them, and the placement takes that back.
proc row {cell type w l side x y contacts gates rail railnet {tracks {}}} {
    set nf [llength $gates]
    set top [expr {$side eq "top"}]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf topc $top botc [expr {!$top}] \
            guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    load ota -silent
    set yc [expr {$y + ($top ? 0.095 : -0.095)}]
    box values ${x}um [format %.3fum $yc] ${x}um [format %.3fum $yc]
    getcell $cell child 0 0

    set p [expr {$l + 0.38}]
    set hw [expr {$w / 2.0}]
    set pad [expr {$l >= 0.3 ? $l / 2.0 - 0.02 : 0.13}]
    set s [expr {$top ? 1 : -1}]
    set yp1 [expr {$y + $s * ($hw + 0.14)}]
    set yp2 [expr {$y + $s * ($hw + 0.30)}]
    set yb2 [expr {$y + $s * ($hw + 0.44)}]
    set ystrip [expr {$y + $s * ($hw - 0.07)}]

    set k 0
    foreach net $contacts {
        set xk [expr {$x + ($k - $nf / 2.0) * $p}]
        if {$net eq $railnet} {rect m1 [expr {$xk - 0.13}] $y [expr {$xk + 0.13}] $rail}
        if {[dict exists $tracks $net]} {via1 $xk [dict get $tracks $net] $net}
        incr k
    }

    set bars [dict create]
    set i 0
    set first 0
    foreach net $gates {
        set xi [expr {$x + ($i + 0.5 - $nf / 2.0) * $p}]
        if {$net eq $railnet} {
            foreach k [list $i [expr {$i + 1}]] other [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$other >= 0 && $other < $nf && [lindex $gates $other] ne $railnet} continue
                set xk [expr {$x + ($k - $nf / 2.0) * $p}]
                rect m1 [expr {$xk - 0.13}] $ystrip [expr {$xk + 0.13}] $yp2
                rect m1 [expr {min($xk - 0.13, $xi - $pad)}] $yp1 [expr {max($xk + 0.13, $xi + $pad)}] $yp2
            }
        } elseif {$i == $nf - 1 || [lindex $gates [expr {$i + 1}]] ne $net} {
            set x1 [expr {$x + ($first + 0.5 - $nf / 2.0) * $p - $pad}]
            rect m1 $x1 $yp1 [expr {$xi + $pad}] $yb2
            dict lappend bars $net [list $x1 [expr {$xi + $pad}]]
        }
        if {$i == $nf - 1 || [lindex $gates [expr {$i + 1}]] ne $net} {set first [expr {$i + 1}]}
        incr i
    }
    return $bars
}

proc repeat {count args} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out {*}$args}
    return $out
}

proc mirror {items} {lreverse $items}

load ota -silent

# Heights: region 1 holds the tail and the input pair, region 2 the NMOS sinks and
# cascodes, region 3 the PMOS cascodes and sources
set y_low 0.0
set y_q1 2.75
set y_q2 9.1
set y_high 11.85
set y_t0 12.95
set y_s1 17.7
set y_s2 27.3
set y_t1 32.05
set y_ncas 38.5
set y_pcas 49.1
set y_t4 54.55
set y_src 57.5
set y_t5 60.25
set edge 28.74

# Wells and ties
rect nwell -6.24 [expr {$y_low - 0.54}] 6.24 [expr {$y_high + 0.54}]
foreach s {-1 1} {
    rect nwell [expr {$s * 8.04}] [expr {$y_low - 0.54}] [expr {$s * 28.44}] [expr {$y_high + 0.54}]
    foreach y [list $y_low $y_high] {tie nsd nsc [expr {$s * 8.34}] [expr {$s * 28.14}] $y}
}
foreach y [list $y_low $y_high] {tie nsd nsc -5.94 5.94 $y}
foreach y [list $y_t0 $y_t1] {tie psd psc -28.14 28.14 $y}
foreach x {-23.65 23.65} {rect m1 [expr {$x - 0.25}] $y_t0 [expr {$x + 0.25}] $y_t1}

# VSS in metal2 over both substrate ties. The outer fold track of the lower sink row
# faces the tail region and that of the upper row faces the PHAB and BG lines; without
# these shields FOLDN took 0.4 fF more from PHAB than FOLDP.
foreach y [list $y_t0 $y_t1] {
    foreach x {-24.0 -16.0 -8.0 0.0 8.0 16.0 24.0} {via1 $x $y VSS}
    reach VSS $y -27.94
    reach VSS $y 27.94
}
rect nwell -28.44 [expr {$y_pcas - 4.31}] 28.44 [expr {$y_t5 + 0.54}]
foreach y [list $y_t4 $y_t5] {tie nsd nsc -28.14 28.14 $y}

# Input pair: a cross-coupled quad in its own well tied to TAIL. XM2 (INP, FOLDN) takes
# the lower left and upper right, XM3 (INN, FOLDP) the upper left and lower right.
# Each half has 8 fingers with sources at both ends, so the halves share the middle
# source. Sources run out to the TAIL ties, gates face the channel between the rows.
# Each row is the y mirror of the other with P and N exchanged, tracks included.
row ota_q1 pmos 4 0.2 top 0 $y_q1 \
    [concat [repeat 4 TAIL FOLDN] [repeat 4 TAIL FOLDP] TAIL] \
    [concat [repeat 8 INP] [repeat 8 INN]] $y_low TAIL \
    [list FOLDN [expr {$y_q1 + 0.55}] FOLDP [expr {$y_q1 - 0.55}]]
row ota_q2 pmos 4 0.2 bottom 0 $y_q2 \
    [concat [repeat 4 TAIL FOLDP] [repeat 4 TAIL FOLDN] TAIL] \
    [concat [repeat 8 INN] [repeat 8 INP]] $y_high TAIL \
    [list FOLDP [expr {$y_q2 - 0.55}] FOLDN [expr {$y_q2 + 0.55}]]
foreach s {-1 1} tag {l r} {
    row ota_q1d$tag pmos 4 0.2 top [expr {$s * 5.44}] $y_q1 {TAIL TAIL} TAIL $y_low TAIL [list TAIL $y_q1]
    row ota_q2d$tag pmos 4 0.2 bottom [expr {$s * 5.44}] $y_q2 {TAIL TAIL} TAIL $y_high TAIL [list TAIL $y_q2]
}

# INP on the lower track, INN on the upper; the tabs cross between the rows, and both
# inputs leave through the bottom edge between the fold columns
set y_inp [expr {$y_q1 + 2.9}]
set y_inn [expr {$y_q1 + 3.45}]
set y_bar1 [expr {$y_q1 + 2.29}]
set y_bar2 [expr {$y_q2 - 2.29}]
foreach {x y_bar y_track net} [list -0.9 $y_bar1 $y_inp INP 0.9 $y_bar1 $y_inn INN \
        -2.0 $y_bar2 $y_inn INN 2.0 $y_bar2 $y_inp INP] {
    rect m1 [expr {$x - 0.15}] $y_bar [expr {$x + 0.15}] [expr {$y_track + ($y_track > $y_bar ? 0.15 : -0.15)}]
    via1 $x $y_track $net
}
column INP 0.6 $y_inp [expr {$y_low - 0.29}]
column INN -0.6 $y_inn [expr {$y_low - 0.29}]

# Tail XM1: 13 fingers in the lower row and 14 in the upper row on each side, with
# dummy fingers on VDD at the ends. The gate plates fill the channel between the rows.
foreach s {-1 1} tag {l r} {
    set a_contacts [concat [repeat 7 TAIL VDD] VDD]
    set a_gates [concat [repeat 13 VBP] VDD]
    set b_contacts [concat VDD [repeat 7 VDD TAIL] VDD VDD]
    set b_gates [concat VDD [repeat 14 VBP] VDD]
    if {$s < 0} {
        set a_contacts [mirror $a_contacts]
        set a_gates [mirror $a_gates]
    }
    set bar_a [lindex [dict get [row ota_tail_a$tag pmos 4 0.8 top [expr {$s * 16.8}] $y_q1 \
        $a_contacts $a_gates $y_low VDD [list TAIL $y_q1]] VBP] 0]
    set bar_b [lindex [dict get [row ota_tail_b$tag pmos 4 0.8 bottom [expr {$s * 17.98}] $y_q2 \
        $b_contacts $b_gates $y_high VDD [list TAIL $y_q2]] VBP] 0]
    rect m1 [expr {max([lindex $bar_a 0], [lindex $bar_b 0])}] [expr {$y_q1 + 2.44}] \
        [expr {min([lindex $bar_a 1], [lindex $bar_b 1])}] [expr {$y_q2 - 2.44}]
    set x [expr {$s * 23.24}]
    via1 $x [expr {$y_q1 + 2.29}]
    rect m2 $x [expr {$y_q1 + 2.14}] [expr {$s * 27.19}] [expr {$y_q1 + 2.44}]
    via2 [expr {$s * 26.94}] [expr {$y_q1 + 2.29}]
}

# Sinks XM4 and XM6 (12 fingers each) as a cross-coupled quad, the CMFB shares XM5 and
# XM7 (2 fingers each) likewise at the row ends; dummy fingers on VSS close each strip.
# Lower row: XM4 and XM5 left, XM6 and XM7 right; the upper row exchanges them.
set sink_half [concat [repeat 3 VSS FOLD] VSS]
foreach y [list $y_s1 $y_s2] side {top bottom} rail [list $y_t0 $y_t1] tag {1 2} \
        left {FOLDN FOLDP} right {FOLDP FOLDN} {
    set contacts [concat VSS [lrange [string map [list FOLD $left] $sink_half] 0 end-1] \
        [string map [list FOLD $right] $sink_half] VSS]
    set tracks [list FOLDN [expr {$y + 1.0}] FOLDP [expr {$y - 1.0}]]
    row ota_sink$tag nmos 8 2 $side 0 $y $contacts [concat VSS [repeat 12 VBN] VSS] $rail VSS $tracks
    set y_share [expr {$y + ($side eq "top" ? 1.0 : -1.0)}]
    foreach s {-1 1} net [list $left $right] t {l r} {
        row ota_share$tag$t nmos 6 1 $side [expr {$s * 20.02}] $y_share \
            [list VSS VSS $net VSS VSS] {VSS CMG CMG VSS} $rail VSS $tracks
    }
}

# VBN on the channel's centre line, CMG on a track either side of it, so that the
# inner fold tracks of both rows see the same channel
set y_vbn [expr {($y_s1 + $y_s2) / 2.0}]
set y_cmg_low [expr {$y_vbn - 0.55}]
set y_cmg_high [expr {$y_vbn + 0.55}]
rect m1 -14.07 [expr {$y_s1 + 4.44}] 14.07 [expr {$y_s2 - 4.44}]
via1 0 $y_vbn VBN
foreach s {-1 1} {
    rect m1 [expr {$s * 18.85}] [expr {$y_s1 + 4.44}] [expr {$s * 21.19}] [expr {$y_s2 - 4.44}]
    foreach y [list $y_cmg_low $y_cmg_high] {via1 [expr {$s * 20.02}] $y CMG}
}
foreach y [list $y_vbn $y_cmg_low $y_cmg_high] net {VBN CMG CMG} {
    reach $net $y -$edge
    reach $net $y $edge
}

# NMOS cascodes XM9 (left) and XM8 (right): sources on the fold nodes at both ends,
# drains inside. XM14 sits between them on the centre line, VSS dummies outside.
set y_out_n [expr {$y_ncas - 4.0}]
set y_fold [expr {$y_ncas - 2.5}]
set y_bg [expr {$y_ncas - 5.29}]
set y_phab [expr {$y_ncas - 5.84}]
foreach s {-1 1} tag {l r} fold {FOLDP FOLDN} out {OUTP OUTN} gate {BGP BGN} {
    set bars [row ota_ncas$tag nmos 10 0.3 bottom [expr {$s * 4.44}] $y_ncas \
        [concat [repeat 5 $fold $out] $fold] [repeat 10 $gate] $y_t1 VSS \
        [list $fold $y_fold $out $y_out_n]]
    lassign [lindex [dict get $bars $gate] 0] x1 x2
    foreach x [list [expr {$x1 + 0.3}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.3}]] {via1 $x $y_bg $gate}
    reach $gate $y_bg [expr {$s * $edge}]
    row ota_ncasd$tag nmos 10 0.3 bottom [expr {$s * 8.78}] $y_ncas {VSS VSS} VSS $y_t1 VSS
}
row ota_tgn nmos 2 0.5 bottom 0 $y_out_n {OUTP OUTN} PHAB $y_t1 VSS \
    [list OUTP $y_out_n OUTN $y_out_n]
rect m1 -0.15 [expr {$y_bg - 0.15}] 0.15 [expr {$y_phab - 0.15}]
via1 0 $y_phab PHAB
reach PHAB $y_phab -$edge
reach PHAB $y_phab $edge

# PMOS cascodes XM11 (left) and XM10 (right), sources at both ends. The PMOS switch
# XM15 is two single fingers stacked on the centre line, OUTP left and OUTN right,
# each with its own pair of output tracks; the lower gate climbs on both sides.
set y_src_c [expr {$y_pcas - 2.6}]
set y_out_low $y_pcas
set y_out_high [expr {$y_pcas + 3.0}]
set y_bp [expr {$y_pcas + 4.29}]
set y_pha [expr {$y_pcas + 4.84}]
foreach s {-1 1} tag {l r} src {SRCP SRCN} out {OUTP OUTN} gate {BPP BPN} {
    set x [expr {$s * 4.81}]
    set bars [row ota_pcas$tag pmos 8 0.3 top $x $y_pcas \
        [concat [repeat 5 $src $out] $src] [repeat 10 $gate] $y_t4 VDD \
        [list $src $y_src_c $out $y_out_high]]
    for {set k 1} {$k < 10} {incr k 2} {via1 [expr {$x + ($k - 5) * 0.68}] $y_out_low $out}
    lassign [lindex [dict get $bars $gate] 0] x1 x2
    foreach x [list [expr {$x1 + 0.3}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.3}]] {via1 $x $y_bp $gate}
    reach $gate $y_bp [expr {$s * $edge}]
    row ota_pcasd$tag pmos 8 0.3 top [expr {$s * 9.15}] $y_pcas {VDD VDD} VDD $y_t4 VDD
}

# narrow via1 pads, since the two contacts of a switch finger are only 0.51 um apart
foreach y [list $y_out_low $y_out_high] tag {low high} {
    row ota_tgp$tag pmos 2 0.13 top 0 $y {OUTP OUTN} PHA $y_t4 VDD
    foreach x {-0.255 0.255} net {OUTP OUTN} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        reach $net $y [expr {$x + ($x < 0 ? -0.15 : 0.15)}]
    }
}
set y_gate_low [expr {$y_out_low + 1.14}]
rect m1 -0.9 $y_gate_low 0.9 [expr {$y_gate_low + 0.3}]
foreach s {-1 1} {rect m1 [expr {$s * 0.6}] $y_gate_low [expr {$s * 0.9}] [expr {$y_bp + 0.15}]}
rect m1 -0.9 [expr {$y_bp - 0.15}] 0.9 [expr {$y_bp + 0.15}]
rect m1 -0.15 [expr {$y_bp - 0.15}] 0.15 [expr {$y_pha + 0.15}]
via1 0 $y_pha PHA
reach PHA $y_pha -$edge
reach PHA $y_pha $edge

# PMOS sources XM13 (left) and XM12 (right): 19 fingers each, drains at the inner
# ends, VDD dummy fingers outside and a VDD dummy on the centre line
set y_src_s [expr {$y_src - 0.95}]
set y_vbp [expr {$y_src - 2.29}]
foreach s {-1 1} tag {l r} src {SRCP SRCN} {
    set contacts [concat VDD [repeat 10 VDD $src]]
    set gates [concat VDD [repeat 19 VBP]]
    if {$s > 0} {
        set contacts [mirror $contacts]
        set gates [mirror $gates]
    }
    set bars [row ota_src$tag pmos 4 0.8 bottom [expr {$s * 12.99}] $y_src \
        $contacts $gates $y_t5 VDD [list $src $y_src_s]]
    lassign [lindex [dict get $bars VBP] 0] x1 x2
    foreach x [list [expr {$x1 + 0.5}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.5}]] {via1 $x $y_vbp VBP}
}
row ota_srcd pmos 4 0.8 bottom 0 $y_src {VDD VDD} VDD $y_t5 VDD

# Vertical nets: fold nodes, outputs, cascode sources and tail in metal3, mirrored
foreach s {-1 1} p {P N} {
    column FOLD$p [expr {$s * 1.5}] [list \
        [expr {$p eq "P" ? $y_q1 - 0.55 : $y_q1 + 0.55}] \
        [expr {$p eq "P" ? $y_q2 - 0.55 : $y_q2 + 0.55}] \
        [expr {$p eq "P" ? $y_s1 - 1.0 : $y_s1 + 1.0}] \
        [expr {$p eq "P" ? $y_s2 - 1.0 : $y_s2 + 1.0}] \
        $y_fold] [expr {$y_q1 - 0.55}]
    column OUT$p [expr {$s * 4.44}] [list $y_out_n $y_out_high]
    column SRC$p [expr {$s * 6.5}] [list $y_src_c $y_src_s]
    column TAIL [expr {$s * 7.14}] [list $y_q1 $y_q2]
}

# every fold track spans its whole row, so the two fold nodes see equal tracks
foreach y [list $y_q1 $y_q2 $y_s1 $y_s2] half {0.55 0.55 1.0 1.0} reach_x {4.64 4.64 20.02 20.02} {
    foreach net {FOLDP FOLDN} {
        foreach y_track [list [expr {$y - $half}] [expr {$y + $half}]] {
            if {[info exists wires($net,[format %.3f $y_track])]} {
                reach $net $y_track -$reach_x
                reach $net $y_track $reach_x
            }
        }
    }
}

# Supply and bias columns at both edges
foreach s {-1 1} {
    set x [expr {$s * 27.94}]
    rect m3 [expr {$x - 0.3}] [expr {$y_low - 0.25}] [expr {$x + 0.3}] [expr {$y_t5 + 0.25}]
    foreach y [list $y_low $y_high $y_t4 $y_t5] {
        via1 $x $y
        via2 $x $y
    }
    set x [expr {$s * 26.94}]
    rect m3 [expr {$x - 0.2}] [expr {$y_q1 + 2.04}] [expr {$x + 0.2}] [expr {$y_vbp + 0.25}]
    via2 $x $y_vbp VBP
}

# Tracks
foreach key [array names wires] {
    lassign [split $key ,] net y
    set xs $wires($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
}

# Ports
set e [expr {$edge - 0.2}]
pin INP 1 m3 0.6 [expr {$y_low - 0.4}]
pin INN 2 m3 -0.6 [expr {$y_low - 0.4}]
pin OUTP 3 m3 -4.44 [expr {$y_ncas + 2.0}]
pin OUTN 4 m3 4.44 [expr {$y_ncas + 2.0}]
pin CMG 5 m2 $e $y_cmg_low
pin FOLDN 6 m3 1.5 [expr {$y_t1 + 1.0}]
pin FOLDP 7 m3 -1.5 [expr {$y_t1 + 1.0}]
pin SRCN 8 m3 6.5 $y_t4
pin SRCP 9 m3 -6.5 $y_t4
pin BGN 10 m2 $e $y_bg
pin BGP 11 m2 -$e $y_bg
pin BPN 12 m2 $e $y_bp
pin BPP 13 m2 -$e $y_bp
pin PHA 14 m2 -$e $y_pha
pin PHAB 15 m2 -$e $y_phab
pin VBN 16 m2 -$e $y_vbn
pin VBP 17 m3 -26.94 $y_s2
pin VDD 18 m3 -27.94 $y_s2
pin VSS 19 m1 -27.74 $y_t0

select top cell
gds write ota.gds
quit -noprompt
