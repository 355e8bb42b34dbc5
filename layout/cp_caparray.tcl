set build [expr {[info exists ::env(FIGPUMP_BUILD)] ? $::env(FIGPUMP_BUILD) : "build"}]
source $build/sizing.tcl

set unit_w $sizing(unit_w)
set unit_l $sizing(unit_l)
set pattern $sizing(pattern)
set exits $sizing(exits)
set joins $sizing(joins)

# RULES AND SPACINGS (um)
set plate_surround 0.26  ;# metal3 beyond capm of a signal unit (capm.3 asks 0.14)
set dummy_surround 0.14  ;# metal3 beyond capm of a dummy
set contact_inset 0.2    ;# capm beyond the top-plate via3 field
set pad_inset 0.195      ;# capm beyond the metal4 pad
set unit_gap 1.6         ;# capm to capm, so another net's metal3 stays 1.34 from a capm (capm.11)
set exit_gap 2.4         ;# a row gap that carries one exit
set shield_gap 3.2       ;# a row gap between two capacitors of a side, whose vss strip stays 1.34 from both
set shield_strip 0.5     ;# that strip, metal3
set pair_gap 4.4         ;# a row gap that carries the exits of the rows on both sides of it, and a strip
set pair_offset 1.35     ;# each of those exits off the gap's centre
set pair_shield 1.3      ;# their metal2
set pair_line 0.28       ;# metal2 of vss between them, wide enough for its via2 to the strip
set wire 0.4
set exit_wire 0.3        ;# metal4 exit of a top plate, at the width rule
set shield 2.0           ;# metal2 exit of a bottom plate, under its top plate's exit
set bottom_reach 0.8     ;# the bottom plate's pin lies this far beyond the top plate's
set bridge 1.0           ;# metal4 joining two top plates of one capacitor
set strap 1.0            ;# metal4 strap joining the halves of Ci
set strap_in 0.5         ;# strap edge inside the capm of the middle column
set join_high 0.7        ;# height of a bottom-plate join in its row, as a share of the unit
set dummy_contact 1.2    ;# contact field of a dummy's top plate, at its tie
set tie_reach 0.6        ;# dummy plate extension that carries its own via3
set via_in 0.31          ;# via3 centre beyond the capm edge of a dummy
set ring_offset 1.0      ;# capm edge to guard-ring centre
set pin_reach 1.8        ;# capm edge to the end of a top plate's exit, beyond the guard ring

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

# GRID
set rows [llength $pattern]
set columns [llength [lindex $pattern 0]]
foreach row $pattern {
    if {[llength $row] != $columns} {
        error "sizing(pattern) has rows of unequal length"
    }
}
foreach q [list 0 [expr {$rows - 1}]] {
    foreach group [lindex $pattern $q] {
        if {$group ne "dummy"} {error "sizing(pattern) has no ring of dummies"}
    }
}

proc group_at {q a} {
    global pattern rows columns
    if {$q < 0 || $q >= $rows || $a < 0 || $a >= $columns} {
        return none
    }
    return [lindex $pattern $q $a]
}

# each exit names a unit of its own capacitor with another inside it, towards the middle, and a gap beside
# its row; the row gaps below are sized by the exits, so they are checked first
set seen {}
foreach place $exits {
    lassign $place group q a where
    if {[lsearch $seen $group] >= 0} {error "sizing(exits) has $group twice"}
    lappend seen $group
    if {[group_at $q $a] ne $group} {
        error "exit of $group: the unit at row $q column $a is [group_at $q $a]"
    }
    set inward [expr {[string index $group end] eq "p" ? 1 : -1}]
    if {[group_at $q [expr {$a + $inward}]] ne $group} {
        error "exit of $group: the unit at row $q column $a has no unit of its own capacitor inside it"
    }
    if {$where ne "above" && $where ne "below"} {
        error "exit of $group: a capacitor leaves above or below its row, not $where"
    }
}

for {set a 0} {$a < $columns} {incr a} {
    set column_x($a) [expr {$a * ($unit_w + $unit_gap)}]
}

