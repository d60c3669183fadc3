# Gain booster for the PMOS cascodes: NMOS input pair, PMOS mirror, source follower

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

proc pin {name layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
}

# Devices. Generator w is one finger. A gate contacted on one side only shifts the
# device 0.095 um away from that side.
device booster_p_bias sg13_lv_nmos {w 8 l 2 nf 4 topc 1 botc 0}
device booster_p_upper sg13_lv_nmos {w 2 l 3 nf 2 topc 1 botc 0}
device booster_p_upper_dummy sg13_lv_nmos {w 2 l 3 nf 1 topc 1 botc 0}
device booster_p_lower sg13_lv_nmos {w 2 l 3 nf 2 topc 0 botc 1}
device booster_p_lower_dummy sg13_lv_nmos {w 2 l 3 nf 1 topc 0 botc 1}
device booster_p_mirror sg13_lv_pmos {w 8 l 1 nf 4 topc 0 botc 1}
device booster_p_mirror_dummy sg13_lv_pmos {w 8 l 1 nf 1 topc 0 botc 1}
device booster_p_follower sg13_lv_nmos {w 10 l 0.5 nf 2 topc 0 botc 1}
load booster_p_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 8 l 8 doports 0}]

load booster_p -silent

# Row origins
set x_bias 2.13
set y_bias 4.9
set y_cap 4.3
set y_lower 11.2
set y_upper 13.93
set x_mirror -1.3
set y_mirror 20.25
set x_follower 5.6
set y_follower 21.25
set y_vdd 27.65

# Substrate ties: the bottom row, and both edges beside the top row, joined by
# metal1 columns that also hold the pair dummies
rect psd -7.27 -0.3 7.27 0.3
rect psc -7.12 -0.15 7.12 0.15
rect m1 -7.42 -0.25 7.42 0.25
foreach x {-7.17 7.17} {
    rect psd [expr {$x - 0.25}] 16.0 [expr {$x + 0.25}] 26.6
    rect psc [expr {$x - 0.1}] 16.15 [expr {$x + 0.1}] 26.45
    vertical m1 $x 0 26.6 0.25
}

# Well and its tie across the top
rect nwell -6.5 15.8 3.9 28.3
rect nwell -7.42 27.0 7.42 28.3
rect nsd -7.07 [expr {$y_vdd - 0.3}] 7.07 [expr {$y_vdd + 0.3}]
rect nsc -6.92 [expr {$y_vdd - 0.15}] 6.92 [expr {$y_vdd + 0.15}]
rect m1 -7.42 [expr {$y_vdd - 0.25}] 7.42 [expr {$y_vdd + 0.25}]

# Tail XM1 (left two fingers) and sink XM7 (right two fingers) on one diffusion:
# VSS, TAIL, VSS, OUT, VSS. All four gates on VBN.
place booster_p_bias $x_bias $y_bias
foreach j {0 2 4} { vertical m1 [expr {$x_bias - 4.76 + 2.38 * $j}] 0 [expr {$y_bias - 4.025}] 0.13 }
set y_gate [expr {$y_bias + 4.045}]
rect m1 -3.45 $y_gate [expr {$x_bias + 4.55}] [expr {$y_gate + 0.16}]
rect m1 -3.45 $y_gate -2.95 [expr {$y_gate + 0.26}]
set y_drain [expr {$y_bias + 2.0}]
set x_tail [expr {$x_bias - 2.38}]
set x_sink [expr {$x_bias + 2.38}]
via1 $x_tail $y_drain
via via2 m2 m3 $x_tail $y_drain
via1 $x_sink $y_drain
horizontal m2 $y_drain $x_sink 6.3
via via2 m2 m3 6.3 $y_drain

# Capacitor over the tail and sink: bottom plate VSS from the tie, top plate AMP
# tapped above the plate
place booster_p_cap $x_bias $y_cap
via1 1.2 0
via via2 m2 m3 1.2 0
via via3 m3 m4 1.2 0
via via4 m4 m5 1.2 0
rect m6 3.0 7.9 4.75 10.25
rect m5 3.0 9.2 4.6 10.0
rect via5 3.79 9.29 4.41 9.91
via via4 m4 m5 3.38 9.6
via via3 m3 m4 3.38 9.6

# Input pair, cross-coupled over two rows: the upper row is A B, the lower row B A,
# where A is XM2 (REF, DIODE) and B is XM3 (IN, AMP). TAIL is the middle strip of
# both rows. Each row carries a DIODE and an AMP track across its whole width.
place booster_p_upper 0 $y_upper
place booster_p_lower 0 $y_lower
set y_center_upper [expr {$y_upper - 0.095}]
set y_center_lower [expr {$y_lower + 0.095}]
foreach y [list [expr {$y_center_upper + 0.45}] [expr {$y_center_upper - 0.45}] \
               [expr {$y_center_lower + 0.45}] [expr {$y_center_lower - 0.45}]] {
    horizontal m2 $y -3.63 3.63
}
via1 -3.38 [expr {$y_center_upper + 0.45}]
via via2 m2 m3 -3.38 [expr {$y_center_upper + 0.45}]
via1 3.38 [expr {$y_center_upper - 0.45}]
via via2 m2 m3 3.38 [expr {$y_center_upper - 0.45}]
via1 -3.38 [expr {$y_center_lower + 0.45}]
via via2 m2 m3 3.38 [expr {$y_center_lower + 0.45}]
via1 3.38 [expr {$y_center_lower - 0.45}]
via via2 m2 m3 -3.38 [expr {$y_center_lower - 0.45}]

