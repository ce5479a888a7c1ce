drc off
snap internal
load medlar_rcg -silent

# HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc place {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::via3_draw
}

# via stack from m1 to m3
proc stack {x y {half 0.2}} {
    via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {max($half, 0.15)}]
    via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_on {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The kit's draw procedures always paint at the origin, so each device is generated into a
# cell of its own (one for each set of parameters) and placed with its centre on (x, y).
set generated [dict create]

proc device {kind x y parameters} {
    global generated
    set key "$kind $parameters"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$kind {*}$parameters]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $generated $key] child 0 0
}

# MOSFET without its own guard ring. Both rows of gate contacts are always drawn so that
# the device stays centred.
proc mos {kind x y w l nf} {
    device $kind $x $y [list w $w l $l nf $nf guard 0 topc 1 botc 1]
}

# finger pitch of the generator
proc pitch {l} {
    return [expr {$l + 0.29}]
}

# source or drain stripe to an m2 bar
proc stripe_via {x y1 y2} {
    via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# tap strip drawn on its centreline like the kit's guard rings, with m1 over it
proc tap_strip {contact diffusion x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y1 + 0.3}]
        rect mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    } else {
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x1 + 0.3}] [expr {$y2 + 0.3}]
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    }
}

proc ring {contact diffusion x1 y1 x2 y2} {
    tap_strip $contact $diffusion $x1 $y1 $x2 $y1
    tap_strip $contact $diffusion $x1 $y2 $x2 $y2
    tap_strip $contact $diffusion $x1 $y1 $x1 $y2
    tap_strip $contact $diffusion $x2 $y1 $x2 $y2
}

# Gate bar over the contact pads of the fingers between two stripes, above the device or,
# for a negative w, below it. It reaches outer from the device centre.
proc gate_bar {first last y w offset outer} {
    set half [expr {abs($w) / 2.0}]
    set x1 [expr {$first + 0.165}]
    set x2 [expr {$last - 0.165}]
    if {$w > 0} {
        rect m1 $x1 [expr {$y + $half + $offset}] $x2 [expr {$y + $outer}]
    } else {
        rect m1 $x1 [expr {$y - $outer}] $x2 [expr {$y - $half - $offset}]
    }
}

# Shorted dummy: stripes, gate and pads under one m1 plate.
proc dummy_plate {first last y w pad} {
    rect m1 [expr {$first - 0.115}] [expr {$y - $w / 2.0 - $pad}] [expr {$last + 0.115}] [expr {$y + $w / 2.0 + $pad}]
}

proc resistor {kind x y w l nx} {
    device $kind $x $y [list w $w l $l nx $nx guard 0]
}

proc capacitor {x y w l} {
    device sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l]
}

# OUTLINE
set width 104.0
set height 130.0
set nfet_pad 0.39                 ;# gate pad edge above the finger, nfet
set pfet_pad 0.435                ;# the same for a pfet

# SUBSTRATE RING AND TAP BARS
ring psc psd 0 0 $width $height
tap_strip psc psd 0 15.6 $width 15.6
tap_strip psc psd 0 37.0 $width 37.0
tap_strip psc psd 0 60.3 $width 60.3
tap_strip psc psd 0 91.3 $width 91.3

# DEGENERATION RESISTORS
# Thirteen 2.85 x 7.5 strips in one row: a dummy at each end, and the reference's three
# units (r) spread among the tail's eight (t) as D t t r t t r t t r t t D.
set rx 51.725
set ry 8.0
set unit 3.33
resistor sky130_fd_pr__res_high_po_2p85 $rx $ry 2.85 7.5 13
for {set i 0} {$i < 13} {incr i} {
    set x($i) [expr {$rx + ($i - 6) * $unit}]
}

