# StrongARM comparator, mirrored about x = 0

proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params \
        {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}]
}

proc place {name x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name $orient child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc horizontal {layer y x1 x2} { rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc vertical {layer x y1 y2 {half 0.15}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# via1 lands on a generator strip or pad, so only its metal2 is drawn
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc tie {diffusion contact y} {
    rect $diffusion -7.45 [expr {$y - 0.3}] 7.45 [expr {$y + 0.3}]
    rect $contact -7.3 [expr {$y - 0.15}] 7.3 [expr {$y + 0.15}]
    rect m1 -7.75 [expr {$y - 0.25}] 7.75 [expr {$y + 0.25}]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
}

# Devices. Generator w is one finger; NMOS gates are contacted on top, PMOS gates below.
device comparator_tail4 sg13_lv_nmos {w 3 l 0.5 nf 4 topc 1 botc 0}
device comparator_tail2 sg13_lv_nmos {w 3 l 0.5 nf 2 topc 1 botc 0}
device comparator_pair sg13_lv_nmos {w 3 l 0.4 nf 2 topc 1 botc 0}
device comparator_dummy sg13_lv_nmos {w 3 l 0.4 nf 1 topc 1 botc 0}
device comparator_latn sg13_lv_nmos {w 3 l 0.25 nf 2 topc 1 botc 0}
device comparator_invn sg13_lv_nmos {w 1 l 0.13 nf 1 topc 1 botc 0}
device comparator_latp sg13_lv_pmos {w 2 l 0.13 nf 1 topc 0 botc 1}
device comparator_rstx sg13_lv_pmos {w 1 l 0.13 nf 1 topc 0 botc 1}
device comparator_rstd sg13_lv_pmos {w 0.5 l 0.13 nf 1 topc 0 botc 1}

load comparator -silent

# Row origins and channel tracks
set y_tail 2.3
set y_signal 6.1
set y_reference 10.4
set y_tie 13.4
set y_latch 15.7
set y_pmos 19.7
set y_vdd [expr {$y_pmos + 1.8}]
set y_low [expr {$y_latch + 2.1}]
set y_high [expr {$y_latch + 2.65}]
set y_clock [expr {$y_tail + 1.695}]

# Substrate and well ties
tie psd psc 0
tie psd psc $y_tie
rect m1 -7.75 0 -7.45 $y_tie
rect m1 7.45 0 7.75 $y_tie
rect nwell -7.75 [expr {$y_latch + 2.2}] 7.75 [expr {$y_vdd + 0.6}]
tie nsd nsc $y_vdd

# Tails: XM1 in the middle, XM2 split on both sides. TAILS and TAILR take the inner
# columns, the VSS columns run down to the rail.
place comparator_tail4 0 $y_tail
place comparator_tail2 -3.28 $y_tail
place comparator_tail2 3.28 $y_tail
foreach x {-4.16 -2.40 -1.76 0 1.76 2.40 4.16} { vertical m1 $x 0 [expr {$y_tail - 1.525}] 0.13 }
horizontal m2 [expr {$y_tail + 0.75}] -1.13 1.13
foreach x {-0.88 0.88} { via1 $x [expr {$y_tail + 0.75}] }
horizontal m2 [expr {$y_tail + 0.15}] -3.53 3.53
foreach x {-3.28 3.28} { via1 $x [expr {$y_tail + 0.15}] }

# tail gates on CLK
rect m1 -1.55 [expr {$y_tail + 1.545}] 1.55 [expr {$y_tail + 1.705}]
foreach x {-3.28 3.28} { rect m1 [expr {$x - 0.67}] [expr {$y_tail + 1.545}] [expr {$x + 0.67}] [expr {$y_tail + 1.705}] }
horizontal m2 $y_clock -7.75 6.25
foreach x {-3.28 0 3.28} {
    rect m1 [expr {$x - 0.15}] [expr {$y_tail + 1.545}] [expr {$x + 0.15}] [expr {$y_tail + 1.845}]
    via1 $x $y_clock
}

# Signal pair and reference pair: ABBA units share their drain in the middle, A feeds DA,
# B feeds DB, dummies at both ends. The tail tracks above and below keep the two drain
# tracks in the same surroundings and away from the gate buses. With a drain track next
# to the gate buses the extracted offset was 9 mV.
foreach {y strap} [list $y_signal down $y_reference up] {
    foreach x {-3.3 -1.1 1.1 3.3} { place comparator_pair $x $y }
    foreach y_track [list [expr {$y + 0.75}] [expr {$y - 1.05}]] {
        horizontal m2 $y_track -4.75 4.75
        foreach x {-4.08 -2.52 -1.88 -0.32 0.32 1.88 2.52 4.08} { via1 $x $y_track }
    }
    horizontal m2 [expr {$y + 0.15}] -4.75 4.75
    foreach x {-3.3 3.3} { via1 $x [expr {$y + 0.15}] }
    horizontal m2 [expr {$y - 0.45}] -4.75 4.75
    foreach x {-1.1 1.1} { via1 $x [expr {$y - 0.45}] }
    via2 -4.5 [expr {$y + 0.15}]
    via2 4.5 [expr {$y - 0.45}]

    # gates: A on the lower bus, B on the upper bus
    horizontal m2 [expr {$y + 1.695}] -7.75 7.75
    horizontal m2 [expr {$y + 2.25}] -7.75 7.75
    foreach x {-3.3 3.3} {
        rect m1 [expr {$x - 0.57}] [expr {$y + 1.545}] [expr {$x + 0.57}] [expr {$y + 1.705}]
        rect m1 [expr {$x - 0.15}] [expr {$y + 1.545}] [expr {$x + 0.15}] [expr {$y + 1.845}]
        via1 $x [expr {$y + 1.695}]
    }
    foreach x {-1.1 1.1} {
        rect m1 [expr {$x - 0.57}] [expr {$y + 1.545}] [expr {$x + 0.57}] [expr {$y + 1.705}]
        rect m1 [expr {$x - 0.15}] [expr {$y + 1.545}] [expr {$x + 0.15}] [expr {$y + 2.4}]
        via1 $x [expr {$y + 2.25}]
    }

    # dummies shorted under one metal1 plate to VSS
    foreach x {-5.11 5.11} {
        place comparator_dummy $x $y
        rect m1 [expr {$x - 0.52}] [expr {$y - 1.525}] [expr {$x + 0.52}] [expr {$y + 1.705}]
        if {$strap eq "down"} {
            vertical m1 $x 0 [expr {$y - 1.525}] 0.25
        } else {
            vertical m1 $x [expr {$y + 1.705}] $y_tie 0.25
        }
    }
}

# TAILS and TAILR up from the tails
via2 0 [expr {$y_tail + 0.75}]
via2 0 [expr {$y_signal - 1.05}]
vertical m3 0 [expr {$y_tail + 0.75}] [expr {$y_signal - 1.05}]
foreach x {-2.2 2.2} {
    via2 $x [expr {$y_tail + 0.15}]
    via2 $x [expr {$y_reference - 1.05}]
    vertical m3 $x [expr {$y_tail + 0.15}] [expr {$y_reference - 1.05}]
}

# Latch and output stage, left half (side -1) and its mirror
foreach side {-1 1} orient {0 h} {
    set latch [expr {2.0 * $side}]
    set drain_spine [expr {4.5 * $side}]
    set node_spine [expr {2.855 * $side}]
    set clock_spine [expr {6.0 * $side}]
    set inverter [expr {7.0 * $side}]
    set output_spine [expr {7.255 * $side}]

    # cross-coupled NMOS, drains to XA (XB), source to DA (DB)
    place comparator_latn $latch $y_latch
    horizontal m2 [expr {$y_latch + 0.75}] [expr {$node_spine + 0.25 * $side}] [expr {$latch - 0.88 * $side}]
    via1 [expr {$latch - 0.63}] [expr {$y_latch + 0.75}]
    via1 [expr {$latch + 0.63}] [expr {$y_latch + 0.75}]
    via2 $node_spine [expr {$y_latch + 0.75}]
    horizontal m2 [expr {$y_latch - 0.95}] $drain_spine $latch
    via1 $latch [expr {$y_latch - 0.95}]
    via2 $drain_spine [expr {$y_latch - 0.95}]

    # cross-coupled and reset PMOS, drains on one track, sources up to VDD
    place comparator_latp $latch $y_pmos $orient
    place comparator_rstx [expr {3.2 * $side}] $y_pmos $orient
    place comparator_rstd [expr {4.245 * $side}] $y_pmos $orient
    set y_drain [expr {$y_pmos + 0.095}]
    horizontal m2 $y_drain [expr {2.255 * $side}] [expr {3.455 * $side}]
    foreach x {2.255 3.455} { via1 [expr {$x * $side}] $y_drain }
    via2 $node_spine $y_drain
    via1 $drain_spine $y_drain
    via2 $drain_spine $y_drain
    vertical m3 $drain_spine [expr {$y_signal + ($side < 0 ? 0.15 : -0.45)}] $y_drain
    vertical m3 $node_spine [expr {$y_latch + 0.75}] $y_drain
    foreach x {1.745 2.945 3.99} top {1.025 0.525 0.275} {
        vertical m1 [expr {$x * $side}] [expr {$y_pmos + $top}] $y_vdd 0.13
    }

    # gates: latch pair joined through one metal1 column, resets on CLK
    rect m1 [expr {$latch - 0.445}] [expr {$y_latch + 1.545}] [expr {$latch + 0.445}] [expr {$y_latch + 1.705}]
    vertical m1 $latch [expr {$y_latch + 1.545}] [expr {$y_pmos - 1.045}] 0.13
    via1 $latch $y_high
    foreach x {3.2 4.245} top {0.545 0.295} {
        vertical m1 [expr {$x * $side}] [expr {$y_high - 0.15}] [expr {$y_pmos - $top}] 0.13
        via1 [expr {$x * $side}] $y_high
    }
    horizontal m2 $y_high [expr {2.95 * $side}] [expr {6.25 * $side}]
    via2 $clock_spine $y_high
    via2 $clock_spine $y_clock
    vertical m3 $clock_spine $y_clock $y_high

    # output inverter at the edge
    place comparator_invn $inverter [expr {$y_latch + 1.0}] $orient
    place comparator_rstx $inverter $y_pmos $orient
    vertical m1 $inverter [expr {$y_latch + 1.545}] [expr {$y_pmos - 0.545}] 0.13
    via1 $inverter $y_low
    vertical m1 [expr {6.745 * $side}] $y_tie [expr {$y_latch + 0.475}] 0.13
    vertical m1 [expr {6.745 * $side}] [expr {$y_pmos + 0.525}] $y_vdd 0.13
    foreach y [list [expr {$y_latch + 0.905}] $y_drain] {
        via1 $output_spine $y
        via2 $output_spine $y
    }
    vertical m3 $output_spine [expr {$y_latch + 0.905}] $y_drain
    via2 $node_spine $y_low
}

# Cross-coupling channel: XA runs low on the left and high on the right, XB the mirror
horizontal m2 $y_low -7.25 0.15
vertical m2 0 $y_low $y_high
horizontal m2 $y_high -0.15 2.25
horizontal m2 $y_high -2.25 -0.4
horizontal m2 $y_low 0.4 7.25
via2 -0.65 $y_high
via2 0.65 $y_low
horizontal m3 $y_high -0.8 0.8
vertical m3 0.65 $y_low $y_high

# Ports
pin VSS m1 -7.6 0
pin VDD m1 -7.6 $y_vdd
pin CLK m2 -7.6 $y_clock
pin INP m2 -7.6 [expr {$y_signal + 1.695}]
pin INN m2 7.6 [expr {$y_signal + 2.25}]
pin REFN m2 -7.6 [expr {$y_reference + 1.695}]
pin REFP m2 7.6 [expr {$y_reference + 2.25}]
pin OUTP m3 -7.255 [expr {$y_pmos - 1.5}]
pin OUTN m3 7.255 [expr {$y_pmos - 1.5}]

gds write comparator.gds
quit -noprompt
