# Run by magic -dnull -noconsole with the kit's magicrc; writes $env(BALIX_GDS).

# SIZES
set tca_cols 8                  ;# active columns, a multiple of 8
set tca_units 16                ;# units of each of M1 to M4
set tca_rows [expr {4 * $tca_units / $tca_cols}]
set follower_rows 4             ;# one M5 and one M6 unit per row
set sink_per_row 8              ;# M9 units per row, half each side of the followers
set quad_units 8                ;# Nx=1 cells of each of Q1 to Q4
set cascode_units 4             ;# Nx=1 cells of each of QC1 and QC2

set ports {vcc gnd gp gn lop lon ntail nbias tinp tinn}

# Labels of inner nets carry the flat name of the extracted netlist (xtca/cs is
# xtca_cs), which is what a bench probe turns into under a layout fault.
array set label_text {cs xtca_cs g3p xtca_g3p g3n xtca_g3n}
foreach net {ep en vcasb vlob tap1 tap2 dl dc fl fc basep basen} {
    set label_text($net) xquad_$net
}
proc label_for {net} {
    global label_text
    return [expr {[info exists label_text($net)] ? $label_text($net) : $net}]
}

set tca_pitch_x 23.6
set tca_pitch_y 26.0
set follower_pitch_y 33.0
set quad_pitch_x 7.5

# HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

# Via on a 0.2 um source/drain strip of metal2, under a metal3 track.
proc strip_via {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.1}] [expr {$y2 - 0.15}]
}

# Generated MOS unit: name, finger width, length, fingers.
proc mos_unit {name w l nf} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l nf $nf m 1 guard 0 \
        doports 0 conn_gates 1 viasrc 90 viadrn 90
    select cell $name
    set cell [lindex [what -list] 2 0 1]
    delete
    return $cell
}

# Strip x positions of a unit, left to right, drains on even indices.
proc strips {l nf} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# SPINES
# Vertical metal4 buses left of the arrays, inner first: name and width. Each spans
# only the tracks that end on it, to keep the emitter nodes light.
set spine_list {qep 3 qen 3 cs 5 g3p 2 g3n 2 gp 2 gn 2 ntail 2 nbias 2 vcc 3 gnd 6
    vcasb 2 vlob 2 tap1 2 tap2 2 dl 2 dc 2 basep 2 basen 2 tinp 2 tinn 2}
set x -13.0
foreach {net width} $spine_list {
    set spine_right($net) $x
    set spine_left($net) [expr {$x - $width}]
    set spine_reach($net) {}
    set x [expr {$x - $width - 2.0}]
}

proc spine_m3 {net y1 y2} {
    global spine_left spine_right spine_reach
    rect via3 [expr {$spine_left($net) + 0.3}] [expr {$y1 + 0.1}] \
        [expr {$spine_right($net) - 0.3}] [expr {$y2 - 0.1}]
    lappend spine_reach($net) $y1 $y2
}

# Metal1 to metal4, for a 0.5 um metal1 track that ends on the spine.
proc spine_m1 {net y1 y2} {
    global spine_left spine_reach
    set x $spine_left($net)
    lappend spine_reach($net) $y1 $y2
    rect via1 [expr {$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y2 - 0.1}]
    rect metal2 $x $y1 [expr {$x + 1.2}] $y2
    rect via2 [expr {$x + 0.8}] [expr {$y1 + 0.1}] [expr {$x + 1.1}] [expr {$y2 - 0.1}]
    rect metal3 [expr {$x + 0.7}] $y1 [expr {$x + 2.0}] $y2
    rect via3 [expr {$x + 1.5}] [expr {$y1 + 0.1}] [expr {$x + 1.8}] [expr {$y2 - 0.1}]
}

# A net with no spine runs from x1 and gets its label there.
proc m3_track {net x2 y1 y2 {x1 {}}} {
    global spine_left ports
    if {[info exists spine_left($net)]} {
        rect metal3 $spine_left($net) $y1 $x2 $y2
        spine_m3 $net $y1 $y2
    } else {
        rect metal3 $x1 $y1 $x2 $y2
        box [um $x1] [um $y1] [um [expr {$x1 + 1.0}]] [um $y2]
        label [label_for $net] c metal3
        if {$net in $ports} {port make}
    }
}

proc m1_track {net x2 y1 y2} {
    global spine_left
    rect metal1 $spine_left($net) $y1 $x2 $y2
    spine_m1 $net $y1 $y2
}

