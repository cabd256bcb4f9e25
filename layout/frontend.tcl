# Receiver front end layout

# Device sizes (um)
set couple_unit   4.82  ;# two units a side make the 100 fF coupling capacitor
set load_unit     8.36  ;# two units a side make the 290 fF load capacitor
set bias_res_l    8.8   ;# res_high_po 0.69 um wide, 4.5 kOhm
set input_w       2.0   ;# two fingers make each 4 um input device
set input_l       0.5
set load_kind     pfet_01v8_lvt
set diode_w       1.0   ;# two fingers make each 2 um diode load
set cross_w       1.15  ;# two fingers make each 2.3 um cross-coupled load
set load_l        0.5
set head_w        4.0   ;# four fingers make the 16 um header, to keep the PMOS row short
set head_l        0.5
set tail_w        8.0
set tail_l        1.0
set steer_kind    nfet_01v8_lvt
set steer_w       8.0
set steer_l       0.5
set steer_fingers 1     ;# one finger keeps the latch outputs' tracks short
set reset_w       1.0
set off_w         0.42
set off_l         0.5
set unit_w        1.0
set unit_l        2.0
set switch_l      0.15
set switch_w      {0.42 0.42 0.84 1.68 3.36}
set ref_units     28
set replica_w     0.665 ;# two fingers make each 1.33 um replica device
set trim_res_l    62.0
set mirror_w      4.0   ;# code current mirror, low threshold
set mirror_l      4.0
set fold_w        2.0
set fold_l        4.0
set replica_load_w 4.0  ;# low-threshold load and copy of the replica's drain_p
set replica_load_l 2.0
set small_load_w  1.33  ;# low-threshold load and copy of the replica's drain_n
set small_load_l  2.0
set cascode_w     4.0   ;# low-threshold cascode of the DAC units, gate on vcm
set cascode_l     0.5
set difference_w  4.0
set difference_l  2.0
set replica_head_w 4.0  ;# two fingers make each 8 um replica header

# Layout pitches (um)
set gap           0.4   ;# diffusion to diffusion inside a row
set track_pitch   0.9   ;# wider than the rules ask, to keep coupling off the latch outputs
set trunk_pitch   1.0
set trunk_count   64
set row_gap       0.8
set tap_every     10.0  ;# keeps every diffusion within the 15 um latch-up reach of a tap

set root [pwd]
file delete -force build/layout/mag
file mkdir build/layout/mag
cd build/layout/mag
snap internal

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

