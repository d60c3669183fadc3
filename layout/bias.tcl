# Cascode bias generator: transistors in the middle band, decoupling MIMs around them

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

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# metal3 up to a plate in metal5
proc plate {x y} {
    via3 $x $y
    via4 $x $y
}

# M3 column with a via2 onto the M2 track of its net at each listed height
proc column {net x ys {y1 ""} {y2 ""}} {
    set lo [tcl::mathfunc::min {*}$ys {*}$y1]
    set hi [tcl::mathfunc::max {*}$ys {*}$y2]
    rect m3 [expr {$x - 0.15}] [expr {$lo - 0.25}] [expr {$x + 0.15}] [expr {$hi + 0.25}]
    foreach y $ys {via2 $x $y $net}
}

# Top plate tap: TopVia1 on a metal5 island outside the plate, and a TopMetal1 tab
# from the plate over it; the metal5 island is dropped to metal3 on the same spot
proc tap {x y tx1 ty1 tx2 ty2} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 $tx1 $ty1 $tx2 $ty2
    plate $x $y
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

# One row of fingers in a single diffusion from the kit's generator, centred on x, y.
# contacts names the net of each diffusion contact from left to right, gates the net of
# each finger. Contacts on railnet run to the rail in metal1, contacts with a track get
# a via1 onto it. A finger gated by railnet is a dummy: its gate joins the rail contacts
# beside it that no active finger shares. Neighbouring gates of one net share a metal1
# bar 0.3 um tall. With gate contacts on one side only, the generator shifts the device
# 0.095 um away from them, and the placement takes that back.
proc row {cell type w l side x y contacts gates rail railnet {tracks {}}} {
    set nf [llength $gates]
    set top [expr {$side eq "top"}]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf topc $top botc [expr {!$top}] \
            guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    load bias -silent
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
        }
        if {$i == $nf - 1 || [lindex $gates [expr {$i + 1}]] ne $net} {set first [expr {$i + 1}]}
        incr i
    }
}

# A drain tied to the gate bar below it (diodes)
proc diode {x y_strip y_bar} {
    rect m1 [expr {$x - 0.25}] $y_bar [expr {$x + 0.25}] $y_strip
}

proc repeat {count args} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out {*}$args}
    return $out
}

# Capacitors and resistors from the kit's generators
proc mim {cell size} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
}

# Each resistor has its substrate ring. Magic writes rppd without EXTBlock; here it
# covers the resistor body and heads.
proc poly_resistor {cell l} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w 0.5 l $l bar 0 guard 1 vias 0 doports 0]]
    set half [expr {$l / 2.0 + 0.61}]
    set saved [units]
    units microns
    property MASKHINTS_EXTBLOCK "-0.43 -$half 0.43 $half"
    units {*}$saved
}

mim bias_c18 18
mim bias_c26 26
mim bias_c40 40
poly_resistor bias_r28 28
poly_resistor bias_r38 38

load bias -silent

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Capacitor plates (metal5) are the MIM plus 0.6 um each side. Lower band: XC1 (VBN)
# and XC3 (VBP); middle band right: XC6 (VBCP); upper band: XC2 (VCMI) with XC4 (CASP)
# and XC5 (VBCN) beside it. XC2 sits over R1 and R2, XC6 over the top of R3.
place bias_c26 13.6 13.6
place bias_c26 41.4 13.6
place bias_c18 51.4 37.4
place bias_c18 51.4 57.2
place bias_c18 51.4 78.9
place bias_c40 20.6 69.2

# Resistors: R1 (VCMI) and R2 (VBCN) under XC2 with VSS at their top ends,
# R3 on the right edge with VDD at its lower end and VBCP under XC6
set r1_x 25.66
set r2_x 29.18
set r3_x 58.5
set r_low 49.6
set r3_low 1.2
place bias_r28 $r1_x [expr {$r_low + 14.61}]
place bias_r38 $r2_x [expr {$r_low + 19.61}]
place bias_r38 $r3_x [expr {$r3_low + 19.61}]
set r_end [expr {$r_low + 0.33}]
set r1_top [expr {$r_low + 29.22 - 0.33}]
set r2_top [expr {$r_low + 39.22 - 0.33}]
set r3_end [expr {$r3_low + 0.33}]
set r3_top [expr {$r3_low + 39.22 - 0.33}]

# resistor heads: metal1 pad over the single contact, via1 onto it
foreach {x y} [list $r1_x $r_end $r2_x $r_end $r1_x $r1_top $r2_x $r2_top $r3_x $r3_end $r3_x $r3_top] {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.25}] [expr {$x + 0.23}] [expr {$y + 0.25}]
}

# Heights in the transistor band
set y_t0 28.4
set y_n 31.9
set y_t1 35.15
set y_t2 36.3
set y_s 39.05
set y_c 44.6
set y_t3 47.75
set x_n 22.0
set x_p 23.9

