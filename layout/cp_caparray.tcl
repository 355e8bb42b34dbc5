source build/sizing.tcl

set unit_w $sizing(unit_w)
set unit_l $sizing(unit_l)
set ring $sizing(dummy_ring)
set pattern $sizing(pattern)

# RULES AND SPACINGS (um)
set plate_surround 0.2   ;# metal3 beyond capm
set contact_inset 0.2    ;# capm beyond the top-plate via3 field
set unit_gap 1.6         ;# capm to capm, so bottom plates stay 1.2 apart
set mim_clear 1.4        ;# capm to metal3 of another net (1.34 in both decks)
set wire 0.4
set m2_space 0.3
set m4_space 0.6         ;# wider than the rule to cut coupling between top-plate tracks
set bus_space 0.6
set tie_reach 0.6        ;# dummy plate extension that carries its own via3
set ring_offset 1.5      ;# capm edge to guard-ring centre
set ring_margin 1.0      ;# outer bus to guard-ring centre

# GEOMETRY HELPERS
proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# NETS
proc top_net {group} {
    lassign [split $group _] kind side
    return ${kind}top_$side
}

proc bottom_net {group} {
    lassign [split $group _] kind side
    return ${kind}bot_$side
}

# middle-node plates take the tracks and buses nearest the array
proc net_rank {net first_side} {
    regexp {^(s1|s2|i)(top|bot)_(p|n)$} $net -> kind plate side
    set rank [lsearch {s1 s2 i} $kind]
    return [expr {2 * $rank + ($side eq $first_side ? 0 : 1)}]
}

proc sort_nets {nets first_side} {
    set keyed {}
    foreach net [lsort -unique $nets] {
        lappend keyed [list [net_rank $net $first_side] $net]
    }
    set sorted {}
    foreach item [lsort -integer -index 0 $keyed] {
        lappend sorted [lindex $item 1]
    }
    return $sorted
}

# GRID
set rows [llength $pattern]
set columns [llength [lindex $pattern 0]]
foreach row $pattern {
    if {[llength $row] != $columns} {
        error "sizing(pattern) has rows of unequal length"
    }
}
set full_rows [expr {$rows + 2 * $ring}]
set full_columns [expr {$columns + 2 * $ring}]

proc group_at {q a} {
    global pattern ring rows columns
    set r [expr {$q - $ring}]
    set c [expr {$a - $ring}]
    if {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns} {
        return dummy
    }
    return [lindex $pattern $r $c]
}

# even core columns route into the channel on their right, odd ones into the channel on their left
proc channel_after {c} {
    global columns
    return [expr {$c >= 0 && $c < $columns && $c % 2 == 0}]
}

# CHANNEL CONTENTS
# each half holds the tracks of one core column, measured from that column's capm edge
proc half_layout {c} {
    global pattern rows columns wire m2_space m4_space mim_clear
    set first_side [expr {2 * $c < $columns ? "p" : "n"}]
    set tops {}
    set bottoms {}
    for {set r 0} {$r < $rows} {incr r} {
        set group [lindex $pattern $r $c]
        lappend tops [top_net $group]
        lappend bottoms [bottom_net $group]
    }
    set tops [sort_nets $tops $first_side]
    set bottoms [sort_nets $bottoms $first_side]

    set m2_offsets {}
    set offset [expr {0.35 + $wire / 2.0}]
    foreach net $bottoms {
        lappend m2_offsets $offset
        set offset [expr {$offset + $wire + $m2_space}]
    }
    set m2_end [expr {$offset - $m2_space - $wire / 2.0}]

    set via_offset [expr {$mim_clear + $wire / 2.0}]
    set offset [expr {max($via_offset + $wire / 2.0, $m2_end) + $m4_space + $wire / 2.0}]
    set m4_offsets {}
    foreach net $tops {
        lappend m4_offsets $offset
        set offset [expr {$offset + $wire + $m4_space}]
    }
    set extent [expr {$offset - $m4_space - $wire / 2.0}]
    return [dict create tops $tops bottoms $bottoms m2 $m2_offsets m4 $m4_offsets \
        via $via_offset extent $extent]
}