# Paint a layer over a rectangle in um
set extent {1e9 1e9 -1e9 -1e9}
proc rect {layer x1 y1 x2 y2} {
    global extent
    set extent [bbox [list $extent [list $x1 $y1 $x2 $y2] [list $x2 $y2 $x1 $y1]]]
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Read the rectangles of one layer from a written cell, in um
proc cell_rects {name layer} {
    set file [open $name.mag]
    set scale 0.01
    set current ""
    set rects {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
    close $file
    return $rects
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate a kit device once for each size
array set made {}
proc device_cell {kind args} {
    global made
    set key [list $kind {*}$args]
    if {[info exists made($key)]} {return $made($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    writeall force $name
    set made($key) $name
    return $name
}

# Find the terminals of a one-finger MOS cell
proc mos_geometry {name type} {
    set diff [bbox [concat [cell_rects $name ${type}diff] [cell_rects $name ${type}diffc] \
        [cell_rects $name ${type}mos]]]
    set poly [bbox [cell_rects $name poly]]
    set gate {}; set left {}; set right {}
    foreach r [cell_rects $name metal1] {
        lassign $r x1 y1 x2 y2
        if {$y2 <= [lindex $diff 1] + 0.001} {
            lappend gate $r
        } elseif {$x1 + $x2 < 0} {
            lappend left $r
        } else {
            lappend right $r
        }
    }
    set outline [bbox [list $diff $poly]]
    return [dict create diff $diff outline $outline gate [bbox $gate] \
        left [bbox $left] right [bbox $right]]
}

# Find the ends of a resistor cell
proc res_geometry {name} {
    set body [bbox [concat [cell_rects $name xpolycontact] [cell_rects $name ppolyres]]]
    set top {}; set bottom {}
    foreach r [cell_rects $name metal1] {
        if {[lindex $r 1] > 0} {lappend top $r} else {lappend bottom $r}
    }
    return [dict create diff $body outline $body top [bbox $top] bottom [bbox $bottom]]
}

# Collect each terminal as net, x, y, direction and width until its row is routed
set terminals {}
set tracks {}
set trunk_extra {}

proc terminal {net x y direction width} {
    global terminals
    lappend terminals [list $net $x $y $direction $width]
}

# Place one row of devices with its diffusion bottom at y_base
# Each entry is {kind w l gate left right} for MOS, {res w l top bottom} for a resistor.
proc place_row {x0 y_base entries body} {
    global gap tap_every
    set x $x0
    set top_edge -1e9
    set bottom_edge 1e9
    set first 1
    foreach entry $entries {
        lassign $entry kind w l net1 net2 net3
        if {$kind eq "res"} {
            set name [device_cell res_high_po_0p69 w $w l $l guard 0 nx 1]
            set geometry [res_geometry $name]
        } else {
            set type [expr {[string match nfet* $kind] ? "n" : "p"}]
            set name [device_cell $kind w $w l $l nf 1 guard 0 topc 0 botc 1]
            set geometry [mos_geometry $name $type]
        }
        if {$body ne "" && ($first || $x - $last_tap > $tap_every)} {
            set last_tap $x
            set x [tap_strip $body $x $y_base]
        }
        set first 0
        lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
        set dy1 [lindex [dict get $geometry diff] 1]
        set cx [grid [expr {$x - $ox1}]]
        set cy [grid [expr {$y_base - $dy1}]]
        box values 0 0 0 0
        getcell $name child 0 0 parent [um $cx] [um $cy]
        if {$kind eq "res"} {
            lassign [dict get $geometry top] a b c d
            terminal $net1 [expr {$cx + ($a + $c) / 2}] [expr {$cy + $d}] up 0.23
            set top_edge [expr {max($top_edge, $cy + $d)}]
            lassign [dict get $geometry bottom] a b c d
            terminal $net2 [expr {$cx + ($a + $c) / 2}] [expr {$cy + $b}] down 0.23
            set bottom_edge [expr {min($bottom_edge, $cy + $b)}]
        } else {
            lassign [dict get $geometry gate] a b c d
            terminal $net1 [expr {$cx + ($a + $c) / 2}] [expr {$cy + $b}] down 0.23
            set bottom_edge [expr {min($bottom_edge, $cy + $b)}]
            foreach side {left right} net [list $net2 $net3] {
                lassign [dict get $geometry $side] a b c d
                terminal $net [expr {$cx + ($a + $c) / 2}] [expr {$cy + $d}] up [expr {$c - $a}]
                set top_edge [expr {max($top_edge, $cy + $d)}]
            }
        }
        set x [expr {$cx + $ox2 + $gap}]
    }
    if {$body ne ""} {
        set x [tap_strip $body $x $y_base]
    }
    return [list $x0 $bottom_edge [expr {$x - $gap}] $top_edge]
}

# Draw a body tap at the end of a row, wired up to its net
proc tap_strip {body x y_base} {
    global tap_type gap
    lassign $tap_type($body) implant contact
    set height 0.6
    rect $implant $x $y_base [expr {$x + 0.41}] [expr {$y_base + $height + 0.24}]
    rect $contact [expr {$x + 0.12}] [expr {$y_base + 0.12}] [expr {$x + 0.29}] [expr {$y_base + 0.12 + $height}]
    rect li [expr {$x + 0.12}] [expr {$y_base + 0.04}] [expr {$x + 0.29}] [expr {$y_base + 0.2 + $height}]
    rect mcon [expr {$x + 0.12}] [expr {$y_base + 0.12}] [expr {$x + 0.29}] [expr {$y_base + 0.12 + $height}]
    rect m1 [expr {$x + 0.09}] [expr {$y_base + 0.06}] [expr {$x + 0.32}] [expr {$y_base + 0.18 + $height}]
    terminal $body [expr {$x + 0.205}] [expr {$y_base + 0.18 + $height}] up 0.23
    return [expr {$x + 0.41 + $gap + 0.1}]
}
array set tap_type {vss_rx {psd psc} vdd_rx {nsd nsc}}

# Run the waiting terminals into tracks above and below a row
# Tracks run in metal 2 toward the trunks on the left, and stubs are metal 1.
proc route_channels {row_box y_top} {
    global terminals tracks track_pitch row_gap
    lassign $row_box x1 bottom_edge x2 top_edge
    set up {}; set down {}
    foreach t $terminals {
        lassign $t net x y direction width
        if {$direction eq "up"} {
            if {[lsearch $up $net] < 0} {lappend up $net}
        } else {
            if {[lsearch $down $net] < 0} {lappend down $net}
        }
    }
    set up [prefer $up]
    set down [prefer $down]
    set y_track [expr {$top_edge + 0.6}]
    foreach net $up {
        dict set up_y $net $y_track
        set y_track [expr {$y_track + $track_pitch}]
    }
    set y_track [expr {$bottom_edge - 0.6}]
    foreach net $down {
        dict set down_y $net $y_track
        set y_track [expr {$y_track - $track_pitch}]
    }
    set reach {}
    foreach t $terminals {
        lassign $t net x y direction width
        if {$direction eq "up"} {
            set yt [dict get $up_y $net]
            rect m1 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$yt + 0.18}]
        } else {
            set yt [dict get $down_y $net]
            rect m1 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$yt - 0.18}]
        }
        via1 $x $yt
        set key [list $net $yt]
        if {![dict exists $reach $key] || [dict get $reach $key] < $x} {
            dict set reach $key $x
        }
    }
    dict for {key x} $reach {
        lassign $key net yt
        lappend tracks [list $net $yt $x]
    }
    set terminals {}
    return [expr {$y_track}]
}

# Put the latch outputs on the tracks nearest the row, with another net between them
proc prefer {nets} {
    set outputs {}
    set supplies {}
    set rest {}
    foreach net $nets {
        if {$net in {out_p out_n}} {
            lappend outputs $net
        } elseif {$net in {vss_rx vdd_rx}} {
            lappend supplies $net
        } else {
            lappend rest $net
        }
    }
    set others [concat $supplies $rest]
    if {[llength $outputs] == 2 && [llength $others] > 0} {
        return [concat out_p [lindex $others 0] out_n [lrange $others 1 end]]
    }
    return [concat [lsort $outputs] $others]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Rows, top to bottom
set n nfet_01v8
set p pfet_01v8
set vss vss_rx
set vdd vdd_rx

set pmos_row [list \
    [list $load_kind $diode_w $load_l $vdd $vdd $vdd] \
    [list $load_kind $diode_w $load_l out_p load out_p] \
    [list $load_kind $diode_w $load_l out_n load out_n] \
    [list $load_kind $diode_w $load_l out_n out_n load] \
    [list $load_kind $diode_w $load_l out_p out_p load] \
    [list $load_kind $cross_w $load_l out_n load out_p] \
    [list $load_kind $cross_w $load_l out_p load out_n] \
    [list $load_kind $cross_w $load_l out_p out_n load] \
    [list $load_kind $cross_w $load_l out_n out_p load] \
    [list $load_kind $diode_w $load_l $vdd $vdd $vdd] \
    [list $p $head_w $head_l pd $vdd load] \
    [list $p $head_w $head_l pd load $vdd] \
    [list $p $head_w $head_l pd $vdd load] \
    [list $p $head_w $head_l pd load $vdd]]

# Input pair nearest the trunks, then the replica pair of each threshold
proc replica_pair {dac} {
    global n vss replica_w input_l
    return [list \
        [list $n $replica_w $input_l ${dac}_gate_p ${dac}_drain_p ${dac}_rtail] \
        [list $n $replica_w $input_l ${dac}_gate_n ${dac}_drain_n ${dac}_rtail] \
        [list $n $replica_w $input_l ${dac}_gate_n ${dac}_rtail ${dac}_drain_n] \
        [list $n $replica_w $input_l ${dac}_gate_p ${dac}_rtail ${dac}_drain_p] \
        [list $n $replica_w $input_l $vss $vss $vss]]
}
set input_row [concat \
    [list \
        [list $n $input_w $input_l $vss $vss $vss] \
        [list $n $input_w $input_l in_p out_n tail] \
        [list $n $input_w $input_l in_n out_p tail] \
        [list $n $input_w $input_l in_n tail out_p] \
        [list $n $input_w $input_l in_p tail out_n] \
        [list $n $input_w $input_l $vss $vss $vss]] \
    [list [list $n $replica_w $input_l $vss $vss $vss]] \
    [replica_pair rise] \
    [replica_pair fall]]

set res_row [list \
    [list res 0.69 $bias_res_l $vss $vss] \
    [list res 0.69 $bias_res_l in_p vcm_p] \
    [list res 0.69 $bias_res_l in_n vcm_n] \
    [list res 0.69 $bias_res_l $vss $vss]]

# Tail mirror with the replica tails at its ends
set mirror_row [list \
    [list $n $tail_w $tail_l itail rise_rtail $vss] \
    [list $n $tail_w $tail_l itail tail $vss] \
    [list $n $tail_w $tail_l itail $vss tail] \
    [list $n $tail_w $tail_l itail itail $vss] \
    [list $n $tail_w $tail_l itail $vss tail] \
    [list $n $tail_w $tail_l itail $vss fall_rtail]]

# Replica loads, difference mirrors and the code current mirrors of both DACs
set replica_pmos_row [list [list $p $replica_load_w $replica_load_l $vdd $vdd $vdd]]
set replica_nmos_row [list [list $n $difference_w $difference_l $vss $vss $vss]]
foreach dac {rise fall} {
    lappend replica_pmos_row \
        [list ${p}_lvt $mirror_w $mirror_l ${dac}_code ${dac}_code $vdd] \
        [list ${p}_lvt $mirror_w $mirror_l ${dac}_code $vdd ${dac}_gate_p] \
        [list ${p}_lvt $mirror_w $mirror_l ${dac}_code ${dac}_fold $vdd] \
        [list $p $replica_head_w $head_l pd $vdd ${dac}_rload] \
        [list $p $replica_head_w $head_l pd ${dac}_rload $vdd] \
        [list ${p}_lvt $replica_load_w $replica_load_l ${dac}_drain_p ${dac}_drain_p ${dac}_rload] \
        [list ${p}_lvt $replica_load_w $replica_load_l ${dac}_drain_p ${dac}_rload ${dac}_diff] \
        [list ${p}_lvt $small_load_w $small_load_l ${dac}_drain_n ${dac}_drain_n ${dac}_rload] \
        [list ${p}_lvt $small_load_w $small_load_l ${dac}_drain_n ${dac}_rload ${dac}_turn] \
        [list $p $replica_load_w $replica_load_l $vdd $vdd $vdd]
    lappend replica_nmos_row \
        [list $n $fold_w $fold_l ${dac}_fold ${dac}_fold $vss] \
        [list $n $fold_w $fold_l ${dac}_fold $vss ${dac}_gate_n] \
        [list $n $difference_w $difference_l ${dac}_turn ${dac}_turn $vss] \
        [list $n $difference_w $difference_l ${dac}_turn $vss ${dac}_diff] \
        [list $n $difference_w $difference_l ${dac}_diff ${dac}_diff $vss] \
        [list $n $difference_w $difference_l ${dac}_diff hold_$dac $vss] \
        [list $n $difference_w $difference_l ${dac}_diff $vss hold_$dac] \
        [list $n $difference_w $difference_l ${dac}_diff hold_$dac $vss] \
        [list $n $difference_w $difference_l $vss $vss $vss]
}

# Threshold resistors R_T, each half two units from gate_p or gate_n down to vcm
set trim_res_row [list [list res 0.69 $trim_res_l $vss $vss]]
foreach dac {rise fall} {
    foreach side {p n p n} {
        lappend trim_res_row [list res 0.69 $trim_res_l ${dac}_gate_$side vcm]
    }
}
lappend trim_res_row [list res 0.69 $trim_res_l $vss $vss]

# Split a device into fingers that share their source
proc fingers {count kind w l gate drain source} {
    set entries {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} {
            lappend entries [list $kind $w $l $gate $source $drain]
        } else {
            lappend entries [list $kind $w $l $gate $drain $source]
        }
    }
    return $entries
}

set switch_row [concat \
    [fingers $steer_fingers $steer_kind $steer_w $steer_l out_n out_p hold_rise] \
    [fingers $steer_fingers $steer_kind $steer_w $steer_l out_p load hold_rise] \
    [fingers $steer_fingers $steer_kind $steer_w $steer_l out_p out_n hold_fall] \
    [fingers $steer_fingers $steer_kind $steer_w $steer_l out_n load hold_fall] \
    [list \
        [list $n $reset_w $off_l rst out_p $vss] \
        [list $n $off_w $off_l pd out_p $vss] \
        [list $n $off_w $off_l pd $vss out_n] \
        [list $n $off_w $off_l pd itail $vss] \
        [list $n $off_w $off_l pd $vss idac]]]
set dac_switch_row {}
foreach dac {rise fall} {
    lappend dac_switch_row [list ${n}_lvt $cascode_w $cascode_l vcm ${dac}_code ${dac}_switched]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend dac_switch_row [list $n [lindex $switch_w $bit] $switch_l trim_${dac}\[$bit\] ${dac}_switched ${dac}_sink$bit]
    }
}