# Wells and ties
rect nwell 6.8 35.75 40.9 48.3
tie psd psc 0.2 40.6 $y_t0
tie psd psc 7.3 39.6 $y_t1
tie psd psc 0.2 6.5 38.15
foreach y [list $y_t2 $y_t3] {tie nsd nsc 7.04 40.66 $y}

# NMOS mirror row from the IBIAS diode: XM1 (A, 4 fingers), XM2 (B, 4), XM3 (C, 2) as
# A B C B A about the row centre, XM14 (1 finger) at the right end with its drain
# outside. A VSS dummy closes each end; the right one has its own diffusion, since
# the XM14 drain ends the strip.
row bias_nmirror nmos 5 2 bottom $x_n $y_n \
    {VSS VSS IBIAS VSS VBP VSS CASP VSS VBP VSS IBIAS VSS VBCP} \
    [concat VSS [repeat 11 IBIAS]] $y_t1 VSS \
    [list VBP [expr {$y_n + 1.5}] CASP [expr {$y_n + 0.5}] VBCP [expr {$y_n - 0.5}]]
row bias_ndummy nmos 5 2 bottom [expr {$x_n + 15.98}] $y_n {VSS VSS} VSS $y_t1 VSS
foreach k {2 10} {diode [expr {$x_n + ($k - 6) * 2.38}] [expr {$y_n - 2.43}] [expr {$y_n - 2.94}]}

# XM9, the VBN diode, left of the mirror row with its own tie above
set x_9 3.9
set y_9 33.4
row bias_vbn nmos 8 2 bottom $x_9 $y_9 {VSS VBN VSS} {VBN VBN} 38.15 VSS [list VBN 32.0]
diode $x_9 [expr {$y_9 - 3.93}] [expr {$y_9 - 4.44}]

# PMOS mirror sources XM4 (A, PREF), XM7 (B, PN1), XM10 (C, PN2), XM12 (D, PN3): 13 finger
# pairs around their drains, symmetric about the row centre, VDD dummies at both ends
set pairs {A C B D C A B A C D B C A}
set drains {A PREF B PN1 C PN2 D PN3}
set contacts {VDD VDD}
foreach unit $pairs {lappend contacts [dict get $drains $unit] VDD}
lappend contacts VDD
row bias_source pmos 4 0.8 top $x_p $y_s $contacts [concat VDD [repeat 26 VBP] VDD] $y_t2 VDD \
    [list PN3 [expr {$y_s - 1.5}] PN2 [expr {$y_s - 0.5}] PN1 [expr {$y_s + 0.5}] PREF [expr {$y_s + 1.5}]]

# Cascodes XM8, XM5, XM11, XM13 in one row between VDD dummies, sources outside,
# gates on one CASP bar below; XM6 (CASP diode) after the right dummy. XM8 has 4 um
# fingers, so its centre sits lower to keep the bar straight.
set y_cs [expr {$y_c - 1.4}]
set y_cd [expr {$y_c + 0.8}]
row bias_cdummy_l pmos 4.8 0.3 bottom 16.8 $y_c {VDD VDD} VDD $y_t3 VDD
row bias_xm8 pmos 4 0.3 bottom 19.30 [expr {$y_c - 0.4}] {PN1 VBN PN1 VBN PN1} [repeat 4 CASP] $y_t3 VDD \
    [list PN1 $y_cs VBN $y_cd]
row bias_xm5 pmos 4.8 0.3 bottom 22.82 $y_c {PREF VBP PREF VBP PREF} [repeat 4 CASP] $y_t3 VDD \
    [list PREF $y_cs VBP $y_cd]
row bias_xm11 pmos 4.8 0.3 bottom 26.34 $y_c {PN2 VCMI PN2 VCMI PN2} [repeat 4 CASP] $y_t3 VDD \
    [list PN2 $y_cs VCMI $y_cd]
row bias_xm13 pmos 4.8 0.3 bottom 29.18 $y_c {PN3 VBCN PN3} {CASP CASP} $y_t3 VDD \
    [list PN3 $y_cs VBCN $y_cd]
row bias_cdummy_r pmos 4.8 0.3 bottom 31.0 $y_c {VDD VDD} VDD $y_t3 VDD
row bias_xm6 pmos 1.2 0.5 bottom 32.58 42.8 {VDD CASP} CASP $y_t3 VDD
diode 33.02 42.27 41.76
rect m1 18.15 41.76 29.65 42.06
via1 29.4 41.91 CASP
via1 22.14 41.34

# Vertical nets in metal3
column VBN $x_9 [list 32.0 $y_cd]
column VBP 22.14 [list $y_cd 41.34 [expr {$y_n + 1.5}]]
column VBP 30.0 [list [expr {$y_n + 1.5}]] 26.8
plate 30.0 26.8
column CASP 33.02 [list [expr {$y_n + 0.5}] 41.91 42.8] {} 49.0
via1 33.02 42.8
foreach x {17.94 21.46 24.98 28.50} net {PN1 PREF PN2 PN3} {
    column $net $x [list $y_cs [dict get {PN3 37.55 PN2 38.55 PN1 39.55 PREF 40.55} $net]]
}

