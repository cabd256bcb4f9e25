# Receiver front end layout

# Device sizes (um)
set input_finger  2.665 ;# six fingers make the 16 um input device, two the 5.33 um replica
set input_l       0.5
set diode_finger  1.0
set cross_finger  1.15
set load_l        0.5
set head_finger   4.0
set head_l        0.5
set steer_finger  4.0
set steer_l       0.5
set tail_finger   4.0   ;# two fingers a tail unit
set tail_l        1.0
set small_l       0.5
set unit_w        1.0
set unit_l        2.0
set cascode_w     0.5
set cascode_l     0.5
set switch_w      1.0
set switch_l      0.15
set inverter_w    0.42
set copy_finger   4.0   ;# two fingers make each 8 um replica load
set copy_l        2.0
set full_w        4.0
set full_l        2.0
set hold_finger   2.0   ;# two fingers a hold unit
set fold_finger   1.91  ;# two fingers make the 3.82 um fold diode
set fold_l        2.0
set res_w         0.69
set bias_res_l    8.8
set trim_res_l    62.0
set couple_unit   4.82
set load_unit     7.74

# Pitches (um)
set gap        0.4   ;# extent to extent inside a row
set lvt_gap    0.7   ;# where a low-threshold device meets a standard one
set pitch      0.46  ;# metal 2 tracks
set edge       0.45  ;# channel edge to its first track
set res_pitch  1.3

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
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