# Spread the DAC unit sinks around the reference diode
# Positions nearest the centre are filled first, one unit of each DAC at a time, so every bit is spread.
set dac_columns 18
set dac_rows 5
set bit_sequence {}
set counts {16 8 4 2 1}
set credit {0 0 0 0 0}
for {set k 0} {$k < 31} {incr k} {
    set best -1
    for {set b 0} {$b < 5} {incr b} {
        set value [expr {[lindex $credit $b] + [lindex $counts $b]}]
        lset credit $b $value
        if {$best < 0 || $value > [lindex $credit $best]} {set best $b}
    }
    lset credit $best [expr {[lindex $credit $best] - 31}]
    lappend bit_sequence [expr {4 - $best}]
}
set slots {}
for {set r 0} {$r < $dac_rows} {incr r} {
    for {set c 0} {$c < $dac_columns} {incr c} {
        set distance [expr {hypot(($c - ($dac_columns - 1) / 2.0) / 2.0, $r - ($dac_rows - 1) / 2.0)}]
        lappend slots [list $r $c $distance]
    }
}
set slots [lsort -real -index 2 $slots]
array set dac_slot {}
set index 0
foreach slot [lrange $slots 0 [expr {$ref_units - 1}]] {
    set dac_slot([lindex $slot 0],[lindex $slot 1]) [list $n $unit_w $unit_l idac idac $vss]
}
foreach slot [lrange $slots $ref_units end] {
    set bit [lindex $bit_sequence [expr {$index / 2}]]
    set dac [expr {$index % 2 ? "fall" : "rise"}]
    set dac_slot([lindex $slot 0],[lindex $slot 1]) [list $n $unit_w $unit_l idac $vss ${dac}_sink$bit]
    incr index
}
set dac_rows_list {}
for {set r 0} {$r < $dac_rows} {incr r} {
    set row [list [list $n $unit_w $unit_l $vss $vss $vss]]
    for {set c 0} {$c < $dac_columns} {incr c} {
        lappend row $dac_slot($r,$c)
    }
    lappend row [list $n $unit_w $unit_l $vss $vss $vss]
    lappend dac_rows_list $row
}

