# Run by magic -dnull -noconsole with the kit's magicrc; writes $env(BALIX_GDS).

# SIZES
# Unit counts follow balix_tca and balix_quad; every unit is its own instance there.
set tca_cols 8                  ;# active columns, a multiple of 8
set tca_units 16                ;# units of each of M1 to M4
set tca_rows [expr {4 * $tca_units / $tca_cols}]
set follower_units 4            ;# units of each of M5 and M6, one pair per row
set quad_units 24               ;# Nx=1 cells of each of Q1 to Q4
set quad_rows 4                 ;# even, with a multiple of 8 cells a row
set cascode_units 2             ;# Nx=1 cells of each of QC1 and QC2
set sink_units 4                ;# units of M7, M8 and the quad's M1 and M2

# Finger width, length and fingers of each unit
set size_m12 {34 15.6 2}
set size_m34 {24 11 2}
set size_follower {25 1 8}
set size_sink {5 2 2}
set size_bleed {5 2 1}

set ports {vcc gnd gp gn lop lon nbias tinp tinn}

# Labels of inner nets carry the flat name of the extracted netlist (xtca/g3p is
# xtca_g3p), which is what a bench probe turns into under a layout fault.
array set label_text {g3p xtca_g3p g3n xtca_g3n}
foreach net {ep en vcasb vlob tap1 tap2 dl dc fl fc c5 c8 c8a b11 ltp ltn basep basen} {
    set label_text($net) xquad_$net
}
proc label_for {net} {
    global label_text
    return [expr {[info exists label_text($net)] ? $label_text($net) : $net}]
}

set tca_pitch_y 42.0
set follower_pitch_y 33.0
set quad_pitch_x 7.5
set quad_gap 12.0                ;# row to row, one bus between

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

# Generated cell, returned by its name in the layout.
proc generate {device name args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set cell [lindex [what -list] 2 0 1]
    delete
    return $cell
}

proc mos_unit {name size args} {
    lassign $size w l nf
    return [generate sg13_hv_nmos $name w $w l $l nf $nf m 1 guard 0 doports 0 \
        conn_gates 1 viasrc 90 viadrn 90 {*}$args]
}

# Via on a 0.2 um source/drain strip of metal2, under a metal3 track.
proc strip_via {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.1}] [expr {$y2 - 0.15}]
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

# Column pitch of a unit: its active width and a 0.54 um gap.
proc unit_pitch {size} {
    lassign $size w l nf
    return [expr {$nf * ($l + 0.38) + 0.3 + 0.54}]
}

# SPINES
# Vertical metal4 buses left of the blocks, inner first: name and width. Each spans
# only the tracks that end on it, to keep the drain nodes light. The quad's own nets
# have no spine and are joined next to the quad.
set spine_list {qep 3 qen 3 g3p 2 g3n 2 gp 2 gn 2 nbias 2 vcc 3 gnd 6
    vcasb 2 vlob 2 tap1 2 tap2 2 dl 2 dc 2 c5 2 c8 2 c8a 2}
set x -2.0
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

proc pin_label {net x1 y1 x2 y2 layer} {
    global ports
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label [label_for $net] c $layer
    if {$net in $ports} {port make}
}

# A net with no spine runs from x1 to x2 and gets its label at x1.
proc m3_track {net x1 x2 y1 y2} {
    global spine_left
    if {[info exists spine_left($net)]} {
        rect metal3 $spine_left($net) $y1 $x2 $y2
        spine_m3 $net $y1 $y2
    } else {
        rect metal3 $x1 $y1 $x2 $y2
        pin_label $net $x1 $y1 [expr {$x1 + 1.0}] $y2 metal3
    }
}

proc m1_track {net x2 y1 y2} {
    global spine_left
    rect metal1 $spine_left($net) $y1 $x2 $y2
    spine_m1 $net $y1 $y2
}