# Generate a kit device once for each size and note its terminals
# Strips are the source and drain contacts from left to right, pads the gate contacts.
array set made {}
proc device_cell {kind args} {
    global made shape
    set key [list $kind {*}$args]
    if {[info exists made($key)]} {return $made($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    writeall force $name
    set body {}
    foreach layer {ndiff pdiff xpolycontact ppolyres} {
        set body [concat $body [cell_rects $name $layer]]
    }
    lassign [bbox $body] bx1 by1 bx2 by2
    set all $body
    foreach layer {poly metal1 locali} {
        set all [concat $all [cell_rects $name $layer]]
    }
    set strips {}
    set pads {}
    foreach r [lsort -real -index 0 [cell_rects $name viali]] {
        lassign $r x1 y1 x2 y2
        set centre [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        if {($y1 + $y2) / 2 > $by1 && ($y1 + $y2) / 2 < $by2 && ![string match res* $kind]} {
            lappend strips $centre
        } else {
            lappend pads $centre
        }
    }
    set shape($name) [dict create extent [bbox $all] body [list $bx1 $by1 $bx2 $by2] strips $strips pads $pads]
    set made($key) $name
    return $name
}

# Place a cell with the lower left corner of its extent at x y
# Returns the extent and terminals in place, each terminal as x, bottom and top.
proc place {name x y} {
    global shape
    lassign [dict get $shape($name) extent] ex1 ey1 ex2 ey2
    set ox [grid [expr {$x - $ex1}]]
    set oy [grid [expr {$y - $ey1}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $ox] [um $oy]
    set moved {}
    foreach part {strips pads} {
        set list {}
        foreach t [dict get $shape($name) $part] {
            lassign $t tx tb tt
            lappend list [list [expr {$ox + $tx}] [expr {$oy + $tb}] [expr {$oy + $tt}]]
        }
        dict set moved $part $list
    }
    lassign [dict get $shape($name) body] bx1 by1 bx2 by2
    dict set moved body [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
    dict set moved right [expr {$x + $ex2 - $ex1}]
    dict set moved top [expr {$y + $ey2 - $ey1}]
    return $moved
}

proc resistor {l x y} {
    global res_w
    set name [device_cell res_high_po_0p69 w $res_w l $l guard 0 nx 1]
    return [place $name $x $y]
}

# Channels of metal 2 tracks
# Each track lists the nets that share it, and their spans must never overlap; "-" leaves a track empty.
array set track_y {}
array set track_index {}
array set span {}
proc channel {name top tracks} {
    global track_y track_index pitch edge
    set i 0
    foreach track $tracks {
        set y [expr {$top - $edge - $i * $pitch}]
        foreach net $track {
            if {$net ne "-"} {
                set track_y($name,$net) $y
                set track_index($name,$net) $i
            }
        }
        incr i
    }
    return [expr {$top - 2 * $edge - ($i - 1) * $pitch}]
}

proc extend {name net x} {
    global span
    if {[info exists span($name,$net)]} {
        lassign $span($name,$net) a b
        set span($name,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set span($name,$net) [list $x $x]
    }
}

# Run one terminal into its net's track with a metal 1 stub
proc hook {name net x y} {
    global track_y
    if {![info exists track_y($name,$net)]} {
        error "channel $name has no track for $net"
    }
    set yt $track_y($name,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y,$yt)}] [expr {$x + 0.115}] [expr {max($y,$yt)}]
    via1 $x $yt
    extend $name $net $x
}

# Wire a placed device, strips into one channel and pads into the other
# A flipped device has its pads above, so its strips run down. "" leaves a terminal open.
proc wire {device strip_channel strip_nets pad_channel pad_nets {flip 0}} {
    foreach t [dict get $device strips] net $strip_nets {
        if {$net eq ""} {continue}
        lassign $t x bottom top
        hook $strip_channel $net $x [expr {$flip ? $bottom + 0.05 : $top - 0.05}]
    }
    foreach t [dict get $device pads] net $pad_nets {
        if {$net eq ""} {continue}
        lassign $t x bottom top
        hook $pad_channel $net $x [expr {$flip ? $top - 0.05 : $bottom + 0.05}]
    }
}

# Place a row of devices left to right and wire each one
# Each entry is kind, w, l, fingers, strip nets, pad nets and the space before it.
# Pads line up along the row, below it or above it when flipped.
proc row_height {entries {flip 0}} {
    global shape
    set height 0
    foreach entry $entries {
        lassign $entry kind w l nf
        set name [device_cell $kind w $w l $l nf $nf guard 0 topc $flip botc [expr {!$flip}]]
        lassign [dict get $shape($name) extent] ex1 ey1 ex2 ey2
        set height [expr {max($height, $ey2 - $ey1)}]
    }
    return $height
}

proc row {entries x edge strip_channel pad_channel {flip 0}} {
    global shape
    set height [row_height $entries $flip]
    set devices {}
    foreach entry $entries {
        lassign $entry kind w l nf strip_nets pad_nets space
        set name [device_cell $kind w $w l $l nf $nf guard 0 topc $flip botc [expr {!$flip}]]
        lassign [dict get $shape($name) extent] ex1 ey1 ex2 ey2
        set x [expr {$x + $space}]
        set y [expr {$flip ? $edge - ($ey2 - $ey1) : $edge - $height}]
        set device [place $name $x $y]
        wire $device $strip_channel $strip_nets $pad_channel $pad_nets $flip
        lappend devices $device
        set x [dict get $device right]
    }
    return [list $x [expr {$edge - $height}] $devices]
}

# Join one net's tracks in several channels with a metal 3 spine
proc spine {net x channels} {
    global track_y
    set low 1e9
    set high -1e9
    foreach name $channels {
        if {![info exists track_y($name,$net)]} {
            error "channel $name has no track for $net"
        }
        set y $track_y($name,$net)
        via2 $x $y
        extend $name $net $x
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect m3 [expr {$x - 0.21}] [expr {$low - 0.21}] [expr {$x + 0.21}] [expr {$high + 0.21}]
    vertical $net $x $low $high
}

# Keep every metal 3 spine and line clear of the others
set verticals {}
proc vertical {net x low high} {
    global verticals
    foreach other $verticals {
        lassign $other who a b c
        if {$who ne $net && abs($x - $a) < 0.719 && $low < $c + 0.7 && $b < $high + 0.7} {
            error "metal 3 of $net at $x meets $who at $a"
        }
    }
    lappend verticals [list $net $x $low $high]
}

# Draw every track over its span, after checking that shared tracks keep apart
proc draw_tracks {} {
    global span track_y track_index
    array set used {}
    foreach key [lsort [array names span]] {
        lassign [split $key ,] name net
        lassign $span($key) x1 x2
        set slot $name,$track_index($key)
        if {[info exists used($slot)]} {
            foreach other $used($slot) {
                lassign $other a b who
                if {$x1 < $b + 0.8 && $a < $x2 + 0.8} {
                    error "$net and $who overlap on track $slot"
                }
            }
        }
        lappend used($slot) [list $x1 $x2 $net]
        set y $track_y($key)
        rect m2 [expr {$x1 - 0.19}] [expr {$y - 0.14}] [expr {$x2 + 0.19}] [expr {$y + 0.14}]
    }
}

# Body tap over a rectangle, with its metal 1 unless told otherwise
proc tap_rect {type x1 y1 x2 y2 {metal 1}} {
    rect [expr {$type eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    rect [expr {$type eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.09}] [expr {$x2 - 0.06}] [expr {$y2 - 0.09}]
    }
}

proc tap {type x1 x2 y {metal 1}} {
    tap_rect $type $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}] $metal
}

# Tap ring on the four sides of a rectangle, centred on its edges
proc tap_ring {type x1 y1 x2 y2} {
    tap_rect $type [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
    tap_rect $type [expr {$x1 - 0.205}] [expr {$y2 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    tap_rect $type [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y2 + 0.205}]
    tap_rect $type [expr {$x2 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
}

# Tie a tap's metal 1 to the metal 2 track of its net just above or below
proc tie {name net x y} {
    global track_y
    set yt $track_y($name,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y,$yt)}] [expr {$x + 0.115}] [expr {max($y,$yt)}]
    via1 $x $yt
    extend $name $net $x
}

# Label a port on a small metal pad
proc pin {net layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make
}

load frontend -force
box values 0 0 0 0

set vdd vdd_rx
set vss vss_rx
set n nfet_01v8
set nl nfet_01v8_lvt
set p pfet_01v8
set pl pfet_01v8_lvt

# Floor plan
# The resistors take a column on the left, next to the capacitors outside the well, and the other
# rows sit to the right of a gutter of metal 3 spines.
set gutter_x 14.0
foreach {net index} {vss_rx 0 vcm 1 idac 2 rise_gate_p 3 rise_gate_n 4 fall_gate_p 5 fall_gate_n 6 vdd_rx 7} {
    set gutter($net) [expr {$gutter_x + 0.4 + 0.75 * $index}]
}
set xr [expr {$gutter_x + 0.75 * 8 + 0.6}]

# Bias resistor tracks and the PMOS row's source and drain tracks
set bias_top_bottom [channel bias_top 0 {{vcm_p} {vcm_n}}]
set pmos_sd_bottom [channel pmos_sd 0 {
    {load rise_rload fall_rload} {out_p fall_drain_n} {vdd_rx} {out_n fall_drain_p}
    {rise_drain_n fall_fulldiode} {rise_drain_p fall_fold} {rise_fold} {rise_fulldiode}
    {rise_gate_p} {fall_gate_p}}]

# Latch loads, header and replica loads
# Each load pair is ABBA in one diffusion, so every pair shares its load node in the middle strips.
set pmos_row [list \
    [list $pl $diode_finger $load_l 1 {vdd_rx vdd_rx} {vdd_rx} 0] \
    [list $pl $diode_finger $load_l 4 {out_p load out_n load out_p} {out_p out_n out_n out_p} $gap] \
    [list $pl $cross_finger $load_l 4 {out_p load out_n load out_p} {out_n out_p out_p out_n} $gap] \
    [list $pl $cross_finger $load_l 1 {vdd_rx vdd_rx} {vdd_rx} $gap] \
    [list $p $head_finger $head_l 4 {vdd_rx load vdd_rx load vdd_rx} {pd pd pd pd} $lvt_gap]]
foreach dac {rise fall} {
    lappend pmos_row \
        [list $p $head_finger $head_l 2 [list vdd_rx ${dac}_rload vdd_rx] {pd pd} $lvt_gap] \
        [list $pl $copy_finger $copy_l 4 [list ${dac}_drain_n ${dac}_rload ${dac}_drain_p ${dac}_rload ${dac}_drain_n] \
            [lrepeat 4 ${dac}_drain_n] $lvt_gap] \
        [list $pl $copy_finger $copy_l 4 [list ${dac}_fold ${dac}_rload ${dac}_drain_p ${dac}_rload ${dac}_fold] \
            [lrepeat 4 ${dac}_drain_p] $gap] \
        [list $pl $full_w $full_l 2 [list ${dac}_fulldiode vdd_rx ${dac}_gate_p] [lrepeat 2 ${dac}_fulldiode] $gap]
}
set pmos_edge [expr {$pmos_sd_bottom - 0.3}]
set pmos_g_bottom [channel pmos_g [expr {$pmos_edge - [row_height $pmos_row] - 0.2}] {
    {out_p rise_drain_n} {pd} {out_n rise_drain_p} {fall_drain_n} {fall_drain_p} {vdd_rx fall_fulldiode}
    {rise_fulldiode}}]
lassign [row $pmos_row $xr $pmos_edge pmos_sd pmos_g] pmos_right pmos_bottom pmos_devices

# Input pair and replica pairs
# Each pair is ABBA in one diffusion with dummies at its ends, and the replicas copy the input
# pair's finger width, so the main pair and its replicas drift together.
set input_sd_bottom [channel input_sd [expr {$pmos_g_bottom - 0.6}] {
    {vss_rx} {-} {out_n rise_drain_p fall_drain_p} {xlatch_tail rise_rtail fall_rtail}
    {out_p rise_drain_n fall_drain_n}}]
set dummy [list $n $input_finger $input_l 1 {vss_rx vss_rx} {vss_rx}]
set input_row [list [concat $dummy 0] \
    [list $n $input_finger $input_l 12 \
        {out_n xlatch_tail out_p xlatch_tail out_n xlatch_tail out_p xlatch_tail out_n xlatch_tail out_p xlatch_tail out_n} \
        {in_p in_n in_n in_p in_p in_n in_n in_p in_p in_n in_n in_p} $gap] \
    [concat $dummy $gap]]
foreach dac {rise fall} {
    lappend input_row [concat $dummy $gap] \
        [list $n $input_finger $input_l 4 [list ${dac}_drain_p ${dac}_rtail ${dac}_drain_n ${dac}_rtail ${dac}_drain_p] \
            [list ${dac}_gate_p ${dac}_gate_n ${dac}_gate_n ${dac}_gate_p] $gap] \
        [concat $dummy $gap]
}
set input_edge [expr {$input_sd_bottom - 0.3}]
set input_bottom [expr {$input_edge - [row_height $input_row]}]

# Bias resistors between dummies, in_p and in_n at their lower ends
set res_cell [device_cell res_high_po_0p69 w $res_w l $bias_res_l guard 0 nx 1]
lassign [dict get $shape($res_cell) extent] ex1 ey1 ex2 ey2
set bias_res_y [expr {$bias_top_bottom - 0.2 - ($ey2 - $ey1)}]
set input_g_top [expr {min($input_bottom, $bias_res_y) - 0.3}]
set input_g_bottom [channel input_g $input_g_top {
    {in_p} {in_n} {vss_rx} {rise_gate_p} {rise_gate_n} {fall_gate_p} {fall_gate_n}}]
lassign [row $input_row $xr $input_edge input_sd input_g] input_right - input_devices

# Tie a dummy resistor's ends together, so it extracts as a shorted device
proc short_resistor {device} {
    lassign [lsort -real -index 1 [dict get $device pads]] low high
    set x [lindex $low 0]
    rect m1 [expr {$x - 0.2}] [lindex $low 1] [expr {$x + 0.2}] [lindex $high 2]
}

set x [expr {$gutter_x - 0.6 - 4 * $res_pitch}]
foreach top {- vcm_p vcm_n -} bottom {- in_p in_n -} {
    set device [resistor $bias_res_l $x $bias_res_y]
    lassign [lsort -real -index 1 [dict get $device pads]] low high
    if {$top eq "-"} {
        short_resistor $device
    } else {
        hook bias_top $top [lindex $high 0] [expr {[lindex $high 2] - 0.05}]
        hook input_g $bottom [lindex $low 0] [expr {[lindex $low 1] + 0.05}]
    }
    set x [expr {$x + $res_pitch}]
}

# Threshold resistors R_T, each DAC's halves in common centroid about vcm
set res_cell [device_cell res_high_po_0p69 w $res_w l $trim_res_l guard 0 nx 1]
lassign [dict get $shape($res_cell) extent] ex1 ey1 ex2 ey2
set trim_res_y [expr {$input_g_bottom - 0.3 - ($ey2 - $ey1)}]
set rt_bottom_bottom [channel rt_bottom [expr {$trim_res_y - 0.3}] {{vcm}}]
set x 0.4
foreach top {- rise_gate_p rise_gate_n rise_gate_n rise_gate_p fall_gate_p fall_gate_n fall_gate_n fall_gate_p -} {
    set device [resistor $trim_res_l $x $trim_res_y]
    lassign [lsort -real -index 1 [dict get $device pads]] low high
    if {$top eq "-"} {
        short_resistor $device
    } else {
        hook input_g $top [lindex $high 0] [expr {[lindex $high 2] - 0.05}]
        hook rt_bottom vcm [lindex $low 0] [expr {[lindex $low 1] + 0.05}]
    }
    set x [expr {$x + $res_pitch}]
}

# Reset and power-down devices, steering pairs, tail mirror and hold units
# The tail row is one diffusion of two-finger units with the replica tails inside it and a shorted
# dummy finger at each end.
set row3_sd_bottom [channel row3_sd [expr {$input_g_bottom - 0.3}] {
    {vss_rx} {-} {out_p} {load} {out_n} {hold_rise} {hold_fall} {xlatch_tail} {rise_rtail} {fall_rtail}
    {itail rise_fold} {idac fall_fold}}]
set row3 [list \
    [list $n 1.0 $small_l 1 {out_p vss_rx} {rst} 0] \
    [list $n 0.42 $small_l 1 {out_p vss_rx} {pd} $gap] \
    [list $n 0.42 $small_l 1 {out_n vss_rx} {pd} $gap] \
    [list $nl $steer_finger $steer_l 4 {out_p hold_rise load hold_rise out_p} {out_n out_p out_p out_n} $lvt_gap] \
    [list $nl $steer_finger $steer_l 4 {out_n hold_fall load hold_fall out_n} {out_p out_n out_n out_p} $gap] \
    [list $n $tail_finger $tail_l 14 \
        {vss_rx vss_rx xlatch_tail vss_rx rise_rtail vss_rx xlatch_tail vss_rx itail vss_rx fall_rtail vss_rx xlatch_tail vss_rx vss_rx} \
        [concat vss_rx [lrepeat 12 itail] vss_rx] $lvt_gap] \
    [list $n 0.42 $small_l 1 {itail vss_rx} {pd} $gap] \
    [list $n 0.42 $small_l 1 {idac vss_rx} {pd} $gap]]
foreach dac {rise fall} {
    set hold hold_$dac
    lappend row3 \
        [list $n $hold_finger $fold_l 2 [list vss_rx $hold vss_rx] [lrepeat 2 ${dac}_fold] $gap] \
        [list $n $hold_finger $fold_l 2 [list vss_rx $hold vss_rx] [lrepeat 2 ${dac}_fold] $gap] \
        [list $n $fold_finger $fold_l 2 [list vss_rx ${dac}_fold vss_rx] [lrepeat 2 ${dac}_fold] $gap] \
        [list $n $hold_finger $fold_l 2 [list vss_rx $hold vss_rx] [lrepeat 2 ${dac}_fold] $gap]
}
set row3_edge [expr {$row3_sd_bottom - 0.3}]
set row3_g_bottom [channel row3_g [expr {$row3_edge - [row_height $row3] - 0.2}] {
    {out_p} {pd} {out_n} {rst rise_fold fall_fold} {itail} {-} {vss_rx}}]
lassign [row $row3 $xr $row3_edge row3_sd row3_g] row3_right - row3_devices

# Code inverters and steering switches of each DAC, gates above
set switch_g_bottom [channel switch_g [expr {$row3_g_bottom - 0.3}] {
    {trim_rise[0] trim_fall[0]} {trim_rise[1] trim_fall[1]} {trim_rise[2] trim_fall[2]}
    {trim_rise[3] trim_fall[3]} {trim_rise[4] trim_fall[4]}
    {rise_bitb0 fall_bitb0} {rise_bitb1 fall_bitb1} {rise_bitb2 fall_bitb2} {rise_bitb3 fall_bitb3}
    {rise_bitb4 fall_bitb4}}]
set switch_row {}
set pmos_groups {}
foreach dac {rise fall} {
    set space [expr {$dac eq "rise" ? 0 : 1.6}]
    for {set k 0} {$k < 5} {incr k} {
        lappend switch_row [list $p $inverter_w $small_l 1 [list ${dac}_bitb$k vdd_rx] [list trim_${dac}\[$k\]] $space]
        set space $gap
    }
    set space 1.6
    for {set k 0} {$k < 5} {incr k} {
        lappend switch_row [list $n $inverter_w $small_l 1 [list ${dac}_bitb$k vss_rx] [list trim_${dac}\[$k\]] $space]
        set space $gap
    }
    set space $lvt_gap
    for {set k 0} {$k < 5} {incr k} {
        lappend switch_row \
            [list $nl $switch_w $switch_l 1 [list ${dac}_gate_n ${dac}_steer$k] [list trim_${dac}\[$k\]] $space] \
            [list $nl $switch_w $switch_l 1 [list ${dac}_steer$k ${dac}_gate_p] [list ${dac}_bitb$k] $gap]
        set space $gap
    }
}
set switch_edge [expr {$switch_g_bottom - 0.3}]
set switch_bottom [expr {$switch_edge - [row_height $switch_row 1]}]
set tap_y [expr {$switch_bottom - 0.5}]
set bus_tracks {{vdd_rx} {rise_bitb0 fall_bitb0} {rise_bitb1 fall_bitb1} {rise_bitb2 fall_bitb2}
    {rise_bitb3 fall_bitb3} {rise_bitb4 fall_bitb4} {rise_gate_n} {rise_gate_p} {fall_gate_n} {fall_gate_p}
    {rise_fulldiode} {fall_fulldiode} {-} {-}}
foreach dac {rise fall} {
    for {set k 0} {$k < 5} {incr k} {lappend bus_tracks ${dac}_steer$k}
    for {set k 1} {$k < 5} {incr k} {lappend bus_tracks ${dac}_cascode$k}
}
lappend bus_tracks vss_rx
set bus_bottom [channel bus [expr {$tap_y - 0.3}] $bus_tracks]
lassign [row $switch_row $xr $switch_edge bus switch_g 1] switch_right - switch_devices

# Tap the switch row from the top of its bus
# The taps carry local interconnect only, and each supply stub that crosses one gets a contact.
proc stub_contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
foreach first {0 20} {
    set pmos_left [expr {[lindex [dict get [lindex $switch_devices $first] body] 0] - 0.4}]
    set pmos_right [expr {[lindex [dict get [lindex $switch_devices [expr {$first + 4}]] body] 2] + 0.4}]
    rect nwell $pmos_left [expr {$tap_y - 0.5}] $pmos_right [expr {$switch_edge + 0.3}]
    tap n [expr {$pmos_left + 0.3}] [expr {$pmos_right - 0.3}] $tap_y 0
    set last [lindex $switch_devices [expr {$first + 19}]]
    tap p [expr {$pmos_right + 0.5}] [expr {[dict get $last right] + 0.2}] $tap_y 0
    for {set k 0} {$k < 10} {incr k} {
        stub_contact [lindex [dict get [lindex $switch_devices [expr {$first + $k}]] strips] 1 0] $tap_y
    }
}

# DAC unit array
# Rise units are upper case and fall units lower case: A to E are the groups of bits 0 to 4, F the
# full-scale bank, + the reference diode and . a dummy. Every group is split between the upper half of a column
# and the lower half of the column mirrored about the centre, so each centroid sits near the middle.
set dac_map {
    FFFEFED.+++cdefefff
    FFFEFED++++cdefefff
    FFFEFEDB+++cdefefff
    FFFEFEDB+++cdefefaf
    fffefedb+++CDEFEFAF
    fffefedb+++CDEFEFFF
    fffefed++++CDEFEFFF
    fffefed++++CDEFEFFF
}
set unit_cell [device_cell $n w $unit_w l $unit_l nf 1 guard 0 topc 0 botc 1]
set cascode_cell [device_cell $nl w $cascode_w l $cascode_l nf 1 guard 0 topc 0 botc 1]
lassign [dict get $shape($unit_cell) extent] ex1 ey1 ex2 ey2
set unit_width [expr {$ex2 - $ex1}]
set unit_height [expr {$ey2 - $ey1}]
lassign [dict get $shape($cascode_cell) extent] ex1 ey1 ex2 ey2
set cascode_width [expr {$ex2 - $ex1}]
set tile_pitch [expr {$unit_width + $cascode_width + 2 * $gap}]
set slots {0.35 1.07 1.79 2.51 3.23 3.95}
set columns [expr {[string length [lindex $dac_map 0]] + 2}]
set rows [expr {[llength $dac_map] + 2}]
set array_x [expr {$xr + 0.3}]

# Channels between the unit rows, with a local interconnect tap in every other one
set y [expr {$bus_bottom - 0.3}]
for {set r 0} {$r < $rows} {incr r} {
    set row_bottom($r) [expr {$y - $unit_height}]
    set k [expr {$r + 1}]
    set tracks [expr {$k == $rows ? {{vss_rx}} : {{vcm} {idac} {vss_rx}}}]
    set bottom [channel dac$k [expr {$row_bottom($r) - 0.2}] $tracks]
    set tap_at($k) ""
    if {$k % 2 == 1 && $k < $rows} {
        set tap_at($k) [expr {$bottom - 0.1}]
        tap p $array_x [expr {$array_x + $columns * $tile_pitch}] $tap_at($k) 0
        set bottom [expr {$bottom - 0.55}]
    }
    set y [expr {$bottom - 0.25}]
}
set array_bottom $bottom

# Run a source or drain stub up to its track, with a contact where it crosses a tap
proc dac_stub {r net x y} {
    global tap_at
    if {$r == 0} {
        hook bus $net $x $y
        return
    }
    hook dac$r $net $x $y
    if {$tap_at($r) ne "" && $net eq "vss_rx"} {
        stub_contact $x $tap_at($r)
    }
}

# Bring one contact of a unit to its metal 3 line through a metal 2 jog
array set line_low {}
array set line_net {}
proc to_line {x y slot_x key net} {
    global line_low line_net
    via1 $x $y
    rect m2 [expr {min($x, $slot_x) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $slot_x) + 0.13}] [expr {$y + 0.13}]
    via2 $slot_x $y
    if {[info exists line_net($key)] && $line_net($key) ne $net} {
        error "line $key carries $line_net($key) and $net"
    }
    set line_net($key) $net
    if {![info exists line_low($key)] || $line_low($key) > $y} {
        set line_low($key) $y
    }
}

# Draw the tiles, a dummy ring around the map
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$array_x + $c * $tile_pitch}]
        if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
            set code .
        } else {
            set code [string index [lindex $dac_map [expr {$r - 1}]] [expr {$c - 1}]]
        }
        set unit [place $unit_cell $x0 $row_bottom($r)]
        lassign [dict get $unit strips] source drain
        set pad [lindex [dict get $unit pads] 0]
        set below dac[expr {$r + 1}]
        dac_stub $r vss_rx [lindex $source 0] [expr {[lindex $source 2] - 0.05}]
        if {$code eq "."} {
            dac_stub $r vss_rx [lindex $drain 0] [expr {[lindex $drain 2] - 0.05}]
            hook $below vss_rx [lindex $pad 0] [expr {[lindex $pad 1] + 0.05}]
            continue
        }
        hook $below idac [lindex $pad 0] [expr {[lindex $pad 1] + 0.05}]
        if {$code eq "+"} {
            dac_stub $r idac [lindex $drain 0] [expr {[lindex $drain 2] - 0.05}]
            continue
        }

        # Cascode beside its unit, joined by a metal 1 bar
        set dac [expr {[string is upper $code] ? "rise" : "fall"}]
        set bit [string first [string toupper $code] ABCDEF]
        set cascode [place $cascode_cell [expr {$x0 + $unit_width + $gap}] $row_bottom($r)]
        lassign [dict get $cascode strips] middle top
        set cpad [lindex [dict get $cascode pads] 0]
        hook $below vcm [lindex $cpad 0] [expr {[lindex $cpad 1] + 0.05}]
        set bar_y [expr {([lindex $middle 1] + [lindex $middle 2]) / 2}]
        rect m1 [expr {[lindex $drain 0] - 0.115}] [expr {$bar_y - 0.115}] [expr {[lindex $middle 0] + 0.115}] [expr {$bar_y + 0.115}]

        # Drain and shared middle node to the column's lines, upper and lower halves apart
        set half [expr {$r <= [llength $dac_map] / 2 ? 0 : 3}]
        set drain_y [expr {[lindex $drain 2] - 0.25}]
        rect m1 [expr {[lindex $top 0] - 0.115}] [lindex $top 1] [expr {[lindex $top 0] + 0.115}] [expr {$drain_y + 0.18}]
        set net [expr {$bit == 5 ? "${dac}_fulldiode" : "${dac}_steer$bit"}]
        set slot [expr {$half + ($bit == 0 ? 1 : 0)}]
        to_line [lindex $top 0] $drain_y [expr {$x0 + [lindex $slots $slot]}] $c,$slot $net
        if {$bit >= 1 && $bit <= 4} {
            set slot [expr {$half + 2}]
            to_line [lindex $middle 0] $bar_y [expr {$x0 + [lindex $slots $slot]}] $c,$slot ${dac}_cascode$bit
        }
    }
}