# tail units: top to the tail source by m3 straps, bottom to the vss bar
rect m2 [expr {$x(0) - 1.4}] [expr {$ry - 5.8}] [expr {$x(12) + 1.4}] [expr {$ry - 3.7}]
foreach i {0 1 2 4 5 7 8 9 10 11 12} {
    via1 [expr {$x($i) - 1.2}] [expr {$ry - 5.65}] [expr {$x($i) + 1.2}] [expr {$ry - 3.85}]
}
foreach i {1 2 4 5 7 8 10 11} {
    via1 [expr {$x($i) - 1.1}] [expr {$ry + 3.9}] [expr {$x($i) + 1.1}] [expr {$ry + 5.6}]
    via2 [expr {$x($i) - 1.1}] [expr {$ry + 3.9}] [expr {$x($i) + 1.1}] [expr {$ry + 5.6}]
    rect m3 [expr {$x($i) - 1.15}] [expr {$ry + 3.85}] [expr {$x($i) + 1.15}] 30.8
}

# end dummies shorted to vss
foreach i {0 12} {
    rect m1 [expr {$x($i) - 1.405}] [expr {$ry - 5.77}] [expr {$x($i) + 1.405}] [expr {$ry + 5.77}]
}

# vss bar down to the ring
foreach i {0 12} {
    rect m2 [expr {$x($i) - 0.6}] -0.3 [expr {$x($i) + 0.6}] [expr {$ry - 3.7}]
    via1 [expr {$x($i) - 0.5}] -0.13 [expr {$x($i) + 0.5}] 0.13
}

# reference string: r3 top is the source, r3 and r6 bottoms meet, r6 and r9 tops meet
via1 [expr {$x(3) - 0.6}] [expr {$ry + 3.9}] [expr {$x(3) + 0.6}] [expr {$ry + 5.6}]
via2 [expr {$x(3) - 0.6}] [expr {$ry + 3.9}] [expr {$x(3) + 0.6}] [expr {$ry + 5.6}]
rect m3 [expr {$x(3) - 0.65}] [expr {$ry + 3.85}] [expr {$x(3) + 0.65}] 26.1
foreach i {3 6} {
    rect m1 [expr {$x($i) - 0.5}] [expr {$ry - 6.7}] [expr {$x($i) + 0.5}] [expr {$ry - 5.7}]
}
rect m1 [expr {$x(3) - 0.5}] [expr {$ry - 6.7}] [expr {$x(6) + 0.5}] [expr {$ry - 6.2}]
foreach i {6 9} {
    rect m1 [expr {$x($i) - 0.5}] [expr {$ry + 5.7}] [expr {$x($i) + 0.5}] [expr {$ry + 6.7}]
}
rect m1 [expr {$x(6) - 0.5}] [expr {$ry + 6.2}] [expr {$x(9) + 0.5}] [expr {$ry + 6.7}]

# TAIL MIRROR
# One continuous diffusion of 55 fingers at one pitch: D D T11 d R d T23 d R d T11 D D, where
# T is the 22.5 x tail, R a finger of the reference and D, d dummies with their gates on vss.
# Every active finger then sits inside the same long diffusion, so the diffusion-length
# stress is the same on both sides of the mirror. The d fingers keep the reference stripes
# apart from the tail's and stand in the schematic as off devices. The pattern is symmetric
# about the middle of the row.
set tp [pitch 1.5]
set ty 26.5
for {set g 0} {$g < 56} {incr g} {
    set s($g) [expr {2.5 + $g * $tp}]
}
mos sky130_fd_pr__nfet_01v8 [expr {($s(0) + $s(55)) / 2.0}] $ty 18 1.5 55

rect m2 [expr {$s(2) - 0.3}] 31.2 [expr {$s(53) + 0.3}] 35.3
rect m2 [expr {$s(2) - 0.3}] 26.75 [expr {$s(53) + 0.3}] 30.9
rect m2 [expr {$s(14) - 0.3}] 22.1 [expr {$s(41) + 0.3}] 26.25
rect m2 [expr {$s(14) - 0.3}] 16.7 [expr {$s(41) + 0.3}] 21.8