# Substrate tie row on gnd, centred on y.
proc tie_row {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.13}] [expr {$y - 0.2}] [expr {$x2 - 0.13}] [expr {$y + 0.2}]
    m1_track gnd $x2 [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# Gate stub from the unit's top gate strip up to its metal1 track.
proc gate_stub {x top y1 y2} {
    rect metal2 [expr {$x - 0.3}] [expr {$top + 0.15}] [expr {$x + 0.3}] $y2
    rect via1 [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
}

# Dummy unit: strips and gate tied to the substrate row at tie_y.
proc tie_dummy {x y size tie_y} {
    lassign $size w l nf
    set half [expr {$w / 2.0}]
    foreach strip [strips $l $nf] {
        rect metal1 [expr {$x + $strip - 0.13}] [expr {$y - $half - 0.325}] \
            [expr {$x + $strip + 0.13}] [expr {$y - $half + 0.2}]
    }
    rect metal1 [expr {$x - 1.0}] [expr {$tie_y + 0.2}] [expr {$x + 1.0}] [expr {$y - $half - 0.2}]
}

load balix_core
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load balix_core

set unit_m12 [mos_unit unit_m12 $size_m12]
set unit_m34 [mos_unit unit_m34 $size_m34]
set unit_follower [mos_unit unit_follower $size_follower]
set unit_sink [mos_unit unit_sink $size_sink]
set unit_qsink [mos_unit unit_qsink $size_sink botc 0]
set unit_bleed [mos_unit unit_bleed $size_bleed botc 0]

# TCA ARRAY
# Devices A to D are M1 to M4. Each row runs A B C D D C B A and odd rows swap the
# devices of each size (B A D C C D A B), so every device keeps its centroid in the
# middle of the array and every column holds one unit size.
set gate_of {gp gn g3p g3n}
set drain_of {qep qen qen qep}
set gate_tracks {gp 1.0 gn 2.0 g3p 3.0 g3n 4.0}
set body_tracks {qep {5.0 6.2} qen {1.0 2.2} gnd {-10.0 -1.5}}

# Odd rows swap the tracks of each pair, so qep and qen see the same neighbours.
proc swap_pairs {tracks row} {
    if {$row % 2 == 0} {return $tracks}
    set result $tracks
    foreach {net other} {qep qen gp gn g3p g3n} {
        if {![dict exists $tracks $net]} continue
        dict set result $net [dict get $tracks $other]
        dict set result $other [dict get $tracks $net]
    }
    return $result
}

set column_size [list $size_m12]
for {set j 0} {$j < $tca_cols} {incr j} {
    lappend column_size [expr {$j % 8 in {0 1 6 7} ? $size_m12 : $size_m34}]
}
lappend column_size $size_m12
set x [expr {[unit_pitch $size_m12] / 2.0}]
set column_x {}
foreach size $column_size {
    if {[llength $column_x]} {set x [expr {$x + [unit_pitch $size] / 2.0}]}
    lappend column_x $x
    set x [expr {$x + [unit_pitch $size] / 2.0}]
}
set tca_right [expr {$x - 0.27}]
set centre_x [expr {$x / 2.0}]
set big_half [expr {[lindex $size_m12 0] / 2.0}]

# The tie diffusion fills the gap between two rows, so no part of a 34 um finger lies
# more than 20 um from a substrate tie (latch-up rule LU.b), and stops 0.6 um short of
# each row, clear of the thick oxide (TGO.b) and the gate contacts (Cnt.e).
set tie_clear [expr {$big_half + 0.6}]
for {set r 0} {$r < $tca_rows + 2} {incr r} {
    set y [expr {$r * $tca_pitch_y}]
    set tie_y [expr {$y - $big_half - 2.1}]
    tie_row 0.27 $tca_right $tie_y
    set band_low [expr {$r > 0 ? $y - $tca_pitch_y + $tie_clear : $tie_y - 0.4}]
    rect psd 0.27 $band_low $tca_right [expr {$y - $tie_clear}]
    set active_row [expr {$r > 0 && $r <= $tca_rows}]
    set body_track [swap_pairs $body_tracks $r]
    set gate_track [swap_pairs $gate_tracks $r]
    if {$active_row} {
        foreach net {qep qen gnd} {
            lassign [dict get $body_track $net] y1 y2
            m3_track $net 0 $tca_right [expr {$y + $y1}] [expr {$y + $y2}]
        }
        foreach {net offset} $gate_track {
            set y1 [expr {$y + $big_half + $offset}]
            m1_track $net $tca_right $y1 [expr {$y1 + 0.5}]
        }
    }
    for {set c 0} {$c < $tca_cols + 2} {incr c} {
        set x [lindex $column_x $c]
        set size [lindex $column_size $c]
        set cell [expr {$size eq $size_m12 ? $unit_m12 : $unit_m34}]
        place $cell $x $y
        if {!$active_row || $c == 0 || $c > $tca_cols} {
            tie_dummy $x $y $size $tie_y
            continue
        }
        set j [expr {$c - 1}]
        set device [expr {$j % 8 < 4 ? $j % 4 : 3 - $j % 4}]
        if {($r - 1) % 2} {set device [expr {$device ^ 1}]}
        lassign $size w l nf
        lassign [strips $l $nf] source_left drain_x source_right
        lassign [dict get $body_track [lindex $drain_of $device]] y1 y2
        strip_via [expr {$x + $drain_x}] [expr {$y + $y1}] [expr {$y + $y2}]
        lassign [dict get $body_track gnd] y1 y2
        strip_via [expr {$x + $source_left}] [expr {$y + $y1}] [expr {$y + $y2}]
        strip_via [expr {$x + $source_right}] [expr {$y + $y1}] [expr {$y + $y2}]
        set y1 [expr {$y + $big_half + [dict get $gate_track [lindex $gate_of $device]]}]
        gate_stub $x [expr {$y + $w / 2.0}] $y1 [expr {$y1 + 0.5}]
    }
}
set tca_top [expr {($tca_rows + 1) * $tca_pitch_y}]
set tie_y [expr {$tca_top + $tca_pitch_y - $big_half - 2.1}]
tie_row 0.27 $tca_right $tie_y
rect psd 0.27 [expr {$tca_top + $tie_clear}] $tca_right [expr {$tie_y + 0.4}]

# FOLLOWERS AND SINKS
# Row: sink, follower pair, sink. Pairs run A B B A down the rows and the sinks swap
# sides with them, so M7 and M8 share their centroid with M5 and M6. The swapped rows
# swap the p and n tracks too.
set follower_tracks {gnd {-2.0 -0.6} g3p {-0.2 0.7} g3n {1.1 2.0} vcc {4.6 10.5}}
set follower_gates {nbias 13.5 gp 15.5 gn 16.5}
set follower_top [expr {-$big_half - 2.1 - 18.4}]
set follower_right 0

for {set k 0} {$k < $follower_units} {incr k} {
    set y [expr {$follower_top - $k * $follower_pitch_y}]
    set swap [expr {$k % 4 == 1 || $k % 4 == 2}]
    set row [expr {$swap ? {M8 M6 M5 M7} : {M7 M5 M6 M8}}]
    set follower_track [swap_pairs $follower_tracks $swap]
    set follower_gate_tracks [swap_pairs $follower_gates $swap]
    set x 0.27
    set first 1
    foreach device $row {
        switch $device {
            M5 {set cell $unit_follower; set size $size_follower; set nets {vcc gp g3p}}
            M6 {set cell $unit_follower; set size $size_follower; set nets {vcc gn g3n}}
            M7 {set cell $unit_sink; set size $size_sink; set nets {g3p nbias gnd}}
            M8 {set cell $unit_sink; set size $size_sink; set nets {g3n nbias gnd}}
        }
        lassign $size w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half + ($first ? 0 : 0.54)}]
        set first 0
        place $cell $x $y
        lassign $nets drain gate source
        set index 0
        foreach strip [strips $l $nf] {
            lassign [dict get $follower_track [expr {$index % 2 ? $source : $drain}]] y1 y2
            strip_via [expr {$x + $strip}] [expr {$y + $y1}] [expr {$y + $y2}]
            incr index
        }
        set offset [dict get $follower_gate_tracks $gate]
        gate_stub $x [expr {$y + $w / 2.0}] [expr {$y + $offset}] [expr {$y + $offset + 0.5}]
        set x [expr {$x + $half}]
    }
    set follower_right [expr {max($follower_right, $x)}]
}
for {set k 0} {$k < $follower_units} {incr k} {
    set y [expr {$follower_top - $k * $follower_pitch_y}]
    set swap [expr {$k % 4 == 1 || $k % 4 == 2}]
    set follower_track [swap_pairs $follower_tracks $swap]
    set follower_gate_tracks [swap_pairs $follower_gates $swap]
    foreach net {gnd g3p g3n vcc} {
        lassign [dict get $follower_track $net] y1 y2
        m3_track $net 0 $follower_right [expr {$y + $y1}] [expr {$y + $y2}]
    }
    foreach {net offset} $follower_gate_tracks {
        m1_track $net $follower_right [expr {$y + $offset}] [expr {$y + $offset + 0.5}]
    }
    tie_row 0.27 $follower_right [expr {$y + 18.4}]
}
set follower_bottom [expr {$follower_top - ($follower_units - 1) * $follower_pitch_y - 14.6}]
tie_row 0.27 $follower_right $follower_bottom