# Build the receive side
load frontend -force
box values 0 0 0 0

set rows [list [list res $res_row ""] [list pmos $pmos_row $vdd] [list input $input_row $vss] \
    [list switch $switch_row $vss] [list mirror $mirror_row $vss] [list replica_pmos $replica_pmos_row $vdd] \
    [list replica_nmos $replica_nmos_row $vss] [list trim_res $trim_res_row ""] [list dac_switch $dac_switch_row $vss]]
foreach row $dac_rows_list {
    lappend rows [list dac $row $vss]
}

# Estimate each row's height from its channel, then place and route it
set y_top 0.0
set x_rows 0.0
set nwell_boxes {}
foreach item $rows {
    lassign $item label entries body
    set up {}
    set height 0
    foreach entry $entries {
        lassign $entry kind w l net1 net2 net3
        if {$kind eq "res"} {
            foreach net [list $net1] {if {[lsearch $up $net] < 0} {lappend up $net}}
            set height [expr {max($height, $l + 4.2)}]
        } else {
            foreach net [list $net2 $net3] {if {[lsearch $up $net] < 0} {lappend up $net}}
            set height [expr {max($height, $w)}]
        }
    }
    if {$body ne "" && [lsearch $up $body] < 0} {lappend up $body}
    set y_base [expr {$y_top - 0.6 - [llength $up] * $track_pitch - $height}]
    set row_box [place_row $x_rows $y_base $entries $body]
    set y_next [route_channels $row_box $y_top]
    if {$label eq "input"} {
        set input_y $y_base
    }
    if {$body eq $vdd} {
        lassign $row_box a b c d
        lappend nwell_boxes [list [expr {$a - 0.6}] [expr {$y_base - 1.0}] [expr {$c + 0.6}] [expr {$d + 0.6}]]
    }
    set y_top [expr {$y_next - $row_gap}]
}
set y_bottom $y_top