# Substrate tie row on gnd, centred on y.
proc tie_row {x2 y} {
    global spine_left
    rect psd -11.53 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc -11.4 [expr {$y - 0.2}] [expr {$x2 - 0.13}] [expr {$y + 0.2}]
    m1_track gnd $x2 [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# Gate stub from the unit's top gate strip up to its metal1 track.
proc gate_stub {x top y1 y2} {
    rect metal2 [expr {$x - 0.3}] [expr {$top + 0.15}] [expr {$x + 0.3}] $y2
    rect via1 [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
}

load balix_core
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load balix_core

set unit_tca [mos_unit unit_tca 18 11 2]
set unit_follower [mos_unit unit_follower 25 1 8]
set unit_sink [mos_unit unit_sink 10 1 8]
set unit_fsink [mos_unit unit_fsink 5 2 2]

# TCA ARRAY
# Devices A to D are M1 to M4. Each row runs A B C D D C B A, odd rows shifted by
# two, so every device keeps its centroid in the middle of the array.
set gate_of {gp gn g3p g3n}
set drain_of {qep qen qen qep}
set gate_tracks {gp 10.0 gn 11.0 g3p 12.0 g3n 13.0}
array set body_track {qep {5.0 6.2} qen {1.0 2.2} cs {-7.5 -1.5}}
set tca_right [expr {($tca_cols + 1) * $tca_pitch_x + 11.53}]

for {set r 0} {$r < $tca_rows + 2} {incr r} {
    set y [expr {$r * $tca_pitch_y}]
    tie_row $tca_right [expr {$y - 11.1}]
    set active_row [expr {$r > 0 && $r <= $tca_rows}]
    if {$active_row} {
        foreach net {qep qen cs} {
            lassign $body_track($net) y1 y2
            m3_track $net $tca_right [expr {$y + $y1}] [expr {$y + $y2}]
        }
        foreach {net offset} $gate_tracks {
            m1_track $net $tca_right [expr {$y + $offset}] [expr {$y + $offset + 0.5}]
        }
    }
    for {set c 0} {$c < $tca_cols + 2} {incr c} {
        set x [expr {$c * $tca_pitch_x}]
        place $unit_tca $x $y
        if {!$active_row || $c == 0 || $c > $tca_cols} {
            # dummy: source, drain and gate tied to the substrate row below
            foreach strip [strips 11 2] {
                rect metal1 [expr {$x + $strip - 0.13}] [expr {$y - 9.325}] \
                    [expr {$x + $strip + 0.13}] [expr {$y - 8.8}]
            }
            rect metal1 [expr {$x - 1.0}] [expr {$y - 10.9}] [expr {$x + 1.0}] [expr {$y - 9.2}]
            continue
        }
        set j [expr {$c - 1}]
        set i [expr {$r - 1}]
        set device [expr {$j % 8 < 4 ? $j % 4 : 3 - $j % 4}]
        if {$i % 2} {set device [expr {($device + 2) % 4}]}
        set drain [lindex $drain_of $device]
        set gate [lindex $gate_of $device]
        lassign [strips 11 2] source_left drain_x source_right
        lassign $body_track($drain) y1 y2
        strip_via [expr {$x + $drain_x}] [expr {$y + $y1}] [expr {$y + $y2}]
        lassign $body_track(cs) y1 y2
        strip_via [expr {$x + $source_left}] [expr {$y + $y1}] [expr {$y + $y2}]
        strip_via [expr {$x + $source_right}] [expr {$y + $y1}] [expr {$y + $y2}]
        set offset [dict get $gate_tracks $gate]
        gate_stub $x [expr {$y + 9.0}] [expr {$y + $offset}] [expr {$y + $offset + 0.5}]
    }
}
set tca_top [expr {($tca_rows + 1) * $tca_pitch_y}]
tie_row $tca_right [expr {$tca_top + 14.9}]

# FOLLOWERS AND SINKS
# Row: fsink, M9 x 4, follower pair, M9 x 4, fsink. Pairs run ABBA down the rows.
array set unit_size [list $unit_follower {25 1 8} $unit_sink {10 1 8} $unit_fsink {5 2 2}]
array set follower_track {
    gnd {{-4.2 -2.4} {-2.0 -0.6}} g3p {{-0.2 0.7}} g3n {{1.1 2.0}}
    cs {{2.4 4.2}} vcc {{4.6 10.5}}
}
set follower_gate_tracks {nbias 13.5 ntail 14.5 gp 15.5 gn 16.5}
set follower_top [expr {-32.0}]
set follower_right 0

for {set k 0} {$k < $follower_rows} {incr k} {
    set y [expr {$follower_top - $k * $follower_pitch_y}]
    set swap [expr {$k % 4 == 1 || $k % 4 == 2}]
    set pair [expr {$swap ? {M6 M5} : {M5 M6}}]
    set ends [expr {$swap ? {M8 M7} : {M7 M8}}]
    set row [list [lindex $ends 0]]
    for {set n 0} {$n < $sink_per_row / 2} {incr n} {lappend row M9}
    lappend row {*}$pair
    for {set n 0} {$n < $sink_per_row / 2} {incr n} {lappend row M9}
    lappend row [lindex $ends 1]

    set x -11.53
    set first 1
    foreach device $row {
        switch $device {
            M5 {set cell $unit_follower; set nets {vcc gp g3p}}
            M6 {set cell $unit_follower; set nets {vcc gn g3n}}
            M7 {set cell $unit_fsink; set nets {g3p nbias gnd}}
            M8 {set cell $unit_fsink; set nets {g3n nbias gnd}}
            M9 {set cell $unit_sink; set nets {cs ntail gnd}}
        }
        lassign $unit_size($cell) w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half + ($first ? 0 : 0.54)}]
        set first 0
        place $cell $x $y
        lassign $nets drain gate source
        set index 0
        foreach strip [strips $l $nf] {
            set net [expr {$index % 2 ? $source : $drain}]
            set track [lindex $follower_track($net) end]
            if {$net eq "gnd" && $device eq "M9"} {set track [lindex $follower_track(gnd) 0]}
            lassign $track y1 y2
            strip_via [expr {$x + $strip}] [expr {$y + $y1}] [expr {$y + $y2}]
            incr index
        }
        set offset [dict get $follower_gate_tracks $gate]
        gate_stub $x [expr {$y + $w / 2.0}] [expr {$y + $offset}] [expr {$y + $offset + 0.5}]
        set x [expr {$x + $half}]
    }
    set follower_right [expr {max($follower_right, $x)}]
}
for {set k 0} {$k < $follower_rows} {incr k} {
    set y [expr {$follower_top - $k * $follower_pitch_y}]
    foreach net {gnd g3p g3n cs vcc} {
        foreach track $follower_track($net) {
            lassign $track y1 y2
            m3_track $net $follower_right [expr {$y + $y1}] [expr {$y + $y2}]
        }
    }
    foreach {net offset} $follower_gate_tracks {
        m1_track $net $follower_right [expr {$y + $offset}] [expr {$y + $offset + 0.5}]
    }
    tie_row $follower_right [expr {$y + 18.4}]
}
set follower_bottom [expr {$follower_top - ($follower_rows - 1) * $follower_pitch_y - 14.6}]
tie_row $follower_right $follower_bottom

# CASCODE AND QUAD
# QC1 and QC2 run A B B A under the quad, and Q1 to Q4 run A B C D D C B A.
# Emitters take metal3 across the cell centre, collectors rise to the tracks above
# and bases drop to those below.
proc npn_unit {x y nets tracks} {
    lassign $nets collector base emitter
    lassign [dict get $tracks $emitter] y1 y2
    if {$y1 > 0} {
        rect via2 [expr {$x - 0.6}] [expr {$y + $y1 + 0.1}] [expr {$x + 0.6}] [expr {$y + $y1 + 0.45}]
    } else {
        rect via2 [expr {$x - 0.6}] [expr {$y + $y2 - 0.45}] [expr {$x + 0.6}] [expr {$y + $y2 - 0.1}]
    }

    lassign [dict get $tracks $collector] y1 y2
    set y1 [expr {$y + $y1}]
    set y2 [expr {$y + $y2}]
    rect metal1 [expr {$x - 0.4}] [expr {$y + 1.1}] [expr {$x + 0.4}] [expr {$y1 + 0.8}]
    rect via1 [expr {$x - 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.6}]
    rect metal2 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 1.1}] [expr {$x + 0.2}] [expr {$y1 + 1.5}]

    lassign [dict get $tracks $base] y1 y2
    set y1 [expr {$y + $y1}]
    set y2 [expr {$y + $y2}]
    rect metal1 [expr {$x - 0.4}] [expr {$y2 - 0.8}] [expr {$x + 0.4}] [expr {$y - 1.1}]
    rect via1 [expr {$x - 0.2}] [expr {$y2 - 0.6}] [expr {$x + 0.2}] [expr {$y2 - 0.2}]
    rect metal2 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x - 0.2}] [expr {$y2 - 1.5}] [expr {$x + 0.2}] [expr {$y2 - 1.1}]
}