# CASCODE AND QUAD
# QC1 and QC2 run A B B A under the quad. Emitters take metal3 across the cell centre,
# collectors rise to the tracks above and bases drop to those below. Every collector
# stub rises to the top of the highest track, so ep and en carry equal stubs whichever
# track each one lands on.
proc npn_unit {x y nets tracks top} {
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
    rect metal1 [expr {$x - 0.4}] [expr {$y + 1.1}] [expr {$x + 0.4}] [expr {$y + $top - 0.1}]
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

set quad_count [expr {4 * $quad_units / $quad_rows}]
set quad_left [expr {$centre_x - ($quad_count - 1) * $quad_pitch_x / 2.0}]
set quad_last [expr {$quad_left + ($quad_count - 1) * $quad_pitch_x}]
set base_strap(basep) [expr {$quad_left - 5.5}]
set base_strap(basen) [expr {$quad_last + 5.5}]
set tie_left [expr {$base_strap(basep) - 2.5}]
set tie_right [expr {$base_strap(basen) + 2.5}]
set cascode_count [expr {2 * $cascode_units}]
set cascode_left [expr {$centre_x - ($cascode_count - 1) * $quad_pitch_x / 2.0}]
set cascode_right [expr {$cascode_left + ($cascode_count - 1) * $quad_pitch_x}]

set cascode_y [expr {$tca_top + $tca_pitch_y - $big_half - 2.1 + 11.1}]
# The emitter and cascode collector nodes take their capacitance imbalance straight
# into the LO leakage, so ep and en each run between gnd shields at equal spacing.
set cascode_tracks {qep {0.15 1.35} qen {-1.35 -0.15} ep {3.0 4.6} en {6.5 8.1} vcasb {-7.0 -4.5}}
set cascode_shields {{1.75 2.35} {5.25 5.85} {8.75 9.35}}
set cascode_nets {{ep vcasb qep} {en vcasb qen}}
for {set q 0} {$q < $cascode_count} {incr q} {
    set x [expr {$cascode_left + $q * $quad_pitch_x}]
    place npn13G2 $x $cascode_y
    npn_unit $x $cascode_y [lindex $cascode_nets [centroid $q 2]] $cascode_tracks 8.1
}
foreach net {qep qen vcasb} {
    lassign [dict get $cascode_tracks $net] y1 y2
    m3_track $net 0 [expr {$cascode_right + 3.35}] [expr {$cascode_y + $y1}] [expr {$cascode_y + $y2}]
}
set jumper_reach [expr {2.0 * $quad_pitch_x + 1.5}]
foreach net {ep en} {
    lassign [dict get $cascode_tracks $net] y1 y2
    m3_track $net [expr {$centre_x - $jumper_reach}] [expr {$centre_x + $jumper_reach}] \
        [expr {$cascode_y + $y1}] [expr {$cascode_y + $y2}]
}
# The top shield runs as far as the lowest base track, as the channel's shield does
# above the highest one, so basep and basen see the same gnd.
foreach shield $cascode_shields right [list $jumper_reach $jumper_reach [expr {$tie_right - $centre_x}]] {
    lassign $shield y1 y2
    m3_track gnd 0 [expr {$centre_x + $right}] [expr {$cascode_y + $y1}] [expr {$cascode_y + $y2}]
}

# Rows alternate upright and flipped, so each pair of rows shares one collector bus
# or one base bus, two tracks wide. Row k is row 0 with its pair nets relabelled by
# one of the quad's own symmetries, each row by a different one. Every bus is then the
# mirror image of itself with its two nets exchanged, and ep and en, tinp and tinn,
# basep and basen meet the same neighbours.
set quad_y [expr {$cascode_y + 22.35}]
set quad_top [expr {$quad_y + ($quad_rows - 1) * $quad_gap}]
set quad_nets {{tinp basep ep} {tinn basen ep} {tinp basen en} {tinn basep en}}
set relabel_tin {tinp tinn tinn tinp}
set relabel_base {basep basen basen basep}
set relabel_emitter {ep en en ep}
set row_relabel [list {} [concat $relabel_tin $relabel_emitter] \
    [concat $relabel_tin $relabel_base] [concat $relabel_base $relabel_emitter]]

proc relabel {nets map} {
    return [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : $net}}]
}