# Cover the PMOS rows with their n-wells
foreach box $nwell_boxes {
    rect nwell {*}$box
}

# Coupling and load capacitors
# Each array is ABBA in a row with a ring of dummy units. Top plates are wired in metal 4 and bottom plates in metal 3.
set couple_cell [device_cell cap_mim_m3_1 w $couple_unit l $couple_unit]
set load_cell [device_cell cap_mim_m3_1 w $load_unit l $load_unit]
proc cap_geometry {name} {
    return [dict create plate [bbox [cell_rects $name metal3]] \
        top [bbox [cell_rects $name mimcapcontact]] strip [bbox [cell_rects $name via3]]]
}
set couple_geometry [cap_geometry $couple_cell]
set load_geometry [cap_geometry $load_cell]
set half_load [lindex [dict get $load_geometry plate] 3]
set bus_offset [expr {$half_load + 2.6}]
set cap_pitch_y [expr {2 * $half_load + 7.0}]

set rows_extent $extent

# Place both arrays left of the deep n-well, centred on the input row
set couple_pitch [expr {[lindex [dict get $couple_geometry plate] 2] - [lindex [dict get $couple_geometry plate] 0] + 1.2}]
set load_pitch [expr {[lindex [dict get $load_geometry plate] 2] - [lindex [dict get $load_geometry plate] 0] + 1.2}]
set cap_y [grid $input_y]
set spine_left [expr {-1.5 - $trunk_count * $trunk_pitch}]
set load_right [expr {$spine_left - 8.0}]
set load_left [expr {$load_right - 6 * $load_pitch}]
set couple_left [expr {$load_left - 6 * $couple_pitch}]

