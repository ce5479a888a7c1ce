drc off
units internal
snap internal
file mkdir build/gds/cells
cellname create medlar_shaper
load medlar_shaper

# PAINT HELPERS
proc to_internal {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.19
    square m4 $x $y 0.19
    square via3 $x $y 0.16
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# DEVICE CELLS
# Each generated cell is saved to build/gds/cells so that its contacts can be read back.
proc device {generator args} {
    global made
    if {[info exists made($generator,$args)]} {
        return $made($generator,$args)
    }
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    set made($generator,$args) $cell
    cellname filepath $cell build/gds/cells
    load $cell
    save
    load medlar_shaper
    return $cell
}

proc contacts {cell type} {
    set file [open build/gds/cells/$cell.mag]
    set rects {}
    set inside 0
    while {[gets $file line] >= 0} {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $type >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $file
    return $rects
}

proc place {cell x y} {
    box values [to_internal $x] [to_internal $y] [to_internal $x] [to_internal $y]
    getcell $cell child 0 0
}

# A MOS unit: source and drain columns, the extent of their metal and the gate contacts on top.
proc mos_unit {generator args} {
    set cell [device $generator {*}$args guard 0 topc 1 botc 0]
    set diffc [expr {[string match *pfet* $generator] ? "pdiffc" : "ndiffc"}]
    set columns {}
    foreach r [contacts $cell $diffc] {
        lappend columns [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set sd_top [expr {[lindex $r 3] + 0.012}]
        set sd_bottom [expr {[lindex $r 1] - 0.012}]
    }
    set gates [contacts $cell polycont]
    set gx1 [tcl::mathfunc::min {*}[lmap r $gates {lindex $r 0}]]
    set gx2 [tcl::mathfunc::max {*}[lmap r $gates {lindex $r 2}]]
    set gy1 [lindex $gates 0 1]
    set gy2 [lindex $gates 0 3]
    return [dict create cell $cell columns [lsort -real $columns] sd_top $sd_top \
        sd_bottom $sd_bottom gx1 $gx1 gx2 $gx2 gy1 $gy1 gy2 $gy2]
}

# Gate bar over the top gate contacts of units placed at x positions xs, row centre y.
proc gate_bar {unit xs y} {
    set columns [dict get $unit columns]
    set x1 [expr {[lindex $xs 0] + min([dict get $unit gx1] - 0.05, [lindex $columns 0] - 0.115)}]
    set x2 [expr {[lindex $xs end] + max([dict get $unit gx2] + 0.05, [lindex $columns end] + 0.115)}]
    set y1 [expr {$y + [dict get $unit gy1] - 0.03}]
    set y2 [expr {$y + [dict get $unit gy2] + 0.4}]
    rect m1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Ties a source or drain column to the gate bar above it.
proc bridge {unit x y column} {
    set xc [expr {$x + [lindex [dict get $unit columns] $column]}]
    rect m1 [expr {$xc - 0.115}] [expr {$y + [dict get $unit sd_top] - 0.01}] \
        [expr {$xc + 0.115}] [expr {$y + [dict get $unit gy1] - 0.02}]
}

proc column_x {unit x column} {
    return [expr {$x + [lindex [dict get $unit columns] $column]}]
}

# Substrate or well ring, measured to the contact centres, with metal1 on both sides.
proc ring {cx cy gw gh diff contact} {
    box values [to_internal $cx] [to_internal $cy] [to_internal $cx] [to_internal $cy]
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diff plus_contact_type $contact sub_type psub \
        viagl 100 viagr 100 full_metal 1]]
    tech unlock *
    sky130::guard_ring $gw $gh $parameters
    tech revert
    return [list [expr {$cx - $gw / 2.0}] [expr {$cx + $gw / 2.0}] \
        [expr {$cy - $gh / 2.0}] [expr {$cy + $gh / 2.0}]]
}

# TRUNKS AND BANDS
# Metal3 trunks run up the left edge, one a net. Metal2 tracks run left to them.
set trunk_nets {vss vdd rt shaped ref replica refdiode i_sink sinkgate refgate sinkdiode sinksource refsource vdd_up}
set trunk_pitch 2.0
foreach net $trunk_nets {
    set trunk_x($net) [expr {1.5 + $trunk_pitch * [lsearch $trunk_nets $net]}]
    set trunk_ys($net) {}
}
set left_edge 28.0

proc track {net y x_right {width 0.6}} {
    global trunk_x trunk_ys
    hwire m2 $y $trunk_x($net) $x_right $width
    via2 $trunk_x($net) $y
    lappend trunk_ys($net) $y
}

# A band is a group of metal2 tracks between two rows, one a net, from its lowest y up.
proc band {name y0 nets} {
    global band_y band_reach
    set k 0
    foreach net $nets {
        set band_y($name,$net) [expr {$y0 + 1.0 * $k}]
        set band_reach($name,$net) 0
        incr k
    }
    return [expr {$y0 + 1.0 * $k}]
}

# Metal1 stub from a pad at (x, y) to the band track of its net.
proc stub {name net x y {width 0.4}} {
    global band_y band_reach
    set yt $band_y($name,$net)
    vwire m1 $x $y $yt $width
    via1 $x $yt
    set band_reach($name,$net) [expr {max($band_reach($name,$net), $x)}]
}

proc finish_band {name} {
    global band_y band_reach
    foreach key [array names band_y $name,*] {
        set net [lindex [split $key ,] 1]
        if {$band_reach($key) > 0} {
            track $net $band_y($key) $band_reach($key) 0.5
        }
    }
}

# RESISTOR ARRAYS
# One generator strip a cell, placed side by side at one pitch with the bodies aligned at the
# bottom, in a substrate ring. The first and the last strip are dummies.
proc res_array {name lengths x y} {
    global arrays pitch
    set k 0
    set top_end $y
    foreach l $lengths {
        set cell [device sky130_fd_pr__res_high_po_2p85 w 2.85 l $l nx 1 guard 0]
        set pads [lsort -real -index 1 [contacts $cell xpolycontact]]
        lassign [lindex $pads 0] bx1 by1 bx2 by2
        lassign [lindex $pads 1] tx1 ty1 tx2 ty2
        set xs [expr {$x + $pitch * $k}]
        set oy [expr {$y + 0.9 - $by1}]
        place $cell $xs $oy
        set arrays($name,$k,x) $xs
        set arrays($name,$k,bottom) [list [expr {$oy + $by1 + 0.1}] [expr {$oy + $by2 - 0.1}]]
        set arrays($name,$k,top) [list [expr {$oy + $ty1 + 0.1}] [expr {$oy + $ty2 - 0.1}]]
        set top_end [expr {max($top_end, $oy + $ty2)}]
        set half [expr {($bx2 - $bx1) / 2.0}]
        incr k
    }
    set arrays($name,count) $k
    set x1 [expr {$x - $half - 0.9}]
    set x2 [expr {$x + $pitch * ($k - 1) + $half + 0.9}]
    set y2 [expr {$top_end + 0.9}]
    ring [expr {($x1 + $x2) / 2.0}] [expr {($y + $y2) / 2.0}] [expr {$x2 - $x1}] [expr {$y2 - $y}] psd psc
    set arrays($name,ring) [list $x1 $y $x2 $y2]
    return $arrays($name,ring)
}

proc repeat {count value} { return [lrepeat $count $value] }

# Dummy strip: both pads to the nearer side of the ring.
proc dummy {name k} {
    global arrays
    lassign $arrays($name,ring) x1 y1 x2 y2
    set x $arrays($name,$k,x)
    set side [expr {$k == 0 ? $x1 : $x2}]
    foreach end {top bottom} {
        lassign $arrays($name,$k,$end) ya yb
        rect m1 [expr {min($x, $side) - 0.115}] [expr {$ya + 0.2}] [expr {max($x, $side) + 0.115}] [expr {$yb - 0.2}]
    }
}

# Ring to a band track: a metal1 stub from the left side of the ring.
proc ring_stub {name band net side} {
    global arrays
    lassign $arrays($name,ring) x1 y1 x2 y2
    set y [expr {$side eq "bottom" ? $y1 + 0.5 : $y2 - 0.5}]
    stub $band $net $x1 $y 0.23
}

# Pad of a strip to a band track: top pads go up, bottom pads go down.
proc pad {name k side band net} {
    global arrays
    set x $arrays($name,$k,x)
    if {$side eq "top"} {
        set y [lindex $arrays($name,$k,top) 0]
    } else {
        set y [lindex $arrays($name,$k,bottom) 1]
    }
    stub $band $net $x $y
}

# Series link between two strips on one side: metal1 for neighbours, a metal2 jumper at a
# level inside the pad height otherwise.
proc link {name k1 k2 side {level 0}} {
    global arrays
    set x1 $arrays($name,$k1,x)
    set x2 $arrays($name,$k2,x)
    lassign $arrays($name,$k1,$side) y1 y2
    if {abs($k2 - $k1) == 1} {
        rect m1 [expr {min($x1, $x2)}] [expr {$y1 + 0.2}] [expr {max($x1, $x2)}] [expr {$y2 - 0.2}]
    } else {
        set y [expr {$y1 + 0.35 + 0.65 * $level}]
        hwire m2 $y $x1 $x2 0.4
        via1 $x1 $y
        via1 $x2 $y
    }
}

# Chain of strips in series, entering the first strip from side first.
proc chain {name strips first {levels {}}} {
    set side $first
    set k 0
    foreach a [lrange $strips 0 end-1] b [lrange $strips 1 end] {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set level [expr {[llength $levels] ? [lindex $levels $k] : 0}]
        link $name $a $b $side $level
        incr k
    }
    # side on which the chain leaves its last strip
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# ROW B: SINK DEGENERATION, R1, R2, C1, GATE FILTERS, MOS CAPACITORS
# Row A strips sit half a pitch off row B, so stubs from the two rows never share an x.
set pitch 3.33
set grid_b [expr {$left_edge + 2.5}]
set grid_a [expr {$grid_b + $pitch / 2.0}]
proc grid {origin x} {
    global pitch
    return [expr {$origin + $pitch * ceil(($x - $origin) / $pitch - 1e-6)}]
}

band band0 1.0 {vss rt shaped i_sink sinkgate refgate}
set row_b 6.5

# One degeneration unit a strip, R S S S S D R S S S S R between dummies: 15 kOhm for the
# diode and the reference leg, 12 kOhm for the sink.
set degeneration {dummy refsource sinksource sinksource sinksource sinksource sinkdiode
    refsource sinksource sinksource sinksource sinksource refsource dummy}
set lengths {}
foreach net $degeneration {
    lappend lengths [expr {$net eq "sinksource" ? 105 : 130.59}]
}
lassign [res_array sink $lengths $grid_b $row_b] sink_x1 sink_y1 sink_x2 sink_y2

# R1 as five units of 127.96 um in series, rt to shaped
lassign [res_array r1 [repeat 7 127.96] [grid $grid_b [expr {$sink_x2 + 3.2}]] $row_b] r1_x1 r1_y1 r1_x2 r1_y2

# R2 as two units of 90.17 um in series, shaped to ref
lassign [res_array r2 [repeat 4 90.17] [grid $grid_b [expr {$r1_x2 + 3.2}]] $row_b] r2_x1 r2_y1 r2_x2 r2_y2

# C1 and the two gate filters share the right column with the MOS capacitors above them
set column_c [expr {$r2_x2 + 2.0}]
set mim [device sky130_fd_pr__cap_mim_m3_1 w 21.36 l 21.36]
set mim_x [expr {$column_c + 11.7}]
set mim_y [expr {$row_b + 3.0 + 10.88}]
place $mim $mim_x $mim_y

# Rsinkf and Rsinkf_ref as six units of 71.99 um each in series, from i_sink
lassign [res_array filter [repeat 14 71.99] [grid $grid_b [expr {$mim_x + 11.7 + 3.2}]] $row_b] filter_x1 filter_y1 filter_x2 filter_y2

set row_b_top [expr {max($sink_y2, $r1_y2)}]
set row_a [band band1 [expr {$row_b_top + 1.5}] {refsource sinksource sinkdiode shaped sinkgate refgate vss ref replica vdd_up}]
set row_a [expr {$row_a + 0.5}]

# ROW B WIRING
foreach name {sink r1 r2 filter} {
    dummy $name 0
    dummy $name [expr {$arrays($name,count) - 1}]
    ring_stub $name band0 vss bottom
}
for {set k 1} {$k <= 12} {incr k} {
    pad sink $k top band1 [lindex $degeneration $k]
    pad sink $k bottom band0 vss
}
pad r1 1 bottom band0 rt
pad r1 5 [chain r1 {1 2 3 4 5} bottom] band1 shaped
pad r2 1 top band1 shaped
pad r2 2 [chain r2 {1 2} top] band1 ref
pad filter 1 bottom band0 i_sink
pad filter 6 [chain filter {1 2 3 4 5 6} bottom] band0 sinkgate
pad filter 7 bottom band0 i_sink
pad filter 12 [chain filter {7 8 9 10 11 12} bottom] band0 refgate

# C1: top plate (metal4) to rt, bottom plate (metal3) to shaped, both down to band0
set plate_bottom [expr {$mim_y - 10.88}]
rect m4 [expr {$mim_x - 9.0}] [expr {$band_y(band0,rt) + 1.0}] [expr {$mim_x - 7.0}] [expr {$mim_y - 10.0}]
via3 [expr {$mim_x - 8.0}] [expr {$band_y(band0,rt) + 1.4}]
vwire m3 [expr {$mim_x - 8.0}] $band_y(band0,rt) [expr {$band_y(band0,rt) + 1.4}] 0.6
via2 [expr {$mim_x - 8.0}] $band_y(band0,rt)
set band_reach(band0,rt) [expr {max($band_reach(band0,rt), $mim_x - 8.0)}]
vwire m3 [expr {$mim_x + 4.0}] $band_y(band0,shaped) [expr {$plate_bottom + 0.5}] 1.0
via2 [expr {$mim_x + 4.0}] $band_y(band0,shaped)
set band_reach(band0,shaped) [expr {max($band_reach(band0,shaped), $mim_x + 4.0)}]

# MOS CAPACITORS
# XCsinkf, XCsinkf_ref, XCref and XCreplica, each in its own substrate ring to keep every
# diffusion near a tap
set cap [mos_unit sky130_fd_pr__nfet_01v8 w 30 l 4 nf 4]
set cap_y [expr {$row_b_top - 18.0}]
set cap_nets {sinkgate refgate ref replica}
set cap_xs {}
foreach k {0 1 2 3} {
    lappend cap_xs [expr {$column_c + 11.0 + 20.5 * $k}]
}
foreach x $cap_xs net $cap_nets {
    place [dict get $cap cell] $x $cap_y
    lassign [gate_bar $cap [list $x] $cap_y] x1 y1 x2 y2
    stub band1 $net [grid $grid_b [expr {$x1 + 1.0}]] $y2
    set cap_ring($net) [ring $x [expr {$cap_y + 0.6}] 19.6 33.6 psd psc]
    lassign $cap_ring($net) cx1 cx2 cy1 cy2
    foreach y [list [expr {$cap_y - 7.0}] [expr {$cap_y + 7.0}]] {
        via1 $cx1 $y
        via1 $cx2 $y
        foreach c {0 1 2 3 4} {
            via1 [column_x $cap $x $c] $y
        }
    }
}
lassign $cap_ring(sinkgate) cx1 cx2 cy1 cy2
foreach y [list [expr {$cap_y - 7.0}] [expr {$cap_y + 7.0}]] {
    hwire m2 $y $cx1 [lindex $cap_ring(replica) 1] 0.6
}
stub band1 vss $cx1 [expr {$cy2 - 0.5}] 0.23

# ROW A: R_T, REFERENCE AND REPLICA RESISTORS, RUP AND RREPLICA_UP
# Order: dummy, U and U' alternating from U to U, Rreplica_a Rrefa Rt Rrefb Rreplica_b, the
# mirror image, dummy. U are the 16 units of XRup and U' the 14 of XRreplica_up, each placed
# in mirror pairs about Rt, so both pull-ups share its centroid.
lassign [res_array rt [repeat 37 72.58] $grid_a $row_a] rt_x1 rt_y1 rt_x2 rt_y2
dummy rt 0
dummy rt 36
ring_stub rt band1 vss bottom
set up {}
set replica_up {}
for {set k 1} {$k <= 15} {incr k 2} { lappend up $k }
for {set k 2} {$k <= 14} {incr k 2} { lappend replica_up $k }
for {set k 22} {$k <= 34} {incr k 2} { lappend replica_up $k }
for {set k 21} {$k <= 35} {incr k 2} { lappend up $k }
set row_n [band band2 [expr {$rt_y2 + 1.5}] {vss rt sinksource refsource sinkdiode}]
pad rt 1 bottom band1 vdd_up
pad rt 35 [chain rt $up bottom [repeat 15 0]] band1 ref
# The jump of XRreplica_up across the middle lands on the top side, over the middle links,
# so it takes a third level.
set levels [repeat 13 1]
lset levels 6 2
pad rt 2 bottom band1 vdd_up
pad rt 34 [chain rt $replica_up bottom $levels] band1 replica
pad rt 17 bottom band1 ref
link rt 17 19 top 0
pad rt 19 bottom band1 vss
pad rt 16 bottom band1 replica
link rt 16 20 top 1
pad rt 20 bottom band1 vss
pad rt 18 bottom band1 vss
pad rt 18 top band2 rt

# MOS ROW HELPERS
# Tracks over a row of units: via1 where a column meets a track of its net.
proc over {unit x y column net} {
    global row_track row_reach
    set xc [column_x $unit $x $column]
    foreach offset $row_track($net) {
        via1 $xc [expr {$y + $offset}]
    }
    set row_reach($net) [expr {max($row_reach($net), $xc)}]
}

proc finish_row {y nets {width 0.5} {start 0}} {
    global row_track row_reach trunk_x
    foreach net $nets {
        foreach offset $row_track($net) {
            if {[info exists trunk_x($net)]} {
                track $net [expr {$y + $offset}] $row_reach($net) $width
            } else {
                hwire m2 [expr {$y + $offset}] $start $row_reach($net) $width
            }
        }
    }
}

proc row_tracks {spec} {
    global row_track row_reach
    array unset row_track
    array unset row_reach
    foreach {net offsets} $spec {
        set row_track($net) $offsets
        set row_reach($net) 0
    }
}

# Well ring of a PMOS row, with the nwell around it, tied to the vdd tracks on both sides.
proc well_ring {cx cy gw gh y} {
    global row_track row_reach
    set bounds [ring $cx $cy $gw $gh nsd nsc]
    lassign $bounds x1 x2 y1 y2
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    foreach offset $row_track(vdd) {
        via1 $x1 [expr {$y + $offset}]
        via1 $x2 [expr {$y + $offset}]
    }
    set row_reach(vdd) [expr {max($row_reach(vdd), $x2)}]
    return $bounds
}

# Dummy unit: every column and the gate to the bar, the bar to the nearer side of the ring.
proc dummy_unit {unit x y side} {
    lassign [gate_bar $unit [list $x] $y] x1 y1 x2 y2
    for {set c 0} {$c < [llength [dict get $unit columns]]} {incr c} {
        bridge $unit $x $y $c
    }
    rect m1 [expr {min($x1, $side) - 0.115}] $y1 [expr {max($x2, $side) + 0.115}] $y2
}

# ROW N: SINK, SINK DIODE AND REFERENCE LEG
# One 10 uA unit each, R S S S S D R S S S S R between dummies.
set sink_unit [mos_unit sky130_fd_pr__nfet_01v8 w 4 l 2 nf 2]
set legs {dummy refleg sink sink sink sink diode refleg sink sink sink sink refleg dummy}
set source_net [dict create refleg refsource sink sinksource diode sinkdiode]
set drain_net [dict create refleg refdiode sink rt diode i_sink]
set y_n [expr {$row_n + 5.6}]
set n_xs {}
for {set k 0} {$k < 14} {incr k} { lappend n_xs [expr {$left_edge + 4.0 + 5.6 * $k}] }
row_tracks {rt -1.2 refdiode 0.0 i_sink 1.2}
set ring_n [ring [expr {([lindex $n_xs 0] + [lindex $n_xs end]) / 2.0}] [expr {$y_n + 0.7}] \
    [expr {[lindex $n_xs end] - [lindex $n_xs 0] + 7.4}] 7.6 psd psc]
lassign $ring_n nx1 nx2 ny1 ny2
foreach x $n_xs leg $legs {
    place [dict get $sink_unit cell] $x $y_n
    if {$leg eq "dummy"} {
        dummy_unit $sink_unit $x $y_n [expr {$x < [lindex $n_xs 1] ? $nx1 : $nx2}]
        continue
    }
    over $sink_unit $x $y_n 1 [dict get $drain_net $leg]
    foreach c {0 2} {
        stub band2 [dict get $source_net $leg] [column_x $sink_unit $x $c] [expr {$y_n + [dict get $sink_unit sd_bottom]}] 0.23
    }
}
# Gate bars by group: sinkgate on the sink units, refgate on the reference leg, i_sink on
# the diode. refgate runs on a second track just above the bars.
set bars {}
foreach {first last net} {1 1 refgate 2 5 sinkgate 6 6 i_sink 7 7 refgate 8 11 sinkgate 12 12 refgate} {
    lappend bars [list [gate_bar $sink_unit [lrange $n_xs $first $last] $y_n] $net]
}
bridge $sink_unit [lindex $n_xs 6] $y_n 1
lassign [lindex $bars 0 0] bx1 by1 bx2 by2
set gate_y [expr {($by1 + $by2) / 2.0}]
set row_track(sinkgate) [expr {$gate_y - $y_n}]
set row_track(refgate) [expr {$by2 + 0.6 - $y_n}]
set row_reach(sinkgate) 0
set row_reach(refgate) 0
foreach bar $bars {
    lassign $bar box net
    if {$net eq "i_sink"} continue
    set x [expr {[lindex $box 0] + 1.0}]
    set y [expr {$y_n + $row_track($net)}]
    vwire m1 $x $gate_y $y 0.32
    via1 $x $y
    set row_reach($net) [expr {max($row_reach($net), $x)}]
}
finish_row $y_n {rt refdiode i_sink}
finish_row $y_n {sinkgate refgate} 0.4
stub band2 vss $nx1 [expr {$ny1 + 0.3}] 0.23

# ROW Q: REFERENCE DIODE, REFERENCE AND REPLICA SOURCES
# XMref and XMreplica as two twelve-finger units each about XMrefdiode, with four-finger
# dummies. The narrower units are raised so that every gate contact lies on one bar.
set units(ref) [mos_unit sky130_fd_pr__pfet_01v8 w 6.25 l 2 nf 12]
set units(replica) [mos_unit sky130_fd_pr__pfet_01v8 w 6.04 l 2 nf 12]
set units(refdiode) [mos_unit sky130_fd_pr__pfet_01v8 w 6 l 2 nf 12]
set units(dummy) [mos_unit sky130_fd_pr__pfet_01v8 w 6.25 l 2 nf 4]
set ref_legs {dummy ref replica refdiode replica ref dummy}
set y_q [expr {$ny2 + 1.8 + 1.2 + 3.125}]
set q_xs {}
set x [expr {$left_edge + 6.0}]
set previous 0
foreach leg $ref_legs {
    set reach [lindex [dict get $units($leg) columns] end]
    if {[llength $q_xs]} { set x [expr {$x + $previous + $reach + 1.04}] }
    lappend q_xs $x
    set previous $reach
}
set q_left [expr {[lindex $q_xs 0] - [lindex [dict get $units(dummy) columns] end] - 1.32}]
set q_right [expr {[lindex $q_xs end] + [lindex [dict get $units(dummy) columns] end] + 1.32}]
row_tracks {vdd {-2.3} ref {-0.9} replica {0.5} refdiode {1.9}}
lassign [well_ring [expr {($q_left + $q_right) / 2.0}] [expr {$y_q + 0.5}] \
    [expr {$q_right - $q_left}] 9.8 $y_q] qx1 qx2 qy1 qy2
foreach x $q_xs leg $ref_legs {
    set unit $units($leg)
    set y [expr {$y_q + [dict get $units(ref) gy1] - [dict get $unit gy1]}]
    place [dict get $unit cell] $x $y
    if {$leg eq "dummy"} {
        dummy_unit $unit $x $y [expr {$x < [lindex $q_xs 1] ? $qx1 : $qx2}]
        continue
    }
    set count [llength [dict get $unit columns]]
    for {set c 0} {$c < $count} {incr c} {
        if {$c % 2 == 0} {
            over $unit $x $y_q $c vdd
        } else {
            over $unit $x $y_q $c $leg
            if {$leg eq "refdiode"} { bridge $unit $x $y $c }
        }
    }
}
gate_bar $units(ref) [lrange $q_xs 1 5] $y_q
finish_row $y_q {vdd ref replica refdiode}

# ROW P: INPUT MIRROR
# XMdiode and XMout as 24 and 12 units of four 25 um fingers, D O D twelve times between dummies.
set mirror_unit [mos_unit sky130_fd_pr__pfet_01v8 w 25 l 0.5 nf 4]
set y_p [expr {$qy2 + 1.2 + 1.2 + 12.5}]
set p_xs {}
set mirror {dummy}
for {set k 0} {$k < 12} {incr k} { lappend mirror diode out diode }
lappend mirror dummy
for {set k 0} {$k < 38} {incr k} { lappend p_xs [expr {$left_edge + 4.0 + 4.2 * $k}] }
# rt takes one narrow track: each track over the mirror adds about 20 fF to it.
row_tracks {vdd {-10.0 0.0 10.0} drain {-7.0 3.5} rt {7.0}}
lassign [well_ring [expr {([lindex $p_xs 0] + [lindex $p_xs end]) / 2.0}] [expr {$y_p + 0.6}] \
    [expr {[lindex $p_xs end] - [lindex $p_xs 0] + 6.0}] 28.4 $y_p] px1 px2 py1 py2
foreach x $p_xs leg $mirror {
    place [dict get $mirror_unit cell] $x $y_p
    if {$leg eq "dummy"} {
        dummy_unit $mirror_unit $x $y_p [expr {$x < [lindex $p_xs 1] ? $px1 : $px2}]
        continue
    }
    foreach c {0 2 4} { over $mirror_unit $x $y_p $c vdd }
    foreach c {1 3} {
        if {$leg eq "diode"} {
            over $mirror_unit $x $y_p $c drain
            bridge $mirror_unit $x $y_p $c
        } else {
            over $mirror_unit $x $y_p $c rt
        }
    }
}
gate_bar $mirror_unit [lrange $p_xs 1 36] $y_p
finish_row $y_p {vdd} 0.8
finish_row $y_p {rt} 0.4
finish_row $y_p {drain} 0.8 [expr {[lindex $p_xs 1] - 1.0}]
# one nwell for rows Q and P
rect nwell [expr {$qx1 - 0.6}] $qy2 [expr {$qx2 + 0.6}] $py1

# BAND TRACKS AND TRUNKS
foreach name {band0 band1 band2} { finish_band $name }
foreach net $trunk_nets {
    if {[llength $trunk_ys($net)] > 0} {
        set ys [lsort -real $trunk_ys($net)]
        vwire m3 $trunk_x($net) [lindex $ys 0] [lindex $ys end] 1.0
    }
}

# PORTS
proc pin {name layer x1 y1 x2 y2 index} {
    box values [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2]
    label $name c $layer
    port make $index
}
set index 1
foreach name {vdd vss drain shaped replica i_sink vdd_up} {
    if {$name eq "drain"} {
        set y [expr {$y_p + [lindex $row_track(drain) 0]}]
        set x [expr {[lindex $p_xs 1] - 0.5}]
        pin $name m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $index
    } else {
        set ys [lsort -real $trunk_ys($name)]
        set x $trunk_x($name)
        pin $name m3 [expr {$x - 0.4}] [lindex $ys end] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.2}] $index
    }
    incr index
}

# OUTPUT
select top cell
gds write build/gds/medlar_shaper.gds
quit -noprompt