# Track of a bus, counted from the bus centre line: 2.0 to 3.0 um either side.
proc bus_track {middle side} {
    return [list [expr {$middle + $side * 2.0}] [expr {$middle + $side * 3.0}]]
}

proc ordered {y1 y2} {
    return [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# Metal2 stub from a terminal bar to its bus track, with its vias. The two rows of a
# bus put their stubs at opposite ends of the bar. A stub that crosses to the far
# track jogs out to offset first, because the other row's stub to its own far track
# comes down the same column and the pair would couple tinp to tinn.
proc bar_stub {x bar track offset layer} {
    lassign $track y1 y2
    set side [expr {$y1 > $bar ? 1 : -1}]
    set start [expr {$bar - $side * 0.13}]
    rect via1 [expr {$x - 0.15}] [expr {$bar - 0.1}] [expr {$x + 0.15}] [expr {$bar + 0.1}]
    if {$offset != 0} {
        rect metal2 [expr {min($x, $x + $offset) - 0.15}] $start \
            [expr {max($x, $x + $offset) + 0.15}] [expr {$start + $side * 0.3}]
        set x [expr {$x + $offset}]
    }
    set end [expr {$side > 0 ? $y2 - 0.1 : $y1 + 0.1}]
    rect metal2 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $end
    if {$layer eq "metal3"} {
        rect via2 [expr {$x - 0.15}] [expr {$y1 + 0.15}] [expr {$x + 0.15}] [expr {$y2 - 0.15}]
        return
    }
    rect via2 [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y1 + 0.45}]
    rect metal3 [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x - 0.15}] [expr {$y2 - 0.45}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
}

set collector_buses {}
set base_buses {}
for {set row 0} {$row < $quad_rows} {incr row} {
    set y [expr {$quad_y + $row * $quad_gap}]
    set side [expr {$row % 2 ? -1 : 1}]
    set map [lindex $row_relabel [expr {$row % 4}]]
    set collector_middle [expr {$y + $side * $quad_gap / 2.0}]
    set base_middle [expr {$y - $side * $quad_gap / 2.0}]
    set tracks [dict create]
    dict set tracks [relabel tinn $map] [ordered {*}[bus_track $collector_middle [expr {-$side}]]]
    dict set tracks [relabel tinp $map] [ordered {*}[bus_track $collector_middle $side]]
    dict set tracks [relabel basep $map] [ordered {*}[bus_track $base_middle $side]]
    dict set tracks [relabel basen $map] [ordered {*}[bus_track $base_middle [expr {-$side}]]]
    dict set tracks [relabel ep $map] [ordered [expr {$y + $side * 0.3}] [expr {$y + $side * 0.9}]]
    dict set tracks [relabel en $map] [ordered [expr {$y - $side * 0.3}] [expr {$y - $side * 0.9}]]
    if {$row % 2 == 0} {
        lappend collector_buses [dict filter $tracks key tin*]
    }
    if {$row == 0 || $row % 2} {
        lappend base_buses [list $base_middle [dict filter $tracks key base*]]
    }
    set quad_tracks($row) $tracks

    for {set q 0} {$q < $quad_count} {incr q} {
        set x [expr {$quad_left + $q * $quad_pitch_x}]
        lassign [relabel [lindex $quad_nets [centroid $q 4]] $map] collector base emitter
        place npn13G2 $x $y [expr {$side > 0 ? 0 : "v"}]
        lassign [dict get $tracks $emitter] y1 y2
        set via [expr {$y1 > $y ? $y1 + 0.05 : $y2 - 0.4}]
        rect via2 [expr {$x - 0.6}] $via [expr {$x + 0.6}] [expr {$via + 0.35}]
        set shift [expr {($q < $quad_count / 2 ? -1 : 1) * $side}]
        foreach net [list $collector $base] bar [list [expr {$y + $side * 1.14}] [expr {$y - $side * 1.13}]] {
            set track [dict get $tracks $net]
            set far [expr {abs([lindex $track 0] - $y) > $quad_gap / 2.0}]
            set layer [expr {$net in {tinp tinn} ? "metal4" : "metal3"}]
            bar_stub [expr {$x + 0.7 * $shift}] $bar $track [expr {$far ? 1.3 * $shift : 0}] $layer
        }
    }
    foreach net [list [relabel ep $map] [relabel en $map]] {
        lassign [dict get $tracks $net] y1 y2
        rect metal3 [expr {$quad_left - 0.8}] $y1 [expr {$quad_last + 0.8}] $y2
    }
}
set quad_bottom [expr {$quad_y - $quad_gap / 2.0 - 3.0}]
set quad_summit [expr {$quad_top + $quad_gap / 2.0 + 3.0}]

foreach tracks $collector_buses {
    dict for {net track} $tracks {
        lassign $track y1 y2
        rect metal4 [expr {$quad_left - 2.5}] $y1 [expr {$quad_last + 2.5}] $y2
    }
}

# Base straps at the outer ends, basep on the left and basen on the right. Both span
# the same height, so each crosses the same ties and shields.
foreach bus $base_buses {
    lassign $bus middle tracks
    tie_row $tie_left $tie_right $middle
    dict for {net track} $tracks {
        lassign $track y1 y2
        if {$net eq "basep"} {
            rect metal3 [expr {$base_strap(basep) - 0.75}] $y1 [expr {$quad_last + 2.5}] $y2
        } else {
            rect metal3 [expr {$quad_left - 2.5}] $y1 [expr {$base_strap(basen) + 0.75}] $y2
        }
        set x $base_strap($net)
        rect via3 [expr {$x - 0.5}] [expr {$y1 + 0.2}] [expr {$x + 0.5}] [expr {$y2 - 0.2}]
    }
}

# Metal5 jumpers join the cascode collectors to the quad emitters. ep takes the inner
# gap on the left and the outer one on the right and en the other two, so the mirror
# image of each ep jumper is an en jumper. Each spans the same height and lands on its
# own tracks alone, through a metal4 pad.
proc jumper_landing {x y1 y2} {
    rect metal4 [expr {$x - 0.75}] [expr {$y1 + 0.05}] [expr {$x + 0.75}] [expr {$y2 - 0.05}]
    rect via3 [expr {$x - 0.7}] [expr {$y1 + 0.15}] [expr {$x - 0.1}] [expr {$y2 - 0.15}]
    rect via4 [expr {$x + 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.7}] [expr {$y2 - 0.15}]
}

lassign [dict get $cascode_tracks ep] jumper_low
set jumper_low [expr {$cascode_y + $jumper_low}]
set jumper_high [expr {$quad_top + 0.9}]
foreach {net inner} {ep -1 en 1} {
    foreach x [list [expr {$centre_x + $inner * $quad_pitch_x}] [expr {$centre_x - 2.0 * $inner * $quad_pitch_x}]] {
        rect metal5 [expr {$x - 0.75}] $jumper_low [expr {$x + 0.75}] $jumper_high
        lassign [dict get $cascode_tracks $net] y1 y2
        jumper_landing $x [expr {$cascode_y + $y1}] [expr {$cascode_y + $y2}]
        for {set row 0} {$row < $quad_rows} {incr row} {
            jumper_landing $x {*}[dict get $quad_tracks($row) $net]
        }
    }
}

# QUAD BIAS
# One row of small devices between two channels of metal3 tracks, the LO attenuator
# of each side mirrored about the centre line and the two level followers between.
# Pins reach their track through a metal2 stub, so the substrate ties under the row
# can be crossed. A band named a|b holds a on the left half and b on the right, and
# a band named - is a gnd shield.
proc channel {name y bands {pitch 1.8}} {
    global channel_track channel_shields
    set channel_shields($name) {}
    set k 0
    foreach band $bands {
        set y1 [expr {$y + $k * $pitch}]
        if {$band eq "-"} {
            lappend channel_shields($name) $y1
            incr k
            continue
        }
        foreach net [split $band |] {
            set channel_track($name,$net) [list $y1 [expr {$y1 + 1.0}]]
        }
        incr k
    }
    return [expr {$y + $k * $pitch}]
}

# Metal2 stub from y to the track of net in a channel, with its via.
proc stub {x half y name net} {
    global channel_track channel_reach
    lassign $channel_track($name,$net) y1 y2
    set end [expr {$y1 > $y ? $y2 - 0.1 : $y1 + 0.1}]
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $end
    rect via2 [expr {$x - max($half - 0.2, 0.1)}] [expr {$y1 + 0.15}] \
        [expr {$x + max($half - 0.2, 0.1)}] [expr {$y2 - 0.15}]
    lappend channel_reach($name,$net) $x
}

# The collector taps of R3 and R4 drop on metal5 through the quad, joining both
# collector buses of their net. Both drops reach the lowest bus track, so each crosses
# the other net's tracks equally, and each carries its port label.
proc drop {x y net} {
    global collector_buses
    set low [expr {$y - 1.6}]
    rect metal2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $y
    rect via2 [expr {$x - 0.15}] [expr {$low + 0.15}] [expr {$x + 0.15}] [expr {$low + 0.55}]
    rect metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 0.7}]
    rect via3 [expr {$x - 0.3}] [expr {$low + 0.1}] [expr {$x + 0.3}] [expr {$low + 0.6}]
    rect metal4 [expr {$x - 0.5}] [expr {$low - 0.8}] [expr {$x + 0.5}] [expr {$low + 0.7}]
    rect via4 [expr {$x - 0.3}] [expr {$low - 0.7}] [expr {$x + 0.3}] [expr {$low - 0.2}]
    set bottom $low
    foreach tracks $collector_buses {
        dict for {name track} $tracks {
            lassign $track y1 y2
            set bottom [expr {min($bottom, $y1)}]
            if {$name eq $net} {
                rect via4 [expr {$x - 0.3}] [expr {$y1 + 0.2}] [expr {$x + 0.3}] [expr {$y2 - 0.2}]
            }
        }
    }
    rect metal5 [expr {$x - 0.5}] [expr {$bottom + 0.1}] [expr {$x + 0.5}] [expr {$low - 0.1}]
    pin_label $net [expr {$x - 0.5}] [expr {$bottom + 0.1}] [expr {$x + 0.5}] [expr {$bottom + 1.1}] metal5
}

