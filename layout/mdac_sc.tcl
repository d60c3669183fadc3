# mdac_sc: switched-capacitor network of the 1.5-bit MDAC (stages 2 to 7)
# Units are um. The P half is drawn above y = 0 and the N half is its mirror
# image below, so every P-frame coordinate is negated in y when mirror is -1.

set mirror 1

proc r {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror < 0} {set y1 [expr {-$y1}]; set y2 [expr {-$y2}]}
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc v {layer x y {hx 0.1} {hy 0.1}} {
    r $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc pin {name index layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# unit cells from the kit's generators

proc mos {cell type w l nf} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
}

proc cap {cell l} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w 10 l $l doports 0]]
}

mos mdac_sc_n6x2 nmos 6 0.5 2
mos mdac_sc_n6x1 nmos 6 0.5 1
mos mdac_sc_n4x2 nmos 4 0.5 2
mos mdac_sc_n2x2 nmos 2 0.13 2
mos mdac_sc_n3x1 nmos 3 0.13 1
mos mdac_sc_p3x4 pmos 3 0.13 4
mos mdac_sc_p3x2 pmos 3 0.13 2
mos mdac_sc_p2x4 pmos 2 0.13 4
cap mdac_sc_cf 5
cap mdac_sc_cs 4.975

# The generator centres the plate, which rounds 4.975 um to 4.98 um on the
# 5 nm grid. Trim 5 nm off the top edge so Cs is drawn at its schematic size.
load mdac_sc_cs
box values -5um 2.485um 5um 2.49um
erase mimcap

load mdac_sc -silent

# Place a transistor and wire it: gate bars across both contact rows, a via1
# on the top one, drain strap to dx and source strap to sx in M2.
# Returns the y of the gate via, the drain strap and the source strap.
# Contact pitch (l + 0.38), contact rows (w/2 + 0.22) and guard ring
# (w/2 + 0.59) follow the generator's rules in sg13g2::ruleset.

proc transistor {name cell w l nf x y dx sx} {
    global mirror
    set flip [expr {$mirror < 0 ? "v" : ""}]
    getcell $cell {*}$flip child 0 0 parent ${x}um [expr {$mirror * $y}]um
    identify $name
    set p [expr {$l + 0.38}]
    set yd [expr {$y + $w / 4.0}]
    set ys [expr {$y - $w / 4.0}]
    set yg [expr {$y + $w / 2.0 + 0.22}]

    set half [expr {max(($nf - 1) * $p / 2.0 + max($l - 0.14, 0.16) / 2.0 + 0.05, 0.25)}]
    foreach yb [list $yg [expr {2 * $y - $yg}]] {
        r m1 [expr {$x - $half}] [expr {$yb - 0.105}] [expr {$x + $half}] [expr {$yb + 0.105}]
    }
    v via1 $x $yg
    v m2 $x $yg 0.2 0.2

    set xd {}; set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + ($i - $nf / 2.0) * $p}]
        if {$i % 2 == 0} {lappend xd $xi; v via1 $xi $yd 0.1 0.15} else {lappend xs $xi; v via1 $xi $ys 0.1 0.15}
    }
    foreach {ym xlist xend} [list $yd $xd $dx $ys $xs $sx] {
        set lo [tcl::mathfunc::min $xend {*}$xlist]
        set hi [tcl::mathfunc::max $xend {*}$xlist]
        r m2 [expr {$lo - 0.2}] [expr {$ym - 0.2}] [expr {$hi + 0.2}] [expr {$ym + 0.2}]
    }
    return [list $yg $yd $ys]
}

# capacitor array

set X {-36.5 -21.9 -7.3 7.3 21.9 36.5}
set Y {14.4 4.8 -4.8 -14.4}
set units {
    {D D   D   D   D   D}
    {D CsP CfP CfN CsN D}
    {D CsN CfN CfP CsP D}
    {D D   D   D   D   D}
}

# bottom plate buses of each half, P frame: y of centre
set bus [dict create Bf 19.0 Bs 20.2]

