# Gain booster for the NMOS cascodes: PMOS input pair, NMOS mirror, MIM over the tail

proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params \
        {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}]
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc horizontal {layer y x1 x2 {half 0.15}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vertical {layer x y1 y2 {half 0.15}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# via1 lands on a generator strip or a bar, so only its metal2 is drawn
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc via {cut lower upper x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc tie {diffusion contact y} {
    rect $diffusion -7.6 [expr {$y - 0.3}] 7.6 [expr {$y + 0.3}]
    rect $contact -7.45 [expr {$y - 0.15}] 7.45 [expr {$y + 0.15}]
    rect m1 -8.0 [expr {$y - 0.25}] 8.0 [expr {$y + 0.25}]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
}

# Devices. Generator w is one finger. A gate contacted on one side only shifts the
# device 0.095 um away from that side.
device booster_n_tail sg13_lv_pmos {w 6 l 0.8 nf 8 topc 0 botc 1}
device booster_n_pair sg13_lv_pmos {w 4 l 1 nf 8 topc 1 botc 1}
device booster_n_pair_dummy sg13_lv_pmos {w 4 l 1 nf 1 topc 1 botc 1}
device booster_n_mirror sg13_lv_nmos {w 4 l 1.5 nf 2 topc 1 botc 0}
device booster_n_mirror_dummy sg13_lv_nmos {w 4 l 1.5 nf 1 topc 1 botc 0}
load booster_n_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 9 l 9 doports 0}]

load booster_n -silent

# Row origins. The pair's IN gate bar sits 0.235 um above the mirror dummies' plates, both wide over a
# 1.6 um run, where M1.e asks 0.22 um.
set y_mirror 2.8
set y_pair 8.02
set y_tail 14.25
set y_vdd 18.15
set y_cap 15.6

# Substrate and well ties
tie psd psc 0
rect nwell -8.0 [expr {$y_pair - 2.45}] 8.0 [expr {$y_vdd + 0.6}]
tie nsd nsc $y_vdd

# Mirror: XM4 on the left (DIODE), XM5 on the right (OUT), shared VSS source
place booster_n_mirror 0 $y_mirror
vertical m1 0 0 [expr {$y_mirror - 2.025}] 0.13
set y_gate [expr {$y_mirror + 2.045}]
rect m1 -2.01 $y_gate 1.67 [expr {$y_gate + 0.16}]
rect m1 -2.01 [expr {$y_mirror + 1.835}] -1.75 $y_gate
via1 -1.88 [expr {$y_mirror + 1.0}]
via1 1.88 [expr {$y_mirror + 1.0}]
via via2 m2 m3 1.88 [expr {$y_mirror + 1.0}]

# mirror dummies shorted under one metal1 plate to VSS
foreach x {-3.42 3.42} {
    place booster_n_mirror_dummy $x $y_mirror
    rect m1 [expr {$x - 1.07}] [expr {$y_mirror - 2.025}] [expr {$x + 1.07}] [expr {$y_gate + 0.16}]
    vertical m1 $x 0 [expr {$y_mirror - 2.025}] 0.3
}

# Input pair, eight fingers on one diffusion: A B B A A B B A, where A is XM2 (REF,
# DIODE) and B is XM3 (IN, OUT). Sources on the odd strips, A drains on strips 0, 4
# and 8, B drains on strips 2 and 6.
place booster_n_pair 0 $y_pair
set y_track_tail [expr {$y_pair + 1.35}]
set y_track_out [expr {$y_pair + 0.45}]
set y_track_diode [expr {$y_pair - 0.45}]
horizontal m2 $y_track_tail -4.39 4.39
horizontal m2 $y_track_out -3.01 6.75
horizontal m2 $y_track_diode -5.77 5.77
foreach j {0 1 2 3 4 5 6 7 8} {
    set x [expr {-5.52 + 1.38 * $j}]
    switch -- [expr {$j % 4}] {
        0 { via1 $x $y_track_diode }
        2 { via1 $x $y_track_out }
        default { via1 $x $y_track_tail }
    }
}

# gates: A joined above the pair, B below
set y_ref [expr {$y_pair + 2.52}]
set y_in [expr {$y_pair - 2.78}]
rect m1 -5.31 $y_ref 5.31 [expr {$y_ref + 0.26}]
rect m1 -1.17 [expr {$y_pair + 2.14}] 1.17 [expr {$y_ref + 0.1}]
foreach x {-4.83 4.83} { rect m1 [expr {$x - 0.48}] [expr {$y_pair + 2.14}] [expr {$x + 0.48}] [expr {$y_ref + 0.1}] }
rect m1 -3.93 $y_in 3.93 [expr {$y_in + 0.26}]
foreach x {-2.76 2.76} { rect m1 [expr {$x - 1.17}] [expr {$y_in + 0.1}] [expr {$x + 1.17}] [expr {$y_pair - 2.14}] }

# pair dummies shorted under one metal1 plate, strapped up to VDD
foreach x {-6.72 6.72} {
    place booster_n_pair_dummy $x $y_pair
    rect m1 [expr {$x - 0.82}] [expr {$y_pair - 2.3}] [expr {$x + 0.82}] [expr {$y_pair + 2.3}]
    vertical m1 $x [expr {$y_pair + 2.3}] $y_vdd 0.3
}

# DIODE and OUT down to the mirror
vertical m2 -1.88 [expr {$y_mirror + 1.0}] $y_track_diode
vertical m3 1.88 [expr {$y_mirror + 1.0}] $y_track_out
via via2 m2 m3 1.88 $y_track_out

# Tail: sources on the even strips up to VDD, drains on the odd strips to TAIL
place booster_n_tail 0 $y_tail
set y_bias [expr {$y_tail - 3.205}]
rect m1 -4.51 $y_bias 5.55 [expr {$y_bias + 0.16}]
rect m1 5.05 $y_bias 5.55 [expr {$y_bias + 0.31}]
set y_track [expr {$y_tail - 2.0}]
horizontal m2 $y_track -3.79 3.79
foreach j {0 1 2 3 4 5 6 7 8} {
    set x [expr {-4.72 + 1.18 * $j}]
    if {$j % 2} {
        via1 $x $y_track
    } else {
        vertical m1 $x [expr {$y_tail + 3.025}] $y_vdd 0.13
    }
}
vertical m2 0 $y_track_tail $y_track

# Capacitor over the tail, clear of the pair: top plate OUT, bottom plate VSS
place booster_n_cap 0 $y_cap
rect m6 3.9 [expr {$y_cap - 0.82}] 7.3 [expr {$y_cap + 0.82}]
rect m5 5.45 [expr {$y_cap - 1.4}] 7.4 [expr {$y_cap + 0.41}]
rect via5 6.19 [expr {$y_cap - 0.31}] 6.81 [expr {$y_cap + 0.31}]
set y_tap [expr {$y_cap - 1.0}]
via via4 m4 m5 6.5 $y_tap
via via3 m3 m4 6.5 $y_tap
vertical m3 6.5 $y_track_out $y_tap
via via2 m2 m3 6.5 $y_track_out

# VSS up the left edge in Metal5 to the bottom plate
rect m5 -7.8 -0.3 -6.0 [expr {$y_cap - 4.1}]
rect m5 -7.8 [expr {$y_cap - 5.1}] -5.0 [expr {$y_cap - 4.1}]
via1 -6.9 0
via via2 m2 m3 -6.9 0
via via3 m3 m4 -6.9 0
via via4 m4 m5 -6.9 0

# Ports
via1 -3.7 [expr {$y_in + 0.13}]
horizontal m2 [expr {$y_in + 0.13}] -8.0 -3.45
via1 -4.83 [expr {$y_ref + 0.13}]
horizontal m2 [expr {$y_ref + 0.13}] -8.0 -4.58
via1 5.3 [expr {$y_bias + 0.16}]
horizontal m2 [expr {$y_bias + 0.16}] 5.05 8.0
pin VSS m1 -7.8 0
pin VDD m1 -7.8 $y_vdd
pin IN m2 -7.8 [expr {$y_in + 0.13}]
pin REF m2 -7.8 [expr {$y_ref + 0.13}]
pin VBP m2 7.8 [expr {$y_bias + 0.16}]
pin OUT m3 6.5 [expr {$y_track_out + 1.0}]

gds write booster_n.gds
quit -noprompt