proc centroid {index group} {
    set position [expr {$index % (2 * $group)}]
    return [expr {$position < $group ? $position : 2 * $group - 1 - $position}]
}

set quad_count [expr {4 * $quad_units}]
set quad_right [expr {($quad_count - 1) * $quad_pitch_x + 3.35}]
set quad_centre [expr {($quad_count - 1) * $quad_pitch_x / 2.0}]
set cascode_count [expr {2 * $cascode_units}]
set cascode_left [expr {$quad_centre - ($cascode_count - 1) * $quad_pitch_x / 2.0}]
set cascode_right [expr {$cascode_left + ($cascode_count - 1) * $quad_pitch_x}]

set cascode_y [expr {$tca_top + $tca_pitch_y}]
set cascode_tracks {qep {0.15 1.35} qen {-1.35 -0.15} ep {3.0 5.0} en {6.0 8.0} vcasb {-7.0 -4.5}}
set cascode_nets {{ep vcasb qep} {en vcasb qen}}
for {set q 0} {$q < $cascode_count} {incr q} {
    set x [expr {$cascode_left + $q * $quad_pitch_x}]
    place npn13G2 $x $cascode_y
    npn_unit $x $cascode_y [lindex $cascode_nets [centroid $q 2]] $cascode_tracks
}
foreach net {qep qen vcasb} {
    lassign [dict get $cascode_tracks $net] y1 y2
    m3_track $net [expr {$cascode_right + 3.35}] [expr {$cascode_y + $y1}] [expr {$cascode_y + $y2}]
}
foreach net {ep en} {
    lassign [dict get $cascode_tracks $net] y1 y2
    m3_track $net [expr {$cascode_right + 11.0}] [expr {$cascode_y + $y1}] [expr {$cascode_y + $y2}] \
        [expr {$cascode_left - 11.0}]
}