# TAIL joined between the rows and taken down to the tail
set y_join [expr {($y_lower + 1.025 + $y_upper - 1.025) / 2.0}]
vertical m1 0 [expr {$y_lower + 1.025}] [expr {$y_upper - 1.025}] 0.13
via1 0 $y_join
via via2 m2 m3 0 $y_join
vertical m3 0 $y_drain $y_join

# gates below the lower row: IN in metal1 to the left, REF in metal2 to the right
set y_pad [expr {$y_lower - 1.205}]
rect m1 -2.0 [expr {$y_pad - 0.22}] -1.4 $y_pad
rect m1 -5.83 [expr {$y_pad - 0.48}] -1.4 [expr {$y_pad - 0.22}]
via1 -5.58 [expr {$y_pad - 0.35}]
rect m1 1.44 [expr {$y_pad - 0.1}] 1.94 [expr {$y_pad + 0.16}]
via1 1.69 [expr {$y_pad + 0.03}]
horizontal m2 [expr {$y_pad + 0.03}] 1.44 5.83

# gates above the upper row: IN in metal2 to the left, REF in metal1 over it to the right
set y_pad [expr {$y_upper + 1.045}]
rect m1 1.44 $y_pad 1.94 [expr {$y_pad + 0.26}]
via1 1.69 [expr {$y_pad + 0.13}]
horizontal m2 [expr {$y_pad + 0.13}] -5.83 1.94
rect m1 -2.0 [expr {$y_pad + 0.16}] -1.4 [expr {$y_pad + 0.48}]
rect m1 -2.0 [expr {$y_pad + 0.48}] 5.83 [expr {$y_pad + 0.74}]
via1 5.58 [expr {$y_pad + 0.61}]

# IN and REF risers over the dummies
vertical m2 -5.58 [expr {$y_lower - 1.555}] [expr {$y_upper + 1.175}]
vertical m2 5.58 [expr {$y_lower - 1.175}] [expr {$y_upper + 1.655}]

# pair dummies: both rows under one metal1 plate, joined to the VSS columns
foreach x {-5.58 5.58} side {-1 1} {
    place booster_p_upper_dummy $x $y_upper
    place booster_p_lower_dummy $x $y_lower
    rect m1 [expr {3.76 * $side}] [expr {$y_lower - 1.205}] [expr {7.42 * $side}] [expr {$y_upper + 1.205}]
}

# Mirror, four fingers on one diffusion: XM4 XM5 XM5 XM4 with DIODE, VDD, AMP,
# VDD, DIODE strips. Gates joined below and tied to the DIODE strips.
place booster_p_mirror $x_mirror $y_mirror
set y_gate [expr {$y_mirror - 4.205}]
set y_strip [expr {$y_mirror - 3.835}]
rect m1 [expr {$x_mirror - 2.89}] $y_gate [expr {$x_mirror + 2.89}] [expr {$y_gate + 0.16}]
foreach dx {-2.76 2.76} {
    rect m1 [expr {$x_mirror + $dx - 0.13}] $y_gate [expr {$x_mirror + $dx + 0.13}] $y_strip
}
foreach dx {-1.38 1.38} {
    vertical m1 [expr {$x_mirror + $dx}] [expr {$y_mirror + 4.025}] $y_vdd 0.13
}
rect m1 -3.63 [expr {$y_gate - 0.1}] -3.13 [expr {$y_gate + 0.16}]
via1 -3.38 [expr {$y_gate + 0.03}]
via via2 m2 m3 -3.38 [expr {$y_gate + 0.03}]
vertical m3 -3.38 [expr {$y_center_lower - 0.45}] [expr {$y_gate + 0.03}]

# mirror dummies shorted under one metal1 plate, strapped up to VDD
foreach dx {-4.05 4.05} {
    set x [expr {$x_mirror + $dx}]
    place booster_p_mirror_dummy $x $y_mirror
    rect m1 [expr {$x - 0.82}] $y_gate [expr {$x + 0.82}] [expr {$y_mirror + 4.025}]
    vertical m1 $x [expr {$y_mirror + 4.025}] $y_vdd 0.3
}

# Source follower XM6: VDD on the outer strips, OUT in the middle
place booster_p_follower $x_follower $y_follower
foreach dx {-0.88 0.88} {
    vertical m1 [expr {$x_follower + $dx}] [expr {$y_follower + 5.025}] $y_vdd 0.13
}
rect m1 4.3 $y_gate [expr {$x_follower + 0.67}] [expr {$y_gate + 0.16}]
rect m1 4.3 [expr {$y_gate - 0.1}] 4.8 [expr {$y_gate + 0.16}]
via1 4.55 [expr {$y_gate + 0.03}]
set y_out [expr {$y_follower - 3.25}]
via1 $x_follower $y_out
horizontal m2 $y_out $x_follower 6.3
via via2 m2 m3 6.3 $y_out
vertical m3 6.3 $y_drain $y_out

# AMP: pair, mirror, follower gate and the top plate on one metal3 riser
set y_amp [expr {$y_mirror - 3.25}]
via1 $x_mirror $y_amp
horizontal m2 $y_amp $x_mirror 3.38
via via2 m2 m3 3.38 $y_amp
horizontal m2 [expr {$y_gate + 0.03}] 3.13 4.8
via via2 m2 m3 3.38 [expr {$y_gate + 0.03}]
vertical m3 3.38 9.6 $y_amp

# Ports
horizontal m2 [expr {$y_bias + 4.175}] -7.42 -2.95
via1 -3.2 [expr {$y_bias + 4.175}]
pin VSS m1 -7.2 0
pin VDD m1 -7.2 $y_vdd
pin IN m2 -5.58 12.5
pin REF m2 5.58 12.5
pin VBN m2 -7.2 [expr {$y_bias + 4.175}]
pin OUT m3 6.3 12.5

gds write booster_p.gds
quit -noprompt