# Draw one array of six columns and three rows, returning the unit centres of the active row
proc cap_array {cell geometry left pitch y_centre pitch_y} {
    lassign [dict get $geometry plate] px1 py1 px2 py2
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    lassign [dict get $geometry strip] sx1 sy1 sx2 sy2
    set centres {}
    for {set column 0} {$column < 6} {incr column} {
        set ox [grid [expr {$left + $column * $pitch - $px1 + 0.6}]]
        foreach row {-1 0 1} {
            set oy [grid [expr {$y_centre + $row * $pitch_y}]]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $ox] [um $oy]
            if {$row != 0 || $column == 0 || $column == 5} {
                # Short the dummy's plates through its bottom-plate strip
                rect m4 [expr {$ox + $tx2 - 0.5}] [expr {$oy - 0.5}] [expr {$ox + $sx2}] [expr {$oy + 0.5}]
            }
        }
        lappend centres [list [expr {$ox + ($tx1 + $tx2) / 2}] [expr {$ox + ($px1 + $px2) / 2}]]
    }
    return $centres
}

# Wire the top plates to the in_p bus above and the in_n bus below
proc cap_tops {centres geometry y_centre bus_offset} {
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    foreach column {1 4} {
        set x [lindex $centres $column 0]
        rect m4 [expr {$x - 0.5}] [expr {$y_centre + $ty2 - 0.2}] [expr {$x + 0.5}] [expr {$y_centre + $bus_offset + 0.4}]
    }
    foreach column {2 3} {
        set x [lindex $centres $column 0]
        rect m4 [expr {$x - 0.5}] [expr {$y_centre + $ty1 + 0.2}] [expr {$x + 0.5}] [expr {$y_centre - $bus_offset - 0.4}]
    }
}