# a row gap that carries an exit is wider, which keeps the exit further from the dummies beside it
# and one that carries the exits of both rows beside it holds two tracks
set used_gaps {}
foreach place $exits {
    lassign $place group q a where
    if {[string index $group end] eq "p"} {
        lappend used_gaps [expr {$where eq "above" ? $q - 1 : $q}]
    }
}
# a gap between two capacitors of a side holds a strip of vss, so that no bottom plate faces another capacitor's
# plate: column 1 is the first unit of the p half, and the ring's rows take no strip
set y 0.0
for {set q [expr {$rows - 1}]} {$q >= 0} {incr q -1} {
    set row_y($q) $y
    set users [llength [lsearch -all $used_gaps [expr {$q - 1}]]]
    set shielded($q) [expr {$q >= 2 && $q <= $rows - 2
                           && [lindex $pattern [expr {$q - 1}] 1] ne [lindex $pattern $q 1]}]
    if {$shielded($q) && $users == 1} {
        error "the gap above row $q carries one exit and lies between two capacitors, which the strip cannot share"
    }
    set row_gap($q) [lindex [list [expr {$shielded($q) ? $shield_gap : $unit_gap}] $exit_gap $pair_gap] $users]
    set gap_users($q) $users
    set y [expr {$y + $unit_l + $row_gap($q)}]
}