set bias_devices {
    {res R1 rsil 2 18.4 {ltp vlob}} {res R9 rsil 2 35.9 {ltp basep}}
    {res R11 rsil 2 19.3 {vlob basep}} {res R7 rppd 2 15 {vcc vlob}}
    {res R3 rhigh 1 23.6 {tap1 tinp}} {res R13 rhigh 1 8.1 {vcc b11}}
    {npn Q11 {vcc b11 c5}} {res R14 rhigh 1 20.2 {c5 b11}} {mos Mb5 bleed {c5 nbias gnd}}
    {npn Q5 {c5 tap1 fl}} {npn Q6 {vlob vlob dl}} {npn Q7 {dl dl fl}} {mos M1 sink {fl nbias gnd}}
    {res R5 rhigh 1 7.3 {tap1 tap2}} {res R6 rhigh 1 34.6 {tap2 gnd}}
    {mos M2 sink {fc nbias gnd}} {npn Q10 {dc dc fc}} {npn Q9 {vcasb vcasb dc}}
    {npn Q8 {c8 tap2 fc}} {npn Q13 {c8a c8a c8}} {npn Q12 {vcc vcc c8a}}
    {res R4 rhigh 1 23.6 {tap1 tinn}} {res R8 rppd 2 22.7 {vcc vcasb}}
    {res R12 rsil 2 19.3 {vlob basen}}
    {res R10 rsil 2 35.9 {ltn basen}} {res R2 rsil 2 18.4 {ltn vlob}}
}
# Shields flank the bases, so each side of a pair sees the same neighbours and no LO
# reaches the level generator's taps.
set low_nets {- basep basen - tap1 fl vlob dl tap2 fc vcasb dc gnd vcc c5 c8 c8a b11}
set high_nets {vcc vlob dl dc vcasb c5 c8 c8a tap1 tap2 - ltp|ltn nbias}