# VBCP: mirror track into the XC6 plate, and R3's upper end into the same plate
reach VBCP [expr {$y_n - 0.5}] 42.3
via2 42.3 [expr {$y_n - 0.5}]
plate 42.3 [expr {$y_n - 0.5}]
via1 $r3_x $r3_top
via2 $r3_x $r3_top
plate $r3_x $r3_top

# VBN: top plate of XC1 over the left edge of the row
tap $x_9 28.11 3.08 26.0 4.72 28.74
rect m3 [expr {$x_9 - 0.15}] 27.86 [expr {$x_9 + 0.15}] 32.0

# VCMI: XC2 top plate below its lower edge, then R1's lower end
tap $r1_x 47.69 [expr {$r1_x - 0.82}] 47.06 [expr {$r1_x + 0.82}] 49.6
column VCMI $r1_x [list $y_cd $r_end]
via1 $r1_x $r_end

# VBCN: R2's lower end, then along metal4 to the XC5 top plate tab between XC4 and XC5
column VBCN $r2_x [list $y_cd $r_end] {} 50.6
via1 $r2_x $r_end
via3 $r2_x 50.6
rect m4 $r2_x 50.45 44.3 50.75
via3 44.3 50.6
rect m3 44.15 50.6 44.45 68.33
tap 44.3 68.33 43.48 67.7 45.12 70.5

# CASP into the XC4 plate
via3 33.02 49.0
rect m4 33.02 48.85 42.3 49.15
via4 42.3 49.0

# VSS: left edge column from the XC1 plate to the XC2 plate, the ties on the way,
# and XC1's plate onto the lower tie along its top edge
rect m3 0.35 26.55 0.65 49.25
foreach y [list 26.8 49.0] {plate 0.5 $y}
foreach y [list $y_t0 38.15] {
    via1 0.5 $y
    via2 0.5 $y
}
via1 7.6 $y_t1 VSS
via2 0.5 $y_t1 VSS
foreach x {8.0 14.0 20.0 26.0} {
    plate $x 26.8
    rect m3 [expr {$x - 0.15}] 26.8 [expr {$x + 0.15}] $y_t0
    via2 $x $y_t0
    via1 $x $y_t0
}

# XC5 plate joined to XC2's
rect m5 41.0 69.5 42.0 88.3

# R1 and R2 upper ends and their rings into the XC2 plate
foreach x [list $r1_x $r2_x] y [list $r1_top $r2_top] {
    via1 $x $y
    via2 $x $y
    plate $x $y
    rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] [expr {$y + 0.79}]
}

# R3's ring to the lower tie in metal2
rect m1 [expr {$r3_x - 1.06}] [expr {$y_t0 - 0.2}] [expr {$r3_x - 0.56}] [expr {$y_t0 + 0.2}]
via1 [expr {$r3_x - 0.81}] $y_t0 VSS
via1 40.3 $y_t0 VSS

# VDD: right edge column over both n-well ties, up to a tab from XC6; XC3, XC6 and
# XC4 top plates joined in TopMetal1; R3's lower end to a tab from XC3
rect m3 40.25 [expr {$y_t2 - 0.25}] 40.55 [expr {$y_t3 + 0.25}]
foreach y [list $y_t2 $y_t3] {
    via1 40.4 $y
    via2 40.4 $y
}
tap 40.4 44.01 39.7 43.2 42.8 44.84
rect m6 44.0 26.0 54.0 29.0
rect m6 44.0 45.8 59.0 48.8
tap 55.91 $r3_end 54.0 0.8 56.54 2.44
via2 55.91 $r3_end
via1 $r3_x $r3_end
rect m2 55.91 [expr {$r3_end - 0.15}] $r3_x [expr {$r3_end + 0.15}]

# IBIAS: gate bar of the mirror row out to the left edge in metal2
via1 10.6 [expr {$y_n - 2.79}]
rect m2 0.2 [expr {$y_n - 2.94}] 10.6 [expr {$y_n - 2.64}]

# Tracks
foreach key [array names wires] {
    lassign [split $key ,] net y
    set xs $wires($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
}

# Ports
pin IBIAS 1 m2 0.45 [expr {$y_n - 2.79}]
pin VBN 2 m3 $x_9 40.0
pin VBP 3 m3 22.14 36.0
pin VBCN 4 m3 44.3 60.0
pin VBCP 5 m2 41.2 [expr {$y_n - 0.5}]
pin VCMI 6 m3 $r1_x 46.5
pin VDD 7 m3 40.4 40.0
pin VSS 8 m3 0.5 40.0

select top cell
gds write bias.gds
quit -noprompt