# stripes: T_c is mirrored, as is R_b
for {set g 2} {$g <= 13} {incr g} {
    if {($g - 2) % 2 == 0} {stripe_via $s($g) 31.2 35.3} else {stripe_via $s($g) 26.75 30.9}
}
for {set g 16} {$g <= 39} {incr g} {
    if {($g - 16) % 2 == 0} {stripe_via $s($g) 31.2 35.3} else {stripe_via $s($g) 26.75 30.9}
}
for {set g 42} {$g <= 53} {incr g} {
    if {($g - 42) % 2 == 0} {stripe_via $s($g) 26.75 30.9} else {stripe_via $s($g) 31.2 35.3}
}
stripe_via $s(14) 17.5 21.8
stripe_via $s(15) 22.1 26.25
stripe_via $s(40) 22.1 26.25
stripe_via $s(41) 17.5 21.8

# tail gate: top pads of the three T groups, joined in m2 over the reference fingers
foreach {first last} {2 13 16 39 42 53} {
    gate_bar $s($first) $s($last) $ty 18 0.16 9.8
}
rect m2 [expr {$s(2) + 0.2}] 35.6 [expr {$s(53) - 0.2}] 36.35
foreach g {4 10 20 27 34 46 51} {
    via1 [expr {$s($g) - 0.5}] 35.75 [expr {$s($g) + 0.5}] 36.2
}

# reference gate: bottom pads, onto the i_tail bar
foreach g {14 40} {
    gate_bar $s($g) $s([expr {$g + 1}]) $ty -18 0.16 9.7
    via1 [expr {$s($g) + 0.4}] 16.9 [expr {$s($g) + 1.39}] 17.25
}

# end dummies to the ring
# The plate over the outer dummy stops short of the next dummy's pads, which join it by pad
# bars of their own, because a plate edge 0.05 um from a pad breaks the metal 1 spacing.
dummy_plate $s(0) $s(1) $ty 18 $nfet_pad
dummy_plate $s(54) $s(55) $ty 18 $nfet_pad
foreach side {1 -1} {
    rect m1 $s(1) [expr {$side * 9.16 + $ty}] [expr {$s(2) - 0.165}] [expr {$side * 9.39 + $ty}]
    rect m1 [expr {$s(53) + 0.165}] [expr {$side * 9.16 + $ty}] $s(54) [expr {$side * 9.39 + $ty}]
}
rect m1 -0.3 [expr {$ty - 9.39}] $s(0) [expr {$ty + 9.39}]
rect m1 $s(55) [expr {$ty - 9.39}] [expr {$width + 0.3}] [expr {$ty + 9.39}]

# dummies beside the reference: bottom pads to the vss tap strip
foreach g {13 15 39 41} {
    gate_bar $s($g) $s([expr {$g + 1}]) $ty -18 0.16 10.9
}

# tail source straps land on the bar, the r3 strap on the reference source bar
foreach i {1 2 4 5 7 8 10 11} {
    via2 [expr {$x($i) - 1.1}] 27.0 [expr {$x($i) + 1.1}] 30.6
}
via2 [expr {$x(3) - 0.6}] 22.35 [expr {$x(3) + 0.6}] 25.95

# MIRROR OF THE AMPLIFIER
# 5 um fingers, each device in two halves of two, common centroid as Dm A B B A Dm
# (A = XMmirror_in, B = XMmirror_out).
set mp [pitch 1.0]
set my 45.0
for {set h 0} {$h < 16} {incr h} {
    set m($h) [expr {8.0 + $h * $mp}]
}
foreach {first nf} {0 1 2 2 5 2 8 2 11 2 14 1} {
    set last [expr {$first + $nf}]
    mos sky130_fd_pr__nfet_01v8 [expr {($m($first) + $m($last)) / 2.0}] $my 5 1.0 $nf
}
rect m2 -0.3 42.6 [expr {$m(15) + 0.3}] 44.0
rect m2 [expr {$m(2) - 0.3}] 44.3 [expr {$m(13) + 0.3}] 45.7
rect m2 [expr {$m(2) - 0.3}] 46.0 [expr {$m(13) + 0.3}] 47.4
foreach h {0 1 3 6 9 12 14 15} {stripe_via $m($h) 42.6 44.0}
foreach h {2 4 11 13} {stripe_via $m($h) 44.3 45.7}
foreach h {5 7 8 10} {stripe_via $m($h) 46.0 47.4}
via1 -0.13 42.7 0.13 43.9
dummy_plate $m(0) $m(1) $my 5 $nfet_pad
dummy_plate $m(14) $m(15) $my 5 $nfet_pad