# Units of the mos entries: cell, size and count
array set bias_unit [list sink [list $unit_qsink $size_sink $sink_units] \
    bleed [list $unit_bleed $size_bleed 1]]

proc device_width {device} {
    global bias_unit
    switch [lindex $device 0] {
        npn {return 8.2}
        res {return [expr {[lindex $device 3] + 3.1}]}
        mos {
            lassign $bias_unit([lindex $device 2]) cell size count
            return [expr {$count * [unit_pitch $size] + 1.5}]
        }
    }
}

set bias_low [expr {$quad_summit + 4.0}]
set bias_bottom [expr {[channel low $bias_low $low_nets] + 2.0}]
set bias_height 0
set bias_width 0
foreach device $bias_devices {
    if {[lindex $device 0] eq "res"} {
        set bias_height [expr {max($bias_height, [lindex $device 4] + 1.4)}]
    }
    set bias_width [expr {$bias_width + [device_width $device]}]
}
set high_bottom [expr {$bias_bottom + $bias_height + 2.0}]
set caps_bottom [expr {[channel high $high_bottom $high_nets] + 1.0}]

set bias_left [expr {$centre_x - $bias_width / 2.0}]
set x $bias_left
foreach device $bias_devices {
    set next [expr {$x + [device_width $device]}]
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
        }
        res {
            lassign $device kind name model w l nets
            set cell [generate $model $name w $w l $l m 1 bar 0 guard 0 doports 0]
            set x [expr {$x + $w / 2.0 + 0.8}]
            set y [expr {$bias_bottom + $l / 2.0 + 0.7}]
            place $cell $x $y
            stub $x 0.3 [expr {$y + $l / 2.0 + 0.1}] high [lindex $nets 0]
            set bottom [lindex $nets 1]
            if {$bottom in {tinp tinn}} {
                drop $x [expr {$y - $l / 2.0 - 0.1}] $bottom
            } else {
                stub $x 0.3 [expr {$y - $l / 2.0 - 0.1}] low $bottom
            }
        }
        mos {
            lassign $device kind name unit nets
            lassign $nets drain gate source
            lassign $bias_unit($unit) cell size count
            lassign $size w l nf
            set pitch [unit_pitch $size]
            set x [expr {$x + $pitch / 2.0}]
            set y [expr {$bias_bottom + 3.0}]
            for {set n 0} {$n < $count} {incr n} {
                place $cell $x $y
                stub $x 0.3 [expr {$y + $w / 2.0 + 0.15}] high $gate
                set index 0
                foreach strip [strips $l $nf] {
                    set net [expr {$index % 2 ? $drain : $source}]
                    stub [expr {$x + $strip}] 0.1 [expr {$y - $w / 2.0 + 0.5}] low $net
                    incr index
                }
                set x [expr {$x + $pitch}]
            }
        }
    }
    set x $next
}
set bias_right $x
tie_row [expr {$bias_left - 0.5}] $bias_right [expr {$bias_bottom - 1.5}]