# Run every line up to its bus track
foreach key [array names line_net] {
    lassign [split $key ,] c slot
    set x [expr {$array_x + $c * $tile_pitch + [lindex $slots $slot]}]
    set net $line_net($key)
    set y $track_y(bus,$net)
    rect m3 [expr {$x - 0.21}] [expr {$line_low($key) - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    vertical $net $x $line_low($key) $y
    via2 $x $y
    extend bus $net $x
}
set array_right [expr {$array_x + $columns * $tile_pitch}]

# Taps along the input row and below the middle row
set y $track_y(input_sd,vss_rx)
tap p $xr $input_right $y
set y $track_y(row3_g,vss_rx)
tap p $xr $row3_right $y

# Spines in the gutter
set dac_all {}
for {set k 1} {$k < $rows} {incr k} {lappend dac_all dac$k}
spine vss_rx $gutter(vss_rx) [concat input_sd input_g row3_sd row3_g bus $dac_all dac$rows]
spine vcm $gutter(vcm) [concat rt_bottom $dac_all]
spine idac $gutter(idac) [concat row3_sd $dac_all]
spine vdd_rx $gutter(vdd_rx) {pmos_sd pmos_g bus}
foreach dac {rise fall} {
    spine ${dac}_gate_p $gutter(${dac}_gate_p) {pmos_sd input_g bus}
    spine ${dac}_gate_n $gutter(${dac}_gate_n) {input_g bus}
}

# Spines of the latch, beside its loads
# The load spine runs between out_p and out_n, and every channel puts a quiet track between them, because their mutual capacitance counts twice in the latch's regeneration.
spine out_p [expr {$xr + 1.0}] {pmos_sd pmos_g input_sd row3_sd row3_g}
spine load [expr {$xr + 1.75}] {pmos_sd row3_sd}
spine out_n [expr {$xr + 2.5}] {pmos_sd pmos_g input_sd row3_sd row3_g}
spine pd [expr {$xr + 3.25}] {pmos_g row3_g}
set input_pair [lindex $input_devices 1]
spine xlatch_tail [expr {[dict get $input_pair right] + 0.2}] {input_sd row3_sd}
set tail_row [lindex $row3_devices 5]
spine itail [lindex [dict get $tail_row strips] 8 0] {row3_sd row3_g}

# Spines of each replica at its own strips
foreach dac {rise fall} index {4 7} {
    lassign [dict get [lindex $input_devices $index] strips] s0 s1 s2
    spine ${dac}_drain_p [lindex $s0 0] {pmos_sd pmos_g input_sd}
    spine ${dac}_rtail [lindex $s1 0] {input_sd row3_sd}
    spine ${dac}_drain_n [lindex $s2 0] {pmos_sd pmos_g input_sd}
}
foreach dac {rise fall} index {10 14} full {8 12} {
    spine ${dac}_fold [lindex [dict get [lindex $row3_devices $index] strips] 1 0] {pmos_sd row3_sd row3_g}
    spine ${dac}_fulldiode [lindex [dict get [lindex $pmos_devices $full] strips] 0 0] {pmos_sd pmos_g bus}
}
foreach dac {rise fall} first {0 20} {
    for {set k 0} {$k < 5} {incr k} {
        set inverter [lindex $switch_devices [expr {$first + $k}]]
        spine ${dac}_bitb$k [lindex [dict get $inverter strips] 0 0] {switch_g bus}
    }
}

# Coupling and load capacitors over the substrate, left of the well
# Each array is ABBA along its middle row with a ring of dummy units. Top plates are wired in metal 4,
# bottom plates in metal 3, and the coupling array is outermost, so tx_p and tx_n face the transmitter.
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
set couple_pitch [expr {[lindex [dict get $couple_geometry plate] 2] - [lindex [dict get $couple_geometry plate] 0] + 1.2}]
set load_pitch [expr {[lindex [dict get $load_geometry plate] 2] - [lindex [dict get $load_geometry plate] 0] + 1.2}]
set cap_y [grid [expr {$track_y(input_g,in_p) - $bus_offset / 2}]]
set load_left [expr {-8.0 - 6 * $load_pitch}]
set couple_left [expr {$load_left - 6 * $couple_pitch}]

# Draw one array of six columns and three rows, returning the unit centres of each column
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

# Run the top-plate buses into the well and drop them onto the input tracks
set bus_left [expr {[lindex $couple_centres 1 0] - 0.5}]
foreach net {in_p in_n} sign {1 -1} x {0.35 1.1} {
    set y [expr {$cap_y + $sign * $bus_offset}]
    rect m4 $bus_left [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    via3 $x $y
    set yt $track_y(input_g,$net)
    rect m3 [expr {$x - 0.21}] [expr {min($y,$yt) - 0.21}] [expr {$x + 0.21}] [expr {max($y,$yt) + 0.21}]
    vertical $net $x [expr {min($y,$yt)}] [expr {max($y,$yt)}]
    via2 $x $yt
    extend input_g $net $x
    box values [um [expr {$bus_left}]] [um [expr {$y - 0.4}]] [um [expr {$bus_left + 0.8}]] [um [expr {$y + 0.4}]]
    label $net c m4
    port make
}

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
foreach net {tx_p tx_n} y [list $tx_p_y $tx_n_y] {
    box values [um $tx_left] [um [expr {$y - 0.4}]] [um [expr {$tx_left + 0.8}]] [um [expr {$y + 0.4}]]
    label $net c m3
    port make
}

# Join the dummy ring of the coupling array to the load array's bottom plates
foreach row {-1 1} {
    set y [expr {$cap_y + $row * $cap_pitch_y}]
    rect m3 [lindex $couple_centres 0 1] [expr {$y - 0.5}] [lindex $load_centres 0 1] [expr {$y + 0.5}]
}
foreach column {0 5} {
    set x [lindex $couple_centres $column 1]
    rect m3 [expr {$x - 0.5}] [expr {$cap_y - $cap_pitch_y}] [expr {$x + 0.5}] [expr {$cap_y + $cap_pitch_y}]
}

# Make the load array's bottom plates one sheet at vss_rx, fed in metal 4 from the gutter spine
lassign [dict get $load_geometry plate] px1 py1 px2 py2
set sheet_left [expr {[lindex $load_centres 0 1] - ($px2 - $px1) / 2}]
set sheet_right [expr {[lindex $load_centres 5 1] + ($px2 - $px1) / 2}]
rect m3 $sheet_left [expr {$cap_y - $cap_pitch_y + $py1}] $sheet_right [expr {$cap_y + $cap_pitch_y + $py2}]
rect m4 [lindex $load_centres 5 0] [expr {$cap_y - 0.4}] [expr {$gutter(vss_rx) + 0.2}] [expr {$cap_y + 0.4}]
via3 $gutter(vss_rx) $cap_y
set caps_top [expr {$cap_y + $cap_pitch_y + $py2}]
set caps_bottom [expr {$cap_y - $cap_pitch_y + $py1}]

# Deep n-well with its n-well ring, tied to vdd_rx and tapped on all four sides
set content_right [expr {max($pmos_right, $array_right, $input_right, $row3_right, $switch_right)}]
set content_bottom [expr {min($array_bottom, $rt_bottom_bottom)}]
set dnw_left -2.6
set dnw_right [expr {$content_right + 2.9}]
set dnw_top 2.6
set dnw_bottom [expr {$content_bottom - 2.6}]
rect dnwell $dnw_left $dnw_bottom $dnw_right $dnw_top
foreach {x1 y1 x2 y2} [list \
    [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_bottom + 1.6}] \
    [expr {$dnw_left - 0.4}] [expr {$dnw_top - 1.6}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}] \
    [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_left + 1.6}] [expr {$dnw_top + 0.4}] \
    [expr {$dnw_right - 1.6}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]] {
    rect nwell $x1 $y1 $x2 $y2
}
set ring_top [expr {$dnw_top - 0.6}]
tap_ring n [expr {$dnw_left + 0.6}] [expr {$dnw_bottom + 0.6}] [expr {$dnw_right - 0.6}] $ring_top
foreach x [list $gutter(vdd_rx) [expr {$pmos_right + 0.6}]] {
    tie pmos_sd vdd_rx $x $ring_top
}
puts "frontend: deep n-well [format %.2f [expr {$dnw_right - $dnw_left}]] um by [format %.2f [expr {$dnw_top - $dnw_bottom}]] um, [format %.0f [expr {($dnw_right - $dnw_left) * ($dnw_top - $dnw_bottom)}]] um2"