# diode: the gate bar joins the mirror bar through m3 at the left end
gate_bar $m(2) $m(13) $my 5 0.16 3.3
stack 11.2 48.0
rect m3 10.95 44.4 11.45 48.25
via2 11.0 44.5 11.4 45.5

# INPUT DEVICE
# M1 drains on the 8 inner stripes, so the anode takes the outer 9.
set ip [pitch 0.35]
set iy 48.0
set ix 40.0
mos sky130_fd_pr__nfet_01v8_lvt $ix $iy 20 0.35 16
for {set k 0} {$k <= 16} {incr k} {
    set input($k) [expr {$ix + ($k - 8) * $ip}]
}
rect m2 [expr {$input(0) - 0.3}] 38.15 [expr {$input(16) + 0.3}] 47.7
rect m2 [expr {$input(0) - 0.3}] 48.3 [expr {$input(16) + 0.3}] 57.85
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2 == 0} {stripe_via $input($k) 38.15 47.7} else {stripe_via $input($k) 48.3 57.85}
}
gate_bar $input(0) $input(16) $iy 20 0.16 10.8
gate_bar $input(0) $input(16) $iy -20 0.16 10.45

# anode: a wide m3 sheet from the tail drains to the M1 sources, on to the pair
rect m3 35.0 31.3 45.0 47.6
via2 35.2 31.45 44.8 35.1
via2 35.2 38.4 44.8 47.4
rect m3 43.5 47.6 44.7 69.8
via2 43.6 69.3 44.2 69.75

# AMPLIFIER PAIR
# 5 um fingers, each device in two halves: Dp A B B A Dp (A = XM2, B = XM2_ref), in its own
# well on pair_source.
set pp [pitch 0.35]
set py 66.5
set start 8.0
foreach {name nf} {dp1 1 a1 12 b1 12 b2 12 a2 12 dp2 1} {
    set begin($name) $start
    set end($name) [expr {$start + $nf * $pp}]
    mos sky130_fd_pr__pfet_01v8 [expr {($begin($name) + $end($name)) / 2.0}] $py 5 0.35 $nf
    set count($name) $nf
    set start [expr {$end($name) + 2 * $pp}]
}
rect nwell 5.5 61.6 48.9 71.4
ring nsc nsd 6.0 62.1 48.4 70.9
rect m2 5.7 64.1 48.7 65.5
rect m2 [expr {$begin(a1) - 0.3}] 65.8 58.4 67.2
rect m2 [expr {$begin(a1) - 0.3}] 67.5 [expr {$end(a2) + 0.3}] 68.9
via1 5.87 64.2 6.13 65.4
via1 48.27 64.2 48.53 65.4
foreach name {a1 b1 b2 a2} {
    for {set k 0} {$k <= $count($name)} {incr k} {
        set xs [expr {$begin($name) + $k * $pp}]
        if {$k % 2 == 0} {
            stripe_via $xs 64.1 65.5
        } elseif {[string index $name 0] == "a"} {
            stripe_via $xs 65.8 67.2
        } else {
            stripe_via $xs 67.5 68.9
        }
    }
}
foreach name {dp1 dp2} {
    dummy_plate $begin($name) $end($name) $py 5 $pfet_pad
    stripe_via $begin($name) 64.1 65.5
    stripe_via $end($name) 64.1 65.5
}

# gates: the A halves from the top pads, the B halves from the bottom pads
gate_bar $begin(a1) $end(a1) $py 5 0.205 3.35
gate_bar $begin(a2) $end(a2) $py 5 0.205 3.35
rect m2 [expr {$begin(a1) + 0.2}] 69.25 [expr {$end(a2) - 0.2}] 69.8
foreach name {a1 a2} {
    set xc [expr {($begin($name) + $end($name)) / 2.0}]
    via1 [expr {$xc - 2.0}] 69.3 [expr {$xc + 2.0}] 69.75
}
gate_bar $begin(b1) $end(b2) $py -5 0.205 3.35