# Tracks of spine nets run the whole row, or on to their last stub where that lies
# beyond it, and the others span their own stubs. The LO ports sit at the outer ends,
# lop on the left and lon on the right.
proc channel_tracks {name nets left right} {
    global channel_track channel_reach channel_shields spine_left
    foreach y1 $channel_shields($name) {
        m3_track gnd 0 $right $y1 [expr {$y1 + 1.0}]
    }
    foreach band $nets {
        if {$band eq "-"} continue
        foreach net [split $band |] {
            lassign $channel_track($name,$net) y1 y2
            if {[info exists spine_left($net)]} {
                set x2 $right
                if {[info exists channel_reach($name,$net)]} {
                    set x2 [expr {max($right, [tcl::mathfunc::max {*}$channel_reach($name,$net)] + 1.0)}]
                }
                m3_track $net 0 $x2 $y1 $y2
                continue
            }
            set reach $channel_reach($name,$net)
            set x1 [expr {[tcl::mathfunc::min {*}$reach] - 1.0}]
            set x2 [expr {[tcl::mathfunc::max {*}$reach] + 1.0}]
            if {$net eq "lop"} {set x1 $left}
            if {$net eq "lon"} {set x2 $right}
            rect metal3 $x1 $y1 $x2 $y2
            if {$net eq "lon"} {
                pin_label $net [expr {$x2 - 1.0}] $y1 $x2 $y2 metal3
            } else {
                pin_label $net $x1 $y1 [expr {$x1 + 1.0}] $y2 metal3
            }
        }
    }
}

# CAPACITORS
# The lower row takes both plates up to the channel above it and the upper rows take
# them down to the same channel: the bottom plate on metal5, the top plate on
# TopMetal1 with its TopVia1 beyond the track. The LO caps' bottom plates drop instead
# to the attenuator's ltp and ltn band just below.
set cap_devices {{C1 52 {lop ltp}} {C6 20 {tap1 vcc}} {C5 52 {vcasb vcc}}
    {C7 20 {tap2 vcc}} {C2 52 {lon ltn}}}
set cap_nets {lop|lon vlob vcasb tap1 tap2 vcc}

proc row_width {devices} {
    set width 0
    foreach device $devices {
        set width [expr {$width + [lindex $device 1] + 4.2}]
    }
    return $width
}

set cap_size [tcl::mathfunc::max {*}[lmap device $cap_devices {lindex $device 1}]]
set cap_channel [expr {$caps_bottom + $cap_size + 1.2 + 2.0}]
set cap_top [channel caps $cap_channel $cap_nets 3.0]

proc cap_landing {x y1 y2} {
    rect via4 [expr {$x - 0.6}] [expr {$y1 + 0.15}] [expr {$x + 0.6}] [expr {$y1 + 0.45}]
    rect metal4 [expr {$x - 1.0}] [expr {$y1 + 0.1}] [expr {$x + 1.0}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x - 0.6}] [expr {$y1 + 0.55}] [expr {$x + 0.6}] [expr {$y1 + 0.85}]
}

proc cap_cell {name size} {
    return [generate cap_cmim $name w $size l $size wmax $size lmax $size doports 0]
}

# Plate tabs into the caps channel from the cap edge that faces it; toward is 1 for a
# cap under the channel and -1 for one above it.
proc bottom_tab {x y half net toward} {
    global channel_track channel_reach
    lassign $channel_track(caps,$net) y1 y2
    set far [expr {$toward > 0 ? $y2 : $y1}]
    cap_landing $x $y1 $y2
    rect metal5 [expr {$x - 1.0}] [expr {$y + $toward * $half}] [expr {$x + 1.0}] [expr {$far - $toward * 0.1}]
    lappend channel_reach(caps,$net) $x
}

