# Switched-capacitor common-mode feedback, P half left of x = 0 and N half mirrored right

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# M2 tracks are collected by net and height and drawn at the end
proc reach {net y x} {
    global wires
    lappend wires($net,[format %.3f $y]) $x
}

proc via1 {x y net} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    reach $net $y $x
}

proc via2 {x y net} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    reach $net $y $x
}

# metal3 up to metal5
proc stack {x y} {
    square via3 $x $y 0.31
    square via4 $x $y 0.31
    square m3 $x $y 0.41
    square m4 $x $y 0.41
}

proc tie {diffusion contact x1 x2 y} {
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

# A single-finger switch from the kit's generator, gate contact on the side away from
# the track bundle. Both diffusion contacts run in metal1 to their tracks in the bundle,
# the gate runs from its contact to its own track on the far side.
proc transistor {cell type w l x y side left right gate tracks} {
    set top [expr {$side eq "top"}]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf 1 topc $top botc [expr {!$top}] \
            guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    load cmfb -silent
    set yc [expr {$y + ($top ? 0.095 : -0.095)}]
    box values ${x}um [format %.3fum $yc] ${x}um [format %.3fum $yc]
    getcell $cell child 0 0

    set p [expr {$l + 0.38}]
    set s [expr {$top ? 1 : -1}]
    set hw [expr {$w / 2.0}]
    foreach net [list $left $right] xk [list [expr {$x - $p / 2.0}] [expr {$x + $p / 2.0}]] {
        set yt [dict get $tracks $net]
        rect m1 [expr {$xk - 0.13}] $y [expr {$xk + 0.13}] [expr {$yt - $s * 0.15}]
        via1 $xk $yt $net
    }
    set yt [dict get $tracks $gate]
    rect m1 [expr {$x - 0.15}] [expr {$y + $s * ($hw + 0.14)}] [expr {$x + 0.15}] [expr {$yt + $s * 0.15}]
    via1 $x $yt $gate
}

load cmfb -silent

# Heights: NMOS gate tracks, NMOS switches, the shared track bundle, PMOS switches,
# PMOS gate tracks, then the capacitors
set y_tie_n -1.0
set y_nmos 2.0
set y_pmos 6.9
set y_tie_p 9.6
set y_cap 14.5
set edge 19.2
set tracks [dict create PHS 0.0 PHA 0.55 \
    CMTP 2.85 CMTN 2.85 CMC 3.4 VBN 3.95 CMBP 4.5 CMBN 4.5 OUTP 5.05 OUTN 5.05 VCMO 5.6 \
    PHSB 8.3 PHAB 8.85]

tie psd psc -18.5 18.5 $y_tie_n
rect nwell -12.2 [expr {$y_pmos - 0.9}] 12.2 [expr {$y_tie_p + 0.6}]
tie nsd nsc -11.9 11.9 $y_tie_p

# Switches of the P half, with their mirror images in the N half. Each transmission
# gate stands in one column, NMOS below the bundle and PMOS above it.
foreach s {-1 1} half {P N} {
    set top CMT$half
    set bottom CMB$half
    set out OUT$half
    set n [expr {$half eq "P" ? {3 9 1 7} : {5 11 2 8}}]
    set p [expr {$half eq "P" ? {4 10} : {6 12}}]
    foreach index $n x {11.0 8.5 6.0 3.0} l {0.3 0.3 0.13 0.13} \
            nets [list [list VCMO $bottom] [list $bottom $out] [list VBN $top] [list $top CMC]] \
            gate {PHA PHS PHA PHS} {
        if {$s > 0} {set nets [lreverse $nets]}
        transistor cmfb_m$index nmos 0.5 $l [expr {$s * $x}] $y_nmos bottom {*}$nets $gate $tracks
    }
    foreach index $p x {11.0 8.5} nets [list [list VCMO $bottom] [list $bottom $out]] gate {PHAB PHSB} {
        if {$s > 0} {set nets [lreverse $nets]}
        transistor cmfb_m$index pmos 1 0.13 [expr {$s * $x}] $y_pmos top {*}$nets $gate $tracks
    }
}

# Capacitors: sense caps XC1 and XC2 on either side of the centre, the switched caps
# XC3 and XC4 outside them
load cmfb_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 6.3 l 6.3 doports 0}]
load cmfb -silent
foreach x {-13.65 -4.55 4.55 13.65} {
    box values ${x}um ${y_cap}um ${x}um ${y_cap}um
    getcell cmfb_cap child 0 0
}

# Bottom plates from below: CMBP and OUTP under their caps, mirrored
set y_plate [expr {$y_cap - 2.0}]
foreach s {-1 1} half {P N} {
    foreach x {13.65 4.55} net [list CMB$half OUT$half] {
        set x [expr {$s * $x}]
        stack $x $y_plate
        rect m3 [expr {$x - 0.15}] [dict get $tracks $net] [expr {$x + 0.15}] $y_plate
        via2 $x [dict get $tracks $net] $net
    }
}

# Top plates: TopMetal1 out to a TopVia1 beside the plate, metal5 down to the stack.
# CMC joins XC1 and XC2 across the centre; CMTP and CMTN leave at the outer sides.
foreach x {-18.2 0.0 18.2} net {CMTP CMC CMTN} x1 {-16.0 -2.0 16.0} x2 {-18.83 2.0 18.83} {
    rect m6 $x1 [expr {$y_cap - 0.82}] $x2 [expr {$y_cap + 0.82}]
    square via5 $x $y_cap 0.31
    rect m5 [expr {$x - 0.41}] [expr {$y_cap - 1.31}] [expr {$x + 0.41}] [expr {$y_cap + 0.41}]
    stack $x [expr {$y_cap - 0.9}]
    rect m3 [expr {$x - 0.15}] [dict get $tracks $net] [expr {$x + 0.15}] [expr {$y_cap - 0.9}]
    via2 $x [dict get $tracks $net] $net
}

# Tracks: bias, reference and phase lines run edge to edge
foreach net {PHS PHA VBN VCMO PHSB PHAB} {
    reach $net [dict get $tracks $net] -$edge
    reach $net [dict get $tracks $net] $edge
}
reach OUTP [dict get $tracks OUTP] -$edge
reach OUTN [dict get $tracks OUTN] $edge
foreach key [array names wires] {
    lassign [split $key ,] net y
    set xs $wires($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
}

# Ports
set e [expr {$edge - 0.2}]
pin OUTP 1 m2 -$e [dict get $tracks OUTP]
pin OUTN 2 m2 $e [dict get $tracks OUTN]
pin CMC 3 m3 0 [expr {$y_tie_p - 1.0}]
pin VCMO 4 m2 -$e [dict get $tracks VCMO]
pin VBN 5 m2 -$e [dict get $tracks VBN]
pin PHS 6 m2 -$e [dict get $tracks PHS]
pin PHSB 7 m2 -$e [dict get $tracks PHSB]
pin PHA 8 m2 -$e [dict get $tracks PHA]
pin PHAB 9 m2 -$e [dict get $tracks PHAB]
pin VDD 10 m1 -11.5 $y_tie_p
pin VSS 11 m1 -18.2 $y_tie_n

select top cell
gds write cmfb.gds
quit -noprompt