# the unused pad rows of each half get their own bar
gate_bar $begin(a1) $end(a1) $py -5 0.205 3.0
gate_bar $begin(a2) $end(a2) $py -5 0.205 3.0
gate_bar $begin(b1) $end(b2) $py 5 0.205 3.0

# mirror and amp columns from the nfet mirror
rect m3 19.55 46.05 20.45 67.15
via2 19.6 46.1 20.4 47.3
via2 19.6 65.9 20.4 67.1
rect m3 23.55 44.35 24.45 68.85
via2 23.6 44.4 24.4 45.6
via2 23.6 67.6 24.4 68.8

# BIAS PFETS
# One continuous diffusion of 12 um fingers: D D D T20 D D Mamp_ref D D Mvref D D T20 D D D,
# where T20 is half of Mamp_tail and every D a dummy on vdd. Every device has vdd on both
# outer stripes, so the dummies sit wholly on vdd.
set bp [pitch 0.5]
set by 81.5
set start 8.0
foreach {name nf} {dq1 1 t1 20 ref 2 vref 2 t2 20 dq2 1} {
    set begin($name) $start
    set end($name) [expr {$start + $nf * $bp}]
    set count($name) $nf
    set start [expr {$end($name) + 2 * $bp}]
}
mos sky130_fd_pr__pfet_01v8 [expr {($begin(dq1) + $end(dq2)) / 2.0}] $by 12 0.5 56
rect nwell 5.5 73.1 54.74 89.9
ring nsc nsd 6.0 73.6 54.24 89.4
rect m2 5.7 75.65 54.54 79.2
rect m2 [expr {$begin(t1) - 0.3}] 79.5 [expr {$end(t2) + 0.3}] 83.1
rect m2 [expr {$begin(t1) - 0.3}] 83.4 [expr {$end(t2) + 0.3}] 85.1
rect m2 [expr {$begin(t1) - 0.3}] 85.4 [expr {$end(t2) + 0.3}] 88.4
via1 5.87 75.8 6.13 79.0
via1 54.11 75.8 54.37 79.0
foreach name {t1 ref vref t2} {
    for {set k 0} {$k <= $count($name)} {incr k} {
        set xs [expr {$begin($name) + $k * $bp}]
        if {$k % 2 == 0} {
            stripe_via $xs 75.65 79.2
        } elseif {$name == "ref"} {
            stripe_via $xs 85.4 87.5
        } elseif {$name == "vref"} {
            stripe_via $xs 83.4 85.1
        } else {
            stripe_via $xs 79.5 83.1
        }
    }
}

# end dummies: a plate over the outer one, pad bars over the next two
foreach name {dq1 dq2} {
    dummy_plate $begin($name) $end($name) $by 12 $pfet_pad
    stripe_via $begin($name) 75.65 79.2
    stripe_via $end($name) 75.65 79.2
}
foreach side {1 -1} {
    set y1 [expr {$by + $side * 6.205}]
    set y2 [expr {$by + $side * 6.435}]
    rect m1 $end(dq1) $y1 [expr {$begin(t1) - 0.165}] $y2
    rect m1 [expr {$end(t2) + 0.165}] $y1 $begin(dq2) $y2
}
stripe_via [expr {$end(dq1) + $bp}] 75.65 79.2
stripe_via [expr {$begin(dq2) - $bp}] 75.65 79.2

# dummy pairs between the devices: bottom pads to the n-tap ring, middle stripe to vdd
foreach {left right} {t1 ref ref vref vref t2} {
    gate_bar $end($left) $begin($right) $by -12 0.205 [expr {$by - 73.6}]
    stripe_via [expr {$end($left) + $bp}] 75.65 79.2
}

# gates: one top bar a device, each onto the i_amp bar
foreach name {t1 ref vref t2} {
    gate_bar $begin($name) $end($name) $by 12 0.205 6.85
}
foreach xs {14.0 22.0 38.0 46.0} {
    via1 [expr {$xs - 1.0}] 87.75 [expr {$xs + 1.0}] 88.3
}
foreach name {ref vref} {
    set xc [expr {($begin($name) + $end($name)) / 2.0}]
    via1 [expr {$xc - 0.5}] 87.75 [expr {$xc + 0.5}] 88.3
}