proc top_tab {x y half net toward} {
    global channel_track channel_reach
    lassign $channel_track(caps,$net) y1 y2
    set near [expr {$toward > 0 ? $y1 : $y2}]
    set far [expr {$toward > 0 ? $y2 : $y1}]
    cap_landing $x $y1 $y2
    lappend channel_reach(caps,$net) $x
    rect metal5 [expr {$x - 1.0}] [expr {$near + $toward * 0.1}] [expr {$x + 1.0}] [expr {$far + $toward * 1.0}]
    rect via5 [expr {$x - 0.4}] [expr {$far + $toward * 0.1}] [expr {$x + 0.4}] [expr {$far + $toward * 0.9}]
    rect metal6 [expr {$x - 1.0}] [expr {$y + $toward * ($half - 0.5)}] \
        [expr {$x + 1.0}] [expr {$far + $toward * 1.3}]
}

set caps_left [expr {$centre_x - [row_width $cap_devices] / 2.0}]
set x $caps_left
foreach device $cap_devices {
    lassign $device name size nets
    lassign $nets top_net bottom_net
    set half [expr {$size / 2.0}]
    set x [expr {$x + $half + 0.6}]
    set y [expr {$caps_bottom + $half + 0.6}]
    place [cap_cell $name $size] $x $y

    set tab [expr {$x - $size / 4.0}]
    if {$bottom_net in {ltp ltn}} {
        set tab [expr {$bottom_net eq "ltp" ? $x + $size / 4.0 : $x - $size / 4.0}]
        lassign $channel_track(high,$bottom_net) y1 y2
        cap_landing $tab $y1 $y2
        rect metal5 [expr {$tab - 1.0}] [expr {$y1 + 0.1}] [expr {$tab + 1.0}] [expr {$y - $half + 0.5}]
        lappend channel_reach(high,$bottom_net) $tab
        set tab [expr {2 * $x - $tab}]
    } else {
        bottom_tab $tab $y $half $bottom_net 1
        set tab [expr {$x + $size / 4.0}]
    }
    top_tab $tab $y $half $top_net 1
    set x [expr {$x + $half + 0.6 + 3.0}]
}
set caps_right $x

# Units of C3 and C4
# Both are three 75 um units, the largest square MIM that MIM.g allows, C3 on the left
# and C4 on the right. The near row holds two units a side and the far row one. A far unit
# drops both tabs down the corridor between the near units of its side, TopMetal1 over
# metal5, so its outer edge lies 2.4 um past the corridor's centre.
set bypass_size 75
set bypass_cell [cap_cell bypass $bypass_size]
set bypass_pitch [expr {$bypass_size + 1.2}]
set corridor 4.0
set half [expr {$bypass_size / 2.0}]
set near_y [expr {$cap_top + $bypass_pitch / 2.0}]
set far_y [expr {$near_y + $bypass_pitch + 3.0}]
set inner [expr {1.5 + $bypass_pitch / 2.0}]
set outer [expr {$inner + $bypass_pitch + $corridor}]
set lane [expr {$inner + ($bypass_pitch + $corridor) / 2.0}]
set far [expr {$lane - $bypass_pitch / 2.0 + 2.4}]

# The near tabs sit 16 um either side of each unit centre, bottom plates outside, to
# stay clear of the lower row's tabs, which cross the whole channel.
foreach side {-1 1} {
    foreach offset [list $inner $outer] {
        set x [expr {$centre_x + $side * $offset}]
        place $bypass_cell $x $near_y
        bottom_tab [expr {$x + $side * 16.0}] $near_y $half vcc -1
        top_tab [expr {$x - $side * 16.0}] $near_y $half vlob -1
    }
    place $bypass_cell [expr {$centre_x + $side * $far}] $far_y
    set x [expr {$centre_x + $side * $lane}]
    bottom_tab $x $far_y $half vcc -1
    top_tab $x $far_y $half vlob -1
}

# The base straps run from the bases' channel tracks down to the lowest base bus.
set strap_top [lindex $channel_track(low,basen) 1]
foreach net {basep basen} {
    set x $base_strap($net)
    lassign $channel_track(low,$net) y1 y2
    lappend channel_reach(low,$net) $x
    rect metal4 [expr {$x - 0.75}] [expr {$quad_bottom + 0.1}] [expr {$x + 0.75}] [expr {$strap_top - 0.1}]
    rect via3 [expr {$x - 0.5}] [expr {$y1 + 0.2}] [expr {$x + 0.5}] [expr {$y2 - 0.2}]
}

channel_tracks low $low_nets $bias_left [expr {max($bias_right, $tie_right)}]
channel_tracks high $high_nets $caps_left $caps_right
channel_tracks caps $cap_nets $caps_left $caps_right

# SPINES AND PINS
foreach {net width} $spine_list {
    if {![llength $spine_reach($net)]} continue
    set bottom [expr {[tcl::mathfunc::min {*}$spine_reach($net)] - 0.1}]
    set top [expr {[tcl::mathfunc::max {*}$spine_reach($net)] + 0.1}]
    rect metal4 $spine_left($net) $bottom $spine_right($net) $top
    pin_label $net $spine_left($net) $bottom $spine_right($net) [expr {$bottom + 2.0}] metal4
}

select top cell
gds write $env(BALIX_GDS)
quit -noprompt