set quad_y [expr {$cascode_y + 21.0}]
set quad_tracks {ep {0.15 1.35} en {-1.35 -0.15} tinp {5.0 7.0} tinn {8.0 10.0}
    basen {-7.0 -5.0} basep {-10.0 -8.0}}
set quad_nets {{tinp basep ep} {tinn basen ep} {tinp basen en} {tinn basep en}}
for {set q 0} {$q < $quad_count} {incr q} {
    set x [expr {$q * $quad_pitch_x}]
    place npn13G2 $x $quad_y
    npn_unit $x $quad_y [lindex $quad_nets [centroid $q 4]] $quad_tracks
}
foreach net {ep en} {
    lassign [dict get $quad_tracks $net] y1 y2
    rect metal3 -3.35 [expr {$quad_y + $y1}] $quad_right [expr {$quad_y + $y2}]
}
foreach net {tinp tinn basep basen} {
    lassign [dict get $quad_tracks $net] y1 y2
    m3_track $net $quad_right [expr {$quad_y + $y1}] [expr {$quad_y + $y2}]
}
tie_row $quad_right [expr {$quad_y - 11.1}]
tie_row $quad_right [expr {$quad_y + 11.4}]

# Metal4 jumpers join the cascode collectors to the quad emitters at both ends.
foreach {x net} [list [expr {$cascode_left - 6.0}] ep [expr {$cascode_left - 9.5}] en \
        [expr {$cascode_right + 6.0}] ep [expr {$cascode_right + 9.5}] en] {
    lassign [dict get $cascode_tracks $net] y1 y2
    set low [expr {$cascode_y + $y1}]
    lassign [dict get $quad_tracks $net] y1 y2
    set high [expr {$quad_y + $y2}]
    rect metal4 [expr {$x - 0.75}] [expr {$low + 0.1}] [expr {$x + 0.75}] [expr {$high - 0.1}]
    rect via3 [expr {$x - 0.5}] [expr {$low + 0.3}] [expr {$x + 0.5}] [expr {$low + 1.7}]
    rect via3 [expr {$x - 0.5}] [expr {$high - 1.0}] [expr {$x + 0.5}] [expr {$high - 0.3}]
}