# pair source between the two wells
foreach xs {15.0 36.0} {
    rect m3 [expr {$xs - 1.0}] 64.15 [expr {$xs + 1.0}] 83.05
    via2 [expr {$xs - 0.95}] 64.2 [expr {$xs + 0.95}] 65.4
    via2 [expr {$xs - 0.95}] 79.6 [expr {$xs + 0.95}] 83.0
}

# ANODE REFERENCE
# vref rises from the B gates through the bias row to the filter capacitors and XRref.
stack 27.0 63.47
rect m3 26.6 63.2 27.4 94.0
via2 26.65 83.5 27.35 85.0
rect m3 3.5 93.0 27.4 94.0
resistor sky130_fd_pr__res_high_po_0p35 4.0 111.5 0.35 29 1
rect m3 3.5 93.0 4.5 96.5
stack 4.0 96.0 0.13
rect m1 3.7 126.0 4.3 [expr {$height + 0.3}]
capacitor 26.0 111.5 30 30
capacitor 59.0 111.5 30 30
via3 26.6 93.1 27.4 93.9
rect m4 26.0 93.0 28.0 97.5
rect m4 26.0 93.0 60.0 94.0
rect m4 58.0 93.0 60.0 97.5

# capacitor plates to the top ring
rect m3 10.07 126.0 74.93 [expr {$height + 0.3}]
via2 11.0 129.86 74.0 130.14
via1 11.0 129.87 74.0 130.13

# TAIL GATE FILTER
resistor sky130_fd_pr__res_high_po_0p35 62.0 47.0 0.35 10 1
capacitor 83.0 55.0 30 30

# tail gate: from the m2 strip of the row, to the foot of XRtail and the top of XCtail
via2 62.55 35.7 63.25 36.25
rect m3 62.5 35.65 63.3 42.2
rect m3 61.7 40.2 63.3 41.8
stack 62.0 41.0 0.13
via3 62.5 41.0 63.3 42.0
rect m4 62.3 40.8 68.5 42.2

# i_tail: from its bar up to the head of XRtail
rect m3 60.5 17.0 61.3 53.6
via2 60.55 17.5 61.25 21.5
rect m3 60.5 52.4 62.4 53.6
stack 62.0 53.0 0.13

# capacitor plate to the right side of the ring
rect m3 98.9 39.8 [expr {$width + 0.3}] 70.2
via2 103.86 41.0 104.14 69.0
via1 103.87 41.0 104.13 69.0

# COMPENSATION
resistor sky130_fd_pr__res_high_po_2p85 62.5 81.0 2.85 8 1
capacitor 83.0 83.0 20 20
rect m3 57.2 66.0 58.0 76.4
via2 57.25 66.05 57.95 67.15
rect m3 57.2 75.2 62.3 76.4
via1 61.5 75.3 63.5 76.3
via2 61.5 75.3 63.5 76.3
via1 61.5 85.5 63.5 86.5
via2 61.5 85.5 63.5 86.5
via3 61.5 85.5 63.5 86.5
rect m4 61.3 85.2 73.0 86.8
rect m3 93.9 72.8 [expr {$width + 0.3}] 93.2
via2 103.86 74.0 104.14 92.0
via1 103.87 74.0 104.13 92.0

# PORTS
label_on vss m1 -0.3 -0.3 $width 0.3
label_on vdd m2 5.7 75.65 7.5 79.2
label_on anode m2 [expr {$s(2) - 0.3}] 31.2 [expr {$s(2) + 2.0}] 35.3
label_on drain m2 [expr {$input(0) - 0.3}] 48.3 [expr {$input(16) + 0.3}] 57.85
label_on gate m1 [expr {$input(0) + 0.165}] 58.16 [expr {$input(16) - 0.165}] 58.8
label_on amp m2 50.0 65.8 58.4 67.2
label_on i_tail m2 [expr {$s(14) - 0.3}] 16.7 [expr {$s(14) + 2.0}] 21.8
label_on i_amp m2 [expr {$begin(t1) - 0.3}] 85.4 [expr {$begin(t1) + 2.0}] 88.4

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/medlar_rcg.gds
quit -noprompt