foreach row $units y $Y {
    foreach unit $row x $X {
        getcell [expr {[string index $unit 1] eq "s" ? "mdac_sc_cs" : "mdac_sc_cf"}] child 0 0 parent ${x}um ${y}um
        if {$unit eq "D"} continue
        set n [expr {[string index $unit 2] eq "P" ? 1 : -1}]
        set rowsign [expr {$y > 0 ? 1 : -1}]

        # top plate tap: TopMetal1 into the centre channel, down to the M4 strap
        set xt [expr {$x - 2.5 * $rowsign}]
        r m6 [expr {$xt - 0.82}] [expr {$rowsign * 0.52}] [expr {$xt + 0.82}] [expr {$rowsign * 2.7}]
        v via5 $xt [expr {$rowsign * 1.15}] 0.31 0.31
        r m5 [expr {$xt - 0.31}] [expr {$rowsign * 1.46}] [expr {$xt + 0.31}] [expr {$n * ($n == $rowsign ? 0.75 : 1.05)}]
        v via4 $xt [expr {$n * 0.9}] 0.25 0.15

        # bottom plate: via stack to an M3 strap, out to its bus on its own side
        set xb [expr {$x - 2.5 * $n}]
        v via4 $xb $y 0.31 0.31
        v via3 $xb $y 0.31 0.31
        v m4 $xb $y 0.41 0.41
        v m3 $xb $y 0.41 0.41
        set yb [expr {$n * [dict get $bus B[string index $unit 1]]}]
        r m3 [expr {$xb - 0.25}] $y [expr {$xb + 0.25}] [expr {$yb + $n * 0.3}]
        v via2 $xb $yb 0.15 0.15
    }
}

# summing node straps in the centre channel, equal on both sides and kept
# 1.4 um apart, since coupling between them loads both nodes twice over
r m4 -24.9 0.7 53.0 1.1
r m4 -24.9 -1.1 53.0 -0.7
pin SUMP 5 m4 52.4 0.7 53.0 1.1
pin SUMN 6 m4 52.4 -1.1 53.0 -0.7

# dummy ring: plates of each half joined in Metal5 and TopMetal1, tied to VSS at the left
foreach yr {14.4 -14.4} yi {4.8 -4.8} {
    for {set c 0} {$c < 5} {incr c} {
        set xa [lindex $X $c]; set xb [lindex $X [expr {$c + 1}]]
        r m5 [expr {$xa + 5.0}] [expr {$yr - 1.0}] [expr {$xb - 5.0}] [expr {$yr + 1.0}]
        r m6 [expr {$xa + 4.5}] [expr {$yr - 1.0}] [expr {$xb - 4.5}] [expr {$yr + 1.0}]
    }
    foreach x {-36.5 36.5} {
        set s [expr {$yr > 0 ? 1 : -1}]
        r m5 [expr {$x - 1.0}] [expr {$yi + $s * 2.5}] [expr {$x + 1.0}] [expr {$yr - $s * 2.5}]
        r m6 [expr {$x - 1.0}] [expr {$yi + $s * 2.0}] [expr {$x + 1.0}] [expr {$yr - $s * 2.0}]
    }
    r m5 -44.8 [expr {$yr - 1.0}] -42.0 [expr {$yr + 1.0}]
    r m6 -44.8 [expr {$yr - 1.0}] -40.8 [expr {$yr + 1.0}]
    v via5 -44.0 $yr 0.31 0.31
    v via4 -44.0 $yr 0.31 0.31
    v m4 -44.0 $yr 0.41 0.41
    r m4 -58.4 [expr {$yr - 0.35}] -43.59 [expr {$yr + 0.35}]
    v via3 -58.0 $yr 0.15 0.15
}

# vertical lines on the left edge, shared by both halves
set lines {VSS -58.0 VDD -57.2 PHS -56.4 PHSB -55.6 VRN -54.8 VRP -54.0 PHA -53.2 PHAB -52.4}
set index {VSS 23 VDD 22 PHS 16 PHSB 17 VRN 8 VRP 7 PHA 20 PHAB 21}
foreach {net x} $lines {
    r m3 [expr {$x - 0.2}] -36.8 [expr {$x + 0.2}] 36.8
    pin $net [dict get $index $net] m3 [expr {$x - 0.2}] 36.0 [expr {$x + 0.2}] 36.8
}