set couple_centres [cap_array $couple_cell $couple_geometry $couple_left $couple_pitch $cap_y $cap_pitch_y]
set load_centres [cap_array $load_cell $load_geometry $load_left $load_pitch $cap_y $cap_pitch_y]
cap_tops $couple_centres $couple_geometry $cap_y $bus_offset
cap_tops $load_centres $load_geometry $cap_y $bus_offset

# Run the top-plate buses over both arrays toward the trunks
set bus_left [expr {[lindex $couple_centres 1 0] - 0.5}]
set in_p_y [expr {$cap_y + $bus_offset}]
set in_n_y [expr {$cap_y - $bus_offset}]
lappend trunk_extra [list in_p $in_p_y $bus_left m4] [list in_n $in_n_y $bus_left m4]

# Join the coupling capacitors' bottom plates, tx_p below and tx_n above
lassign [dict get $couple_geometry plate] px1 py1 px2 py2
set tx_p_y [expr {$cap_y + $py1 - 1.8}]
set tx_n_y [expr {$cap_y + $py2 + 1.8}]
foreach column {1 4} {
    set x [lindex $couple_centres $column 1]
    rect m3 [expr {$x - 0.5}] [expr {$cap_y + $py1 + 0.2}] [expr {$x + 0.5}] [expr {$tx_p_y - 0.4}]
}
foreach column {2 3} {
    set x [lindex $couple_centres $column 1]
    rect m3 [expr {$x - 0.5}] [expr {$cap_y + $py2 - 0.2}] [expr {$x + 0.5}] [expr {$tx_n_y + 0.4}]
}
set tx_left [expr {[lindex $couple_centres 1 1] - 0.5}]
set tx_right [expr {[lindex $couple_centres 4 1] + 0.5}]
rect m3 $tx_left [expr {$tx_p_y - 0.4}] $tx_right [expr {$tx_p_y + 0.4}]
rect m3 $tx_left [expr {$tx_n_y - 0.4}] $tx_right [expr {$tx_n_y + 0.4}]

# Join the dummy ring of the coupling array to the load array's bottom plates
foreach row {-1 1} {
    set y [expr {$cap_y + $row * $cap_pitch_y}]
    rect m3 [lindex $couple_centres 0 1] [expr {$y - 0.5}] [lindex $load_centres 0 1] [expr {$y + 0.5}]
}
foreach column {0 5} {
    set x [lindex $couple_centres $column 1]
    rect m3 [expr {$x - 0.5}] [expr {$cap_y - $cap_pitch_y}] [expr {$x + 0.5}] [expr {$cap_y + $cap_pitch_y}]
}

# Make the load array's bottom plates one sheet at vss_rx
lassign [dict get $load_geometry plate] px1 py1 px2 py2
set sheet_left [expr {[lindex $load_centres 0 1] - ($px2 - $px1) / 2}]
set sheet_right [expr {[lindex $load_centres 5 1] + ($px2 - $px1) / 2}]
rect m3 $sheet_left [expr {$cap_y - $cap_pitch_y + $py1}] $sheet_right [expr {$cap_y + $cap_pitch_y + $py2}]
lappend trunk_extra [list $vss $cap_y [lindex $load_centres 5 0] m4]