# corners and middle of a unit's capm
proc unit_place {q a} {
    global column_x row_y unit_w unit_l
    set x0 $column_x($a)
    set y0 $row_y($q)
    set x1 [expr {$x0 + $unit_w}]
    set y1 [expr {$y0 + $unit_l}]
    return [list $x0 $y0 $x1 $y1 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

set array_left 0.0
set array_right [expr {$column_x([expr {$columns - 1}]) + $unit_w}]
set array_bottom 0.0
set array_top [expr {$row_y(0) + $unit_l}]

load cp_caparray -silent
drc off

# UNITS
for {set q 0} {$q < $rows} {incr q} {
    for {set a 0} {$a < $columns} {incr a} {
        lassign [unit_place $q $a] x0 y0 x1 y1
        set around [expr {[group_at $q $a] eq "dummy" ? $dummy_surround : $plate_surround}]
        rect m3 [expr {$x0 - $around}] [expr {$y0 - $around}] [expr {$x1 + $around}] [expr {$y1 + $around}]
        rect mimcap $x0 $y0 $x1 $y1
        if {[group_at $q $a] eq "dummy"} continue
        rect mimcc [expr {$x0 + $contact_inset}] [expr {$y0 + $contact_inset}] \
            [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]
        rect m4 [expr {$x0 + $pad_inset}] [expr {$y0 + $pad_inset}] [expr {$x1 - $pad_inset}] [expr {$y1 - $pad_inset}]
    }
}

# a dummy's top plate takes its contact and metal4 only where it is tied, so no metal4 of vss lies beside the
# signal units and the exits
proc dummy_pad {x y} {
    global dummy_contact pad_inset contact_inset
    set half [expr {$dummy_contact / 2}]
    rect mimcc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$half + $contact_inset - $pad_inset}]
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# JOINS INSIDE A CAPACITOR
# two neighbouring units of one capacitor share their metal3 across the gap, and their top plates meet on a
# metal4 bridge; both stay over the capacitor's own plates, so they add to it and to no other net
for {set q 0} {$q < $rows} {incr q} {
    for {set a 0} {$a < $columns} {incr a} {
        set group [group_at $q $a]
        if {$group eq "dummy"} continue
        lassign [unit_place $q $a] x0 y0 x1 y1 xm ym
        if {[group_at $q [expr {$a + 1}]] eq $group} {
            set next_x $column_x([expr {$a + 1}])
            rect m3 $x1 [expr {$y0 - $plate_surround}] $next_x [expr {$y1 + $plate_surround}]
            rect m4 [expr {$x1 - 1.0}] [expr {$ym - $bridge / 2}] [expr {$next_x + 1.0}] [expr {$ym + $bridge / 2}]
        }
        if {[group_at [expr {$q + 1}] $a] eq $group} {
            set next_y [expr {$row_y([expr {$q + 1}]) + $unit_l}]
            rect m3 [expr {$x0 - $plate_surround}] $next_y [expr {$x1 + $plate_surround}] $y0
            rect m4 [expr {$xm - $bridge / 2}] [expr {$next_y - 1.0}] [expr {$xm + $bridge / 2}] [expr {$y0 + 1.0}]
        }
    }
}

# DUMMIES
# each dummy shorts its top plate to its own bottom plate; the top and bottom rows and the middle column are
# merged on metal3, and each dummy of the outer columns is strapped to the guard ring on its own, which keeps
# the row gaps of those columns clear for the exits
for {set q 0} {$q < $rows} {incr q} {
    for {set a 0} {$a < $columns} {incr a} {
        if {[group_at $q $a] ne "dummy"} continue
        lassign [unit_place $q $a] x0 y0 x1 y1 xm ym

        if {$q == 0} {
            rect m3 [expr {$x0 - $dummy_surround}] $y1 [expr {$x1 + $dummy_surround}] [expr {$y1 + $tie_reach}]
            rect m4 [expr {$xm - $wire / 2}] [expr {$y1 - 1.0}] [expr {$xm + $wire / 2}] [expr {$y1 + $via_in + $wire / 2}]
            square via3 $xm [expr {$y1 + $via_in}] 0.32
            dummy_pad $xm [expr {$y1 - $contact_inset - $dummy_contact / 2}]
        } elseif {$q == $rows - 1} {
            rect m3 [expr {$x0 - $dummy_surround}] [expr {$y0 - $tie_reach}] [expr {$x1 + $dummy_surround}] $y0
            rect m4 [expr {$xm - $wire / 2}] [expr {$y0 - $via_in - $wire / 2}] [expr {$xm + $wire / 2}] [expr {$y0 + 1.0}]
            square via3 $xm [expr {$y0 - $via_in}] 0.32
            dummy_pad $xm [expr {$y0 + $contact_inset + $dummy_contact / 2}]
        } elseif {$a == 0} {
            rect m3 [expr {$x0 - $tie_reach}] [expr {$y0 - $dummy_surround}] $x0 [expr {$y1 + $dummy_surround}]
            rect m4 [expr {$x0 - $via_in - $wire / 2}] [expr {$ym - $wire / 2}] [expr {$x0 + 1.0}] [expr {$ym + $wire / 2}]
            square via3 [expr {$x0 - $via_in}] $ym 0.32
            dummy_pad [expr {$x0 + $contact_inset + $dummy_contact / 2}] $ym
        } elseif {$a == $columns - 1} {
            rect m3 $x1 [expr {$y0 - $dummy_surround}] [expr {$x1 + $tie_reach}] [expr {$y1 + $dummy_surround}]
            rect m4 [expr {$x1 - 1.0}] [expr {$ym - $wire / 2}] [expr {$x1 + $via_in + $wire / 2}] [expr {$ym + $wire / 2}]
            square via3 [expr {$x1 + $via_in}] $ym 0.32
            dummy_pad [expr {$x1 - $contact_inset - $dummy_contact / 2}] $ym
        } else {
            # a dummy inside the array ties in the merged gap below it
            set gap_y [expr {$y0 - $row_gap([expr {$q + 1}]) / 2}]
            rect m4 [expr {$xm - $wire / 2}] [expr {$gap_y - $wire / 2}] [expr {$xm + $wire / 2}] [expr {$y0 + 1.0}]
            square via3 $xm $gap_y 0.32
            dummy_pad $xm [expr {$y0 + $contact_inset + $dummy_contact / 2}]
        }

        if {($q == 0 || $q == $rows - 1) && [group_at $q [expr {$a + 1}]] eq "dummy"} {
            rect m3 $x1 [expr {$y0 - $dummy_surround}] $column_x([expr {$a + 1}]) [expr {$y1 + $dummy_surround}]
        }
        if {$a > 0 && $a < $columns - 1 && [group_at [expr {$q + 1}] $a] eq "dummy"} {
            rect m3 [expr {$x0 - $dummy_surround}] [expr {$row_y([expr {$q + 1}]) + $unit_l}] \
                [expr {$x1 + $dummy_surround}] $y0
        }
        if {$a > 0 && $a < $columns - 1 && $q > 0 && $q < $rows - 1 && [group_at [expr {$q + 1}] $a] ne "dummy"} {
            error "dummy at row $q column $a has no dummy below it to tie in"
        }
    }
}

# GUARD RING
set ring_left [expr {$array_left - $ring_offset}]
set ring_right [expr {$array_right + $ring_offset}]
set ring_top [expr {$array_top + $ring_offset}]
set ring_bottom [expr {$array_bottom - $ring_offset}]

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

# each dummy of the outer columns reaches the ring through a via stack at its middle
for {set q 0} {$q < $rows} {incr q} {
    set ym [expr {$row_y($q) + $unit_l / 2}]
    foreach a [list 0 [expr {$columns - 1}]] ring_x [list $ring_left $ring_right] {
        set x [expr {$a == 0 ? $column_x(0) : $column_x($a) + $unit_w}]
        rect m3 $x [expr {$ym - $wire / 2}] [expr {$ring_x + ($a == 0 ? -1 : 1) * $wire / 2}] [expr {$ym + $wire / 2}]
        square m2 $ring_x $ym $wire
        square via2 $ring_x $ym 0.28
        square via1 $ring_x $ym 0.26
    }
}

# EXITS
# a net leaves on the outer edge of its half: the p half to the left, the n half to the right
proc outward {net} {
    return [expr {[string index $net end] eq "p" ? -1.0 : 1.0}]
}

proc edge_x {direction distance} {
    global array_left array_right
    return [expr {$direction < 0 ? $array_left - $distance : $array_right + $distance}]
}

foreach place $exits {
    lassign $place group q a where
    set top [top_net $group]
    set bottom [bottom_net $group]
    set direction [outward $group]
    lassign [unit_place $q $a] x0 y0 x1 y1
    set outer_x [expr {$direction < 0 ? $x0 : $x1}]
    set end [edge_x $direction $pin_reach]
    # in a shared gap each exit keeps to the side of its own row
    if {$where eq "above"} {
        set gap $q
        set sense 1.0
        set edge_y $y1
    } elseif {$where eq "below"} {
        set gap [expr {$q + 1}]
        set sense -1.0
        set edge_y $y0
    }
    set y [expr {$edge_y + $sense * $row_gap($gap) / 2}]
    set width $shield
    if {$gap_users($gap) > 1} {
        set y [expr {$y - $sense * $pair_offset}]
        set width $pair_shield
    }

    # top plate: a stub from the pad into the row gap, then the track along the gap and out
    set stub_x [expr {$outer_x - $direction * ($pad_inset + $exit_wire / 2 + 0.05)}]
    rect m4 [expr {$stub_x - $exit_wire / 2}] [expr {$edge_y - $sense * 1.0}] \
        [expr {$stub_x + $exit_wire / 2}] [expr {$y + $sense * $exit_wire / 2}]
    rect m4 [expr {$stub_x - $direction * $exit_wire / 2}] [expr {$y - $exit_wire / 2}] \
        [expr {$end + $direction * $exit_wire / 2}] [expr {$y + $exit_wire / 2}]
    set pin($top) [list m4 $end $y]

    # bottom plate: down from the joined metal3 in the gap to the next unit, then under the top plate's track
    set via_x [expr {$direction < 0 ? $x1 + $unit_gap / 2 : $x0 - $unit_gap / 2}]
    set via_y [expr {$edge_y - $sense * 0.5}]
    set bottom_end [edge_x $direction [expr {$pin_reach + $bottom_reach}]]
    square via2 $via_x $via_y 0.28
    rect m2 [expr {$via_x - $wire / 2}] [expr {$via_y - $sense * $wire / 2}] [expr {$via_x + $wire / 2}] $y
    rect m2 [expr {$via_x - $direction * $wire / 2}] [expr {$y - $width / 2}] \
        [expr {$bottom_end + $direction * $wire / 2}] [expr {$y + $width / 2}]
    set pin($bottom) [list m2 $bottom_end $y]
}

# JOINS OF THE HALVES OF CI
# both over and under the middle column of dummies, each side on its own half of it: the top plates on a metal4
# strap, the bottom plates on metal2 under the dummies' metal3, which keeps the output off the bottom plates of
# Cs1 and Cs2
foreach join $joins {
    set net [lindex $join 0]
    set layer [lindex $join 1]
    set a [lindex $join 2]
    set join_rows [lrange $join 3 end]
    set direction [outward $net]
    set x0 $column_x($a)
    set x1 [expr {$x0 + $unit_w}]
    if {[group_at [lindex $join_rows 0] $a] ne "dummy"} {
        error "join of $net: column $a is not the middle column of dummies"
    }
    # both joins run on the side's own half of the middle column, the units of the side next to it
    set x [expr {$direction < 0 ? $x0 + $strap_in + $strap / 2 : $x1 - $strap_in - $strap / 2}]
    set unit_a [expr {$a + int($direction)}]
    set ys {}
    if {$layer eq "m4"} {
        set pad_x [expr {$direction < 0 ? $column_x($unit_a) + $unit_w - 1.0 : $column_x($unit_a) + 1.0}]
        foreach q $join_rows {
            if {[top_net [group_at $q $unit_a]] ne $net} {
                error "join of $net: the unit at row $q column $unit_a is not on $net"
            }
            set y [expr {$row_y($q) + $unit_l / 2}]
            rect m4 $pad_x [expr {$y - $strap / 2}] [expr {$x - $direction * $strap / 2}] [expr {$y + $strap / 2}]
            lappend ys $y
        }
        set ys [lsort -real $ys]
        rect m4 [expr {$x - $strap / 2}] [expr {[lindex $ys 0] - $strap / 2}] \
            [expr {$x + $strap / 2}] [expr {[lindex $ys end] + $strap / 2}]
    } elseif {$layer eq "m2"} {
        # each half leaves through the via between the two units of its row nearest the middle
        set via_x [expr {$direction < 0 ? $column_x($unit_a) - $unit_gap / 2
                                        : $column_x($unit_a) + $unit_w + $unit_gap / 2}]
        foreach q $join_rows {
            set group [group_at $q $unit_a]
            if {[bottom_net $group] ne $net || [group_at $q [expr {$unit_a + int($direction)}]] ne $group} {
                error "join of $net: the units at row $q next to column $unit_a are not both on $net"
            }
            set y [expr {$row_y($q) + $join_high * $unit_l}]
            square via2 $via_x $y 0.28
            rect m2 [expr {$via_x + $direction * ($wire / 2 + 0.1)}] [expr {$y - $wire / 2}] \
                [expr {$x - $direction * $wire / 2}] [expr {$y + $wire / 2}]
            lappend ys $y
        }
        set ys [lsort -real $ys]
        rect m2 [expr {$x - $wire / 2}] [expr {[lindex $ys 0] - $wire / 2}] \
            [expr {$x + $wire / 2}] [expr {[lindex $ys end] + $wire / 2}]
    } else {
        error "join of $net: unknown layer $layer"
    }
}

# SHIELDS
# each strip runs the width of the array and meets the middle column's metal3; in the gap that carries two
# exits, a metal2 line of vss between their bottom plates reaches as far as they do, one for each half
set mid [expr {$columns / 2}]
set line_reach [expr {$pin_reach + $bottom_reach + $wire / 2}]
for {set q 0} {$q < $rows} {incr q} {
    if {!$shielded($q)} continue
    set y [expr {$row_y($q) + $unit_l + $row_gap($q) / 2}]
    rect m3 [expr {$array_left - 0.5}] [expr {$y - $shield_strip / 2}] [expr {$array_right + 0.5}] \
        [expr {$y + $shield_strip / 2}]
    if {$gap_users($q) != 2} continue
    rect m2 [expr {$array_left - $line_reach}] [expr {$y - $pair_line / 2}] [expr {$column_x($mid) - $unit_gap}] \
        [expr {$y + $pair_line / 2}]
    rect m2 [expr {$column_x($mid) + $unit_w + $unit_gap}] [expr {$y - $pair_line / 2}] \
        [expr {$array_right + $line_reach}] [expr {$y + $pair_line / 2}]
    square via2 [expr {$array_left - 0.25}] $y 0.28
    square via2 [expr {$array_right + 0.25}] $y 0.28
}

# PORTS
set index 1
foreach side {p n} {
    foreach kind {s1 s2 i} {
        foreach net [list ${kind}top_$side ${kind}bot_$side] {
            if {![info exists pin($net)]} {
                error "sizing(exits) has no exit of $net"
            }
            lassign $pin($net) layer x y
            square $layer $x $y $wire
            label $net c $layer
            port make $index
            incr index
        }
    }
}
set ym [expr {($ring_top + $ring_bottom) / 2}]
square m1 $ring_left $ym $wire
label vss c m1
port make $index

# OUTPUT
file mkdir $build/gds
gds write $build/gds/cp_caparray.gds
quit -noprompt