# switch rows, drawn for the P half and mirrored for the N half
# tracks above each row: y of the M2 rail for each net
set track {T0 31.8 PHS 32.6 PHSB 33.4 VRN 34.2 VRP 35.0 PHA 35.8 PHAB 36.6}

proc half {m} {
    global mirror bus track lines
    set mirror $m
    set P [expr {$m > 0}]
    set yrow 26.0

    # VSS rail below the row, VDD rail above it, both joined to the left lines
    r m1 -58.3 21.4 48.0 22.0
    r m1 -57.4 30.3 20.0 30.9
    foreach {x y} {-58.0 21.7 -57.2 30.6} {
        v via1 $x $y 0.15 0.15
        v m2 $x $y 0.25 0.25
        v via2 $x $y 0.15 0.15
    }

    # bottom plate buses
    r m2 -39.24 18.7 31.73 19.3
    r m2 -47.2 19.9 24.7 20.5

    # name cell w l nf x drain source gate ring
    set devices [list \
        [expr {$P ? "XM1" : "XM5"}]  mdac_sc_n6x2 6 0.5 2 -37 Bf INP PHS VSS \
        [expr {$P ? "XM3" : "XM7"}]  mdac_sc_n6x2 6 0.5 2 -30 Bs INP PHS VSS \
        [expr {$P ? "XM2" : "XM6"}]  mdac_sc_p3x4 3 0.13 4 -21 Bf INP PHSB S \
        [expr {$P ? "XM4" : "XM8"}]  mdac_sc_p3x4 3 0.13 4 -14 Bs INP PHSB S \
        [expr {$P ? "XM16" : "XM18"}] mdac_sc_n2x2 2 0.13 2 10 Bs VRN SEL VSS \
        [expr {$P ? "XM15" : "XM17"}] mdac_sc_p2x4 2 0.13 4 17 Bs VRP SELB VDD \
        [expr {$P ? "XM11" : "XM13"}] mdac_sc_n6x1 6 0.5 1 27 Bf OUT PHA VSS \
        [expr {$P ? "XM12" : "XM14"}] mdac_sc_p3x2 3 0.13 2 33 Bf OUT PHAB S]

    set reach [dict create]
    foreach {name cell w l nf x drain source gate ring} $devices {
        set xr [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
        set yr [expr {$w / 2.0 + 0.59}]
        set dx [expr {$x - $xr - 0.55}]
        set sx [expr {$x + $xr + 0.55}]
        lassign [transistor $name $cell $w $l $nf $x $yrow $dx $sx] yg yd ys

        # drain down to its bus
        set yb [dict get $bus $drain]
        r m3 [expr {$dx - 0.2}] [expr {$yb - 0.2}] [expr {$dx + 0.2}] [expr {$yd + 0.2}]
        v via2 $dx $yb 0.15 0.15
        v via2 $dx $yd 0.15 0.15

        # source and gate up to their tracks
        foreach {xm ym net} [list $sx $ys $source $x $yg $gate] {
            set yt [dict get $track [expr {[dict exists $track $net] ? $net : "T0"}]]
            r m3 [expr {$xm - 0.2}] [expr {$ym - 0.2}] [expr {$xm + 0.2}] [expr {$yt + 0.2}]
            v via2 $xm $ym 0.15 0.15
            v via2 $xm $yt 0.15 0.15
            dict lappend reach $net $xm
        }

        # ring tie
        switch -- $ring {
            VSS {r m1 [expr {$x - 0.3}] 21.9 [expr {$x + 0.3}] [expr {$yrow - $yr}]}
            VDD {r m1 [expr {$x + 0.6}] [expr {$yrow + $yr}] [expr {$x + 1.2}] 30.4}
            S {
                v m1 [expr {$x + $xr}] $ys 0.15 0.15
                v via1 [expr {$x + $xr}] $ys
            }
        }
    }

    # tracks from the left lines to the last riser of their net
    foreach {net x} $lines {
        if {![dict exists $track $net]} continue
        set yt [dict get $track $net]
        r m2 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3}] [expr {$yt + 0.2}]
        v via2 $x $yt 0.15 0.15
    }

    # the first track carries the row's own nets: input, selects and output
    set sel [dict get $reach SEL]; set selb [dict get $reach SELB]
    pin [expr {$P ? "INP" : "INN"}] [expr {$P ? 1 : 2}] m2 -59.0 31.6 [expr {[tcl::mathfunc::max {*}[dict get $reach INP]] + 0.3}] 32.0
    pin [expr {$P ? "SELN" : "SELP"}] [expr {$P ? 12 : 10}] m2 [expr {$sel - 0.4}] 31.6 [expr {$sel + 0.4}] 32.0
    pin [expr {$P ? "SELPB" : "SELNB"}] [expr {$P ? 11 : 13}] m2 [expr {$selb - 0.4}] 31.6 [expr {$selb + 0.4}] 32.0
    r m2 [expr {[tcl::mathfunc::min {*}[dict get $reach OUT]] - 0.3}] 31.6 53.0 32.0
    pin [expr {$P ? "OUTP" : "OUTN"}] [expr {$P ? 3 : 4}] m2 52.4 31.6 53.0 32.0

    # top plate switch to VCMI beside the summing strap exit
    lassign [transistor [expr {$P ? "XM9" : "XM10"}] mdac_sc_n3x1 3 0.13 1 47 4.5 45.685 49.5] yg yd ys
    r m3 45.485 0.75 45.885 [expr {$yd + 0.2}]
    v via2 45.685 $yd 0.15 0.15
    v via3 45.685 0.9 0.15 0.15
    r m2 49.3 0 49.7 $ys
    r m2 46.8 [expr {$yg - 0.2}] 50.7 [expr {$yg + 0.2}]
    r m2 50.3 0 50.7 $yg
    r m1 47.2 6.55 47.7 21.5
}