# Order the trunks, the latch outputs nearest the rows with a free slot beside each
set nets {}
foreach net {out_p out_n vss_rx vdd_rx load tail in_p in_n hold_rise hold_fall itail idac} {
    lappend nets $net
}
foreach t $tracks {
    set net [lindex $t 0]
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
foreach net {vcm vcm_p vcm_n rst pd} {
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
if {[llength $nets] > $trunk_count} {
    error "[llength $nets] trunks do not fit in $trunk_count"
}
set index 0
foreach net $nets {
    set trunk_x($net) [expr {-1.5 - $index * $trunk_pitch - 0.2}]
    if {$net in {out_p out_n}} {
        incr index
    }
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr index
}

# Run each track to its trunk
foreach t $tracks {
    lassign $t net y x
    set tx $trunk_x($net)
    rect m2 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $tx $y
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

# Bring the metal 4 feeds in from the capacitors
foreach t $trunk_extra {
    lassign $t net y x layer
    set tx $trunk_x($net)
    rect m4 $x [expr {$y - 0.4}] [expr {$tx + 0.2}] [expr {$y + 0.4}]
    via3 $tx $y
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

# Deep n-well with its n-well ring, tied to vdd_rx along the top
set dnw_left [expr {$spine_left - 2.6}]
# Keep a PMOS row's n-well 1.3 um from the ring on the right, over the 1.27 um of nwell.2a
set dnw_right [expr {[lindex $rows_extent 2] + 2.9}]
set dnw_bottom [expr {[lindex $rows_extent 1] - 2.6}]
set dnw_top [expr {[lindex $rows_extent 3] + 2.6}]
rect dnwell $dnw_left $dnw_bottom $dnw_right $dnw_top
foreach {x1 y1 x2 y2} [list \
    [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_bottom + 1.6}] \
    [expr {$dnw_left - 0.4}] [expr {$dnw_top - 1.6}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}] \
    [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_left + 1.6}] [expr {$dnw_top + 0.4}] \
    [expr {$dnw_right - 1.6}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]] {
    rect nwell $x1 $y1 $x2 $y2
}
# Tap the ring on all four sides, because Magic wants every part of a long ring near a tap
proc ring_tap {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect nsc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}
set ring_y [expr {$dnw_top - 0.6}]
set ring_bottom [expr {$dnw_bottom + 0.6}]
set ring_left [expr {$dnw_left + 0.6}]
set ring_right [expr {$dnw_right - 0.6}]
ring_tap $ring_left $ring_y $ring_right $ring_y
ring_tap $ring_left $ring_bottom $ring_right $ring_bottom
ring_tap $ring_left $ring_bottom $ring_left $ring_y
ring_tap $ring_right $ring_bottom $ring_right $ring_y
set x $trunk_x($vdd)
via1 $x $ring_y
via2 $x $ring_y
set trunk_high($vdd) [expr {max($trunk_high($vdd), $ring_y)}]

# Draw the trunks and label the ports on them
set ports {in_p in_n vcm_p vcm_n vcm out_p out_n itail idac rst pd
    trim_rise[4] trim_rise[3] trim_rise[2] trim_rise[1] trim_rise[0]
    trim_fall[4] trim_fall[3] trim_fall[2] trim_fall[1] trim_fall[0] vdd_rx vss_rx}
foreach net $nets {
    if {$trunk_low($net) > $trunk_high($net)} {
        error "net $net reaches no track"
    }
    set x $trunk_x($net)
    set trunk_high($net) [expr {max($trunk_high($net), $trunk_low($net) + 0.6)}]
    rect m3 [expr {$x - 0.2}] [expr {$trunk_low($net) - 0.2}] [expr {$x + 0.2}] [expr {$trunk_high($net) + 0.2}]
    if {[lsearch -exact $ports $net] >= 0} {
        rect m3 [expr {$x - 0.2}] [expr {$trunk_high($net) - 0.2}] [expr {$x + 0.2}] [expr {$trunk_high($net) + 0.2}]
        label $net c m3
        port make
    }
}
foreach net {tx_p tx_n} y [list $tx_p_y $tx_n_y] {
    rect m3 $tx_left [expr {$y - 0.4}] [expr {$tx_left + 0.8}] [expr {$y + 0.4}]
    label $net c m3
    port make
}

# Write the layout
select top cell
puts "frontend: [box width] x [box height] internal units"
save frontend
gds write $root/build/layout/frontend.gds
quit -noprompt