# QUAD BIAS
# One row of small devices between two channels of metal3 tracks. Pins reach their
# track through a metal2 stub, so the substrate ties under the row can be crossed.
proc channel {name y nets {pitch 1.8}} {
    global channel_track
    set k 0
    foreach net $nets {
        set y1 [expr {$y + $k * $pitch}]
        set channel_track($name,$net) [list $y1 [expr {$y1 + 1.0}]]
        incr k
    }
    return [expr {$y + $k * $pitch}]
}

# Metal2 stub from y to the track of net in a channel, with its via.
proc stub {x half y name net} {
    global channel_track
    lassign $channel_track($name,$net) y1 y2
    set end [expr {$y1 > $y ? $y2 - 0.1 : $y1 + 0.1}]
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $end
    rect via2 [expr {$x - max($half - 0.2, 0.1)}] [expr {$y1 + 0.15}] \
        [expr {$x + max($half - 0.2, 0.1)}] [expr {$y2 - 0.15}]
}

set bias_devices {
    {res R1 rsil 2 13.8 {basep vlob}} {res R2 rsil 2 13.8 {basen vlob}}
    {npn Q6 {vlob vlob dl}} {npn Q7 {dl dl fl}} {npn Q5 {vcc tap1 fl}}
    {res R7 rppd 2 15 {vcc vlob}} {mos M1 4 {fl nbias gnd}}
    {res R3 rhigh 1 27 {tinp tap1}} {res R4 rhigh 1 27 {tinn tap1}}
    {res R5 rhigh 1 8 {tap1 tap2}} {res R6 rhigh 1 32 {tap2 gnd}}
    {mos M2 4 {fc nbias gnd}} {res R8 rppd 2 22.7 {vcc vcasb}}
    {npn Q8 {vcc tap2 fc}} {npn Q10 {dc dc fc}} {npn Q9 {vcasb vcasb dc}}
}
set low_nets {tap1 fl vlob dl tap2 fc vcasb dc gnd}
set high_nets {vcc vlob dl dc vcasb basep basen tinp tinn tap1 tap2 nbias}

set bias_bottom [expr {[channel low [expr {$quad_y + 13.0}] $low_nets] + 2.0}]
set bias_height 0
foreach device $bias_devices {
    if {[lindex $device 0] eq "res"} {
        set bias_height [expr {max($bias_height, [lindex $device 4] + 1.4)}]
    }
}
set high_bottom [expr {$bias_bottom + $bias_height + 2.0}]
set caps_bottom [expr {[channel high $high_bottom $high_nets] + 1.0}]

box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos unit_qsink w 5 l 2 nf 2 m 1 guard 0 botc 0 \
    doports 0 conn_gates 1 viasrc 90 viadrn 90
select cell unit_qsink
set unit_qsink [lindex [what -list] 2 0 1]
delete

set x 0.0
foreach device $bias_devices {
    switch [lindex $device 0] {
        npn {
            lassign $device kind name nets
            lassign $nets collector base emitter
            set x [expr {$x + 3.35}]
            set y [expr {$bias_bottom + 3.33}]
            place npn13G2 $x $y
            rect via1 [expr {$x - 0.3}] [expr {$y + 1.04}] [expr {$x + 0.3}] [expr {$y + 1.24}]
            stub $x 0.4 [expr {$y + 1.01}] high $collector
            rect via1 [expr {$x - 0.8}] [expr {$y - 1.23}] [expr {$x - 0.2}] [expr {$y - 1.03}]
            stub [expr {$x - 0.5}] 0.4 [expr {$y - 1.01}] low $base
            stub [expr {$x + 0.675}] 0.225 [expr {$y - 0.5}] low $emitter
            set x [expr {$x + 3.35 + 1.5}]
        }
        res {
            lassign $device kind name model w l nets
            box 0 0 0 0
            magic::gencell sg13g2::$model $name w $w l $l m 1 bar 0 guard 0 doports 0
            select cell $name
            set cell [lindex [what -list] 2 0 1]
            delete
            set x [expr {$x + $w / 2.0 + 0.8}]
            set y [expr {$bias_bottom + $l / 2.0 + 0.7}]
            place $cell $x $y
            stub $x 0.3 [expr {$y + $l / 2.0 + 0.1}] high [lindex $nets 0]
            stub $x 0.3 [expr {$y - $l / 2.0 - 0.1}] low [lindex $nets 1]
            set x [expr {$x + $w / 2.0 + 0.8 + 1.5}]
        }
        mos {
            lassign $device kind name units nets
            lassign $nets drain gate source
            set x [expr {$x + 2.8}]
            set y [expr {$bias_bottom + 3.0}]
            for {set n 0} {$n < $units} {incr n} {
                place $unit_qsink $x $y
                stub $x 0.3 [expr {$y + 2.65}] high $gate
                lassign [strips 2 2] left middle right
                stub [expr {$x + $left}] 0.1 [expr {$y - 2.0}] low $source
                stub [expr {$x + $middle}] 0.1 [expr {$y - 2.0}] low $drain
                stub [expr {$x + $right}] 0.1 [expr {$y - 2.0}] low $source
                set x [expr {$x + 5.6}]
            }
            set x [expr {$x - 2.8 + 1.5}]
        }
    }
}
set bias_right $x
tie_row $bias_right [expr {$bias_bottom - 1.5}]
foreach {name nets} [list low $low_nets high $high_nets] {
    foreach net $nets {
        lassign $channel_track($name,$net) y1 y2
        m3_track $net $bias_right $y1 $y2 -3.35
    }
}