half 1
half -1
set mirror 1

pin VCMI 9 m2 49.3 -0.4 49.7 0.4
pin PHSE 18 m2 50.3 -0.4 50.7 0.4
pin PHSEB 19 m2 51.6 6.0 52.4 6.8

# mid-code short between the two sampling capacitors, on the centre line
lassign [transistor XM19 mdac_sc_n4x2 4 0.5 2 -45 0 -47 -47] yg19 yd19 ys19
lassign [transistor XM20 mdac_sc_p2x4 2 0.13 4 -50 0 -47 -47] yg20 yd20 ys20
r m3 -47.2 [expr {$yd20 - 0.2}] -46.8 20.5
r m3 -47.2 -20.5 -46.8 [expr {$ys20 + 0.2}]
foreach y [list $yd19 $yd20 $ys19 $ys20 20.2 -20.2] {v via2 -47.0 $y 0.15 0.15}
r m2 -47.2 $yd20 -46.8 $yd19
r m2 -47.2 $ys20 -46.8 $ys19
pin SELZ 14 m2 -45.2 [expr {$yg19 - 0.2}] -44.8 [expr {$yg19 + 0.2}]
pin SELZB 15 m2 -50.2 [expr {$yg20 - 0.2}] -49.8 [expr {$yg20 + 0.2}]

# their rings: XM19 to VSS, XM20 to VDD, in M2 under the left lines
foreach {x y yw xl} {-43.61 -2.59 -3.6 -58.0 -48.47 -1.59 -2.8 -57.2} {
    v m1 $x $y 0.15 0.15
    v via1 $x $y
    r m2 [expr {$x - 0.2}] [expr {$yw - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    r m2 [expr {$xl - 0.2}] [expr {$yw - 0.2}] $x [expr {$yw + 0.2}]
    v via2 $xl $yw 0.15 0.15
}

select top cell
gds write mdac_sc.gds
quit -noprompt