# COLUMN AND ROW PLACES
set halves [dict create]
for {set c 0} {$c < $columns} {incr c} {
    dict set halves $c [half_layout $c]
}

set x 0.0
for {set a 0} {$a < $full_columns} {incr a} {
    set column_x($a) $x
    set c [expr {$a - $ring}]
    set gap $unit_gap
    if {[channel_after $c]} {
        set left [dict get $halves $c extent]
        set right $mim_clear
        if {$c + 1 < $columns} {
            set right [dict get $halves [expr {$c + 1}] extent]
        }
        set gap [expr {$left + $m4_space + $right}]
    }
    set channel_gap($a) $gap
    set x [expr {$x + $unit_w + $gap}]
}

for {set q 0} {$q < $full_rows} {incr q} {
    set row_y($q) [expr {($full_rows - 1 - $q) * ($unit_l + $unit_gap)}]
}

load cp_caparray -silent
drc off

# UNITS
for {set q 0} {$q < $full_rows} {incr q} {
    for {set a 0} {$a < $full_columns} {incr a} {
        set x0 $column_x($a)
        set y0 $row_y($q)
        set x1 [expr {$x0 + $unit_w}]
        set y1 [expr {$y0 + $unit_l}]
        rect m3 [expr {$x0 - $plate_surround}] [expr {$y0 - $plate_surround}] \
            [expr {$x1 + $plate_surround}] [expr {$y1 + $plate_surround}]
        rect mimcap $x0 $y0 $x1 $y1
        rect mimcc [expr {$x0 + $contact_inset}] [expr {$y0 + $contact_inset}] \
            [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]
        set inset [expr {$contact_inset - 0.005}]
        rect m4 [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# CORE STUBS AND TRACKS
# the top plate leaves on metal4, drops to metal3 clear of the capm to cross the tracks before
# its own, and rises again; the bottom plate runs out on metal3 and drops onto its metal2 track
set top_tracks {}
set bottom_tracks {}
for {set c 0} {$c < $columns} {incr c} {
    set half [dict get $halves $c]
    set a [expr {$c + $ring}]
    if {$c % 2 == 0} {
        set edge [expr {$column_x($a) + $unit_w}]
        set direction 1.0
    } else {
        set edge $column_x($a)
        set direction -1.0
    }
    set via_x [expr {$edge + $direction * [dict get $half via]}]
    set top_low {}
    set bottom_high {}

    for {set r 0} {$r < $rows} {incr r} {
        set group [lindex $pattern $r $c]
        set y0 $row_y([expr {$r + $ring}])
        set top_y [expr {$y0 + 0.25 * $unit_l}]
        set bottom_y [expr {$y0 + 0.75 * $unit_l}]

        set t [lsearch [dict get $half tops] [top_net $group]]
        set track_x [expr {$edge + $direction * [lindex [dict get $half m4] $t]}]
        set plate_x [expr {$edge - $direction * 1.0}]
        if {$t == 0} {
            rect m4 $plate_x [expr {$top_y - $wire / 2}] \
                [expr {$track_x + $direction * $wire / 2}] [expr {$top_y + $wire / 2}]
        } else {
            rect m4 $plate_x [expr {$top_y - $wire / 2}] \
                [expr {$via_x + $direction * $wire / 2}] [expr {$top_y + $wire / 2}]
            rect m3 [expr {$via_x - $direction * $wire / 2}] [expr {$top_y - $wire / 2}] \
                [expr {$track_x + $direction * $wire / 2}] [expr {$top_y + $wire / 2}]
            square via3 $via_x $top_y 0.32
            square via3 $track_x $top_y 0.32
        }
        if {![dict exists $top_low $t] || $top_y < [dict get $top_low $t]} {
            dict set top_low $t $top_y
        }

        set b [lsearch [dict get $half bottoms] [bottom_net $group]]
        set track_x [expr {$edge + $direction * [lindex [dict get $half m2] $b]}]
        rect m3 $edge [expr {$bottom_y - $wire / 2}] \
            [expr {$track_x + $direction * $wire / 2}] [expr {$bottom_y + $wire / 2}]
        square via2 $track_x $bottom_y 0.28
        if {![dict exists $bottom_high $b] || $bottom_y > [dict get $bottom_high $b]} {
            dict set bottom_high $b $bottom_y
        }
    }

    dict for {t low} $top_low {
        set net [lindex [dict get $half tops] $t]
        lappend top_tracks [list $net [expr {$edge + $direction * [lindex [dict get $half m4] $t]}] $low]
    }
    dict for {b high} $bottom_high {
        set net [lindex [dict get $half bottoms] $b]
        lappend bottom_tracks [list $net [expr {$edge + $direction * [lindex [dict get $half m2] $b]}] $high]
    }
}

# BUSES
proc net_span {tracks net} {
    set low {}
    set high {}
    foreach track $tracks {
        lassign $track name x
        if {$name ne $net} continue
        if {$low eq {} || $x < $low} {set low $x}
        if {$high eq {} || $x > $high} {set high $x}
    }
    return [list $low $high]
}

proc track_nets {tracks} {
    set nets {}
    foreach track $tracks {lappend nets [lindex $track 0]}
    return $nets
}

set array_top [expr {$row_y(0) + $unit_l}]
set array_bottom $row_y([expr {$full_rows - 1}])
set array_left $column_x(0)
set array_right [expr {$column_x([expr {$full_columns - 1}]) + $unit_w}]

set bus_pitch [expr {$wire + $bus_space}]
set bus_y [dict create]
set k 0
foreach net [sort_nets [track_nets $top_tracks] p] {
    dict set bus_y $net [expr {$array_top + $mim_clear + $wire / 2 + $k * $bus_pitch}]
    incr k
}
set top_edge [expr {$array_top + $mim_clear + $k * $bus_pitch - $bus_space}]
set k 0
foreach net [sort_nets [track_nets $bottom_tracks] p] {
    dict set bus_y $net [expr {$array_bottom - $mim_clear - $wire / 2 - $k * $bus_pitch}]
    incr k
}
set bottom_edge [expr {$array_bottom - $mim_clear - $k * $bus_pitch + $bus_space}]

foreach track $top_tracks {
    lassign $track net x low
    set y [dict get $bus_y $net]
    rect m4 [expr {$x - $wire / 2}] [expr {$low - $wire / 2}] [expr {$x + $wire / 2}] [expr {$y + $wire / 2}]
    square via3 $x $y 0.32
}
foreach track $bottom_tracks {
    lassign $track net x high
    set y [dict get $bus_y $net]
    rect m2 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] [expr {$x + $wire / 2}] [expr {$high + $wire / 2}]
    square via2 $x $y 0.28
}

dict for {net y} $bus_y {
    if {[lsearch [track_nets $top_tracks] $net] >= 0} {
        lassign [net_span $top_tracks $net] low high
    } else {
        lassign [net_span $bottom_tracks $net] low high
    }
    set middle [expr {($low + $high) / 2}]
    set half_length [expr {max(($high - $low + $wire) / 2, 0.5)}]
    rect m3 [expr {$middle - $half_length}] [expr {$y - $wire / 2}] \
        [expr {$middle + $half_length}] [expr {$y + $wire / 2}]
    set bus_label($net) [list $middle $y]
}

# DUMMIES
# each dummy shorts its top plate to its own bottom plate on the side facing out of the array,
# and neighbouring dummy plates are merged on metal3 into one vss net
for {set q 0} {$q < $full_rows} {incr q} {
    for {set a 0} {$a < $full_columns} {incr a} {
        if {[group_at $q $a] ne "dummy"} continue
        set x0 $column_x($a)
        set y0 $row_y($q)
        set x1 [expr {$x0 + $unit_w}]
        set y1 [expr {$y0 + $unit_l}]
        set xm [expr {($x0 + $x1) / 2}]
        set ym [expr {($y0 + $y1) / 2}]
        set via_in 0.31   ;# via3 centre beyond the capm edge, 0.15 clear of it

        if {$q < $ring} {
            rect m3 [expr {$x0 - $plate_surround}] $y1 [expr {$x1 + $plate_surround}] [expr {$y1 + $tie_reach}]
            rect m4 [expr {$xm - $wire / 2}] [expr {$y1 - 1.0}] [expr {$xm + $wire / 2}] [expr {$y1 + $via_in + $wire / 2}]
            square via3 $xm [expr {$y1 + $via_in}] 0.32
        } elseif {$q >= $rows + $ring} {
            rect m3 [expr {$x0 - $plate_surround}] [expr {$y0 - $tie_reach}] [expr {$x1 + $plate_surround}] $y0
            rect m4 [expr {$xm - $wire / 2}] [expr {$y0 - $via_in - $wire / 2}] [expr {$xm + $wire / 2}] [expr {$y0 + 1.0}]
            square via3 $xm [expr {$y0 - $via_in}] 0.32
        } elseif {$a < $ring} {
            rect m3 [expr {$x0 - $tie_reach}] [expr {$y0 - $plate_surround}] $x0 [expr {$y1 + $plate_surround}]
            rect m4 [expr {$x0 - $via_in - $wire / 2}] [expr {$ym - $wire / 2}] [expr {$x0 + 1.0}] [expr {$ym + $wire / 2}]
            square via3 [expr {$x0 - $via_in}] $ym 0.32
        } else {
            rect m3 $x1 [expr {$y0 - $plate_surround}] [expr {$x1 + $tie_reach}] [expr {$y1 + $plate_surround}]
            rect m4 [expr {$x1 - 1.0}] [expr {$ym - $wire / 2}] [expr {$x1 + $via_in + $wire / 2}] [expr {$ym + $wire / 2}]
            square via3 [expr {$x1 + $via_in}] $ym 0.32
        }

        if {$a + 1 < $full_columns && [group_at $q [expr {$a + 1}]] eq "dummy"} {
            set next_x [expr {$column_x([expr {$a + 1}]) - $plate_surround}]
            if {$channel_gap($a) > $unit_gap} {
                rect m3 $x1 [expr {$ym - $wire / 2}] $next_x [expr {$ym + $wire / 2}]
            } else {
                rect m3 $x1 [expr {$y0 - $plate_surround}] $next_x [expr {$y1 + $plate_surround}]
            }
        }
        if {$q + 1 < $full_rows && [group_at [expr {$q + 1}] $a] eq "dummy"} {
            rect m3 [expr {$x0 - $plate_surround}] [expr {$row_y([expr {$q + 1}]) + $unit_l}] \
                [expr {$x1 + $plate_surround}] $y0
        }
    }
}

# GUARD RING
set ring_left [expr {$array_left - $ring_offset}]
set ring_right [expr {$array_right + $ring_offset}]
set ring_top [expr {$top_edge + $ring_margin}]
set ring_bottom [expr {$bottom_edge - $ring_margin}]

proc ring_side {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
    rect psc [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect m1 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
}
ring_side $ring_left $ring_bottom $ring_right $ring_bottom
ring_side $ring_left $ring_top $ring_right $ring_top
ring_side $ring_left $ring_bottom $ring_left $ring_top
ring_side $ring_right $ring_bottom $ring_right $ring_top

# side dummies reach the ring through a via stack
for {set q 0} {$q < $full_rows} {incr q} {
    set ym [expr {$row_y($q) + $unit_l / 2}]
    foreach a [list 0 [expr {$full_columns - 1}]] ring_x [list $ring_left $ring_right] {
        set x [expr {$a == 0 ? $column_x(0) : $column_x($a) + $unit_w}]
        rect m3 $x [expr {$ym - $wire / 2}] [expr {$ring_x + ($a == 0 ? -1 : 1) * $wire / 2}] [expr {$ym + $wire / 2}]
        square m2 $ring_x $ym $wire
        square via2 $ring_x $ym 0.28
        square via1 $ring_x $ym 0.26
    }
}

# PORTS
set index 1
set ports {}
foreach side {p n} {
    foreach kind {s1 s2 i} {
        lappend ports ${kind}top_$side ${kind}bot_$side
    }
}
foreach net $ports {
    if {![info exists bus_label($net)]} {
        error "pattern has no unit of $net"
    }
    lassign $bus_label($net) x y
    square m3 $x $y $wire
    label $net c m3
    port make $index
    incr index
}
set ym [expr {($ring_top + $ring_bottom) / 2}]
square m1 $ring_left $ym $wire
label vss c m1
port make $index

# OUTPUT
file mkdir build/gds
gds write build/gds/cp_caparray.gds
quit -noprompt