# CAPACITORS
# Both plates leave upwards: the bottom plate on metal5, the top plate on
# TopMetal1 with its TopVia1 above the track.
set cap_devices {{C1 52 {lop basep}} {C3 52 {vlob gnd}} {C6 20 {tap1 gnd}}
    {C5 37 {vcasb gnd}} {C7 20 {tap2 gnd}} {C4 52 {vlob gnd}} {C2 52 {lon basen}}}
set cap_nets {lop lon basep basen vlob vcasb tap1 tap2 gnd}
set cap_size 0
foreach device $cap_devices {set cap_size [expr {max($cap_size, [lindex $device 1])}]}
set cap_channel [expr {$caps_bottom + $cap_size + 1.2 + 2.0}]
set cap_top [channel caps $cap_channel $cap_nets 3.0]

proc cap_landing {x name net} {
    global channel_track
    lassign $channel_track($name,$net) y1 y2
    rect via4 [expr {$x - 0.6}] [expr {$y1 + 0.15}] [expr {$x + 0.6}] [expr {$y1 + 0.45}]
    rect metal4 [expr {$x - 1.0}] [expr {$y1 + 0.1}] [expr {$x + 1.0}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x - 0.6}] [expr {$y1 + 0.55}] [expr {$x + 0.6}] [expr {$y1 + 0.85}]
    return [list $y1 $y2]
}

set x 0.0
foreach device $cap_devices {
    lassign $device name size nets
    lassign $nets top_net bottom_net
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 100 lmax 100 doports 0
    select cell $name
    set cell [lindex [what -list] 2 0 1]
    delete
    set half [expr {$size / 2.0}]
    set x [expr {$x + $half + 0.6}]
    set y [expr {$caps_bottom + $half + 0.6}]
    place $cell $x $y

    set tab [expr {$x - $size / 4.0}]
    lassign [cap_landing $tab caps $bottom_net] y1 y2
    rect metal5 [expr {$tab - 1.0}] [expr {$y + $half}] [expr {$tab + 1.0}] [expr {$y2 - 0.1}]

    set tab [expr {$x + $size / 4.0}]
    lassign [cap_landing $tab caps $top_net] y1 y2
    rect metal5 [expr {$tab - 1.0}] [expr {$y1 + 0.1}] [expr {$tab + 1.0}] [expr {$y2 + 1.0}]
    rect via5 [expr {$tab - 0.4}] [expr {$y2 + 0.1}] [expr {$tab + 0.4}] [expr {$y2 + 0.9}]
    rect metal6 [expr {$tab - 1.0}] [expr {$y + $half - 0.5}] [expr {$tab + 1.0}] [expr {$y2 + 1.3}]
    set x [expr {$x + $half + 0.6 + 3.0}]
}
set cap_right $x
foreach net $cap_nets {
    lassign $channel_track(caps,$net) y1 y2
    m3_track $net $cap_right $y1 $y2 -3.35
}

# SPINES AND PINS
foreach {net width} $spine_list {
    if {![llength $spine_reach($net)]} continue
    set bottom [expr {[tcl::mathfunc::min {*}$spine_reach($net)] - 0.1}]
    set top [expr {[tcl::mathfunc::max {*}$spine_reach($net)] + 0.1}]
    rect metal4 $spine_left($net) $bottom $spine_right($net) $top
    box [um $spine_left($net)] [um $bottom] [um $spine_right($net)] [um [expr {$bottom + 2.0}]]
    label [label_for $net] c metal4
    if {$net in $ports} {port make}
}

select top cell
gds write $env(BALIX_GDS)
quit -noprompt