# Join the PMOS row's n-well to the ring above it and on its right
rect nwell [expr {$xr - 0.6}] [expr {$pmos_bottom - 0.3}] $dnw_right $dnw_top

# Substrate ring tied to vss around the well and both arrays
set sub_left [expr {$couple_left - 3.0}]
set sub_right [expr {$dnw_right + 3.0}]
set sub_top [expr {max($dnw_top, $caps_top) + 3.0}]
set sub_bottom [expr {min($dnw_bottom, $caps_bottom) - 3.0}]
tap_ring p $sub_left $sub_bottom $sub_right $sub_top

# Draw the tracks and label the ports
draw_tracks
proc port_on {channel net} {
    global span track_y
    lassign $span($channel,$net) x1 x2
    pin $net m2 $x1 $track_y($channel,$net)
}
pin vss m1 $sub_left [expr {($sub_top + $sub_bottom) / 2}]
pin vdd_rx m1 [expr {$dnw_left + 0.6}] [expr {($dnw_top + $dnw_bottom) / 2}]
port_on bus vss_rx
port_on bias_top vcm_p
port_on bias_top vcm_n
port_on rt_bottom vcm
port_on pmos_sd out_p
port_on pmos_sd out_n
port_on row3_sd itail
port_on row3_sd idac
port_on row3_g rst
port_on pmos_g pd
foreach dac {rise fall} {
    for {set k 4} {$k >= 0} {incr k -1} {
        port_on switch_g trim_${dac}\[$k\]
    }
}

# Write the layout
select top cell
puts "frontend: [box width] x [box height] internal units"
save frontend
gds write $root/build/layout/frontend.gds
quit -noprompt
