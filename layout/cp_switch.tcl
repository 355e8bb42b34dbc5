set build [expr {[info exists ::env(FIGPUMP_BUILD)] ? $::env(FIGPUMP_BUILD) : "build"}]
source $build/sizing.tcl

drc off
snap internal
units microns
set class $::env(FIGPUMP_SWITCH)
foreach key {nmos_w nmos_l pmos_w pmos_l} {
    set sizing($key) $sizing($class.$key)
}
load cp_switch_$class

set contact [dict get $sky130::ruleset contact_size]
set tap [expr {$contact + 2 * [dict get $sky130::ruleset diff_surround]}]
set strap 0.14      ;# met1 width of a metal1 run
set clock 0.23      ;# met1 width of the clock, tie and landing pads
set guard_y 0.39    ;# gate end to ring center, just clear of difftap.15b

# Terminal a is strapped in local interconnect alone, with no metal1 over its contacts, which takes about
# 0.1 fF off it per device. The bare contact column adds resistance along the width, so a switch with a wide
# pfet keeps its metal1 pads; the reference class read about 6 % more Ron without them.
set li_limit 2.5
set a_li [expr {$sizing(pmos_w) <= $li_limit}]
set b_li [expr {$class eq "join"}]  ;# both its terminals sit on the middle node

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# extent of one layer inside a device's guard ring
proc layer_box {instance layer} {
    box values {*}[instance list abutment $instance]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc pin {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
    select area labels
    setlabel sticky true
    port make
}

# DEVICES
# The drain column (viadrn) is a, the source column b. The ring sides that face each other carry no
# contacts and no local interconnect, so the runs between the devices cross bare tap.
set a_vias [expr {$a_li ? 0 : 100}]
set b_vias [expr {$b_li ? 0 : 100}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xn w $sizing(nmos_w) l $sizing(nmos_l) \
    nf 1 m 1 guard 1 topc 0 botc 1 full_metal 0 gtc 0 set_y_to_guard $guard_y \
    viadrn $a_vias viasrc $b_vias
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 xp w $sizing(pmos_w) l $sizing(pmos_l) \
    nf 1 m 1 guard 1 topc 1 botc 0 full_metal 0 gbc 0 set_y_to_guard $guard_y \
    viadrn $a_vias viasrc $b_vias

# PLACEMENT
# MV diffusion in the n-well must stay 0.76 um from the p-tap (difftap.20), which sets the ring pitch
lassign [instance list abutment xn] nx1 ny1 nx2 ny2
lassign [instance list abutment xp] px1 py1 px2 py2
select cell xp
move e [on_grid [expr {($nx2 - $nx1 - $px2 + $px1) / 2}]]um
move n [on_grid [expr {$ny2 - $py1 + $tap + 0.76}]]um
lassign [instance list abutment xp] px1 py1 px2 py2

lassign [layer_box xn mvndc] nd1 nd2 nd3 nd4
lassign [layer_box xp mvpdc] pd1 pd2 pd3 pd4
if {abs($pd1 - $nd1) > 0.001} {
    error "cp_switch_$class: the straight a and b runs need equal nmos and pmos lengths"
}
set center [expr {($nd1 + $nd3) / 2}]
set left [expr {$nd1 + $contact / 2}]
set right [expr {$nd3 - $contact / 2}]
set bottom [expr {$ny1 - $tap / 2}]
set top [expr {$py2 + $tap / 2}]

# A AND B
# each straight up its contact column, from the top of the nfet column to the foot of the pfet column
set run1 [expr {$nd4 - 0.1}]
set run2 [expr {$pd2 + 0.1}]
set mid [expr {($run1 + $run2) / 2}]

proc terminal_run {x li} {
    global run1 run2 mid strap clock contact
    if {$li} {
        paint_box li [expr {$x - $contact / 2}] $run1 [expr {$x + $contact / 2}] $run2
        # port landing of minimum metal1 area (met1.6)
        paint_box mcon [expr {$x - $contact / 2}] [expr {$mid - $contact / 2}] \
            [expr {$x + $contact / 2}] [expr {$mid + $contact / 2}]
        paint_box m1 [expr {$x - $clock / 2}] [expr {$mid - 0.185}] [expr {$x + $clock / 2}] [expr {$mid + 0.185}]
    } else {
        paint_box m1 [expr {$x - $strap / 2}] $run1 [expr {$x + $strap / 2}] $run2
    }
}
terminal_run $left $a_li
terminal_run $right $b_li

# CK
lassign [layer_box xn pc] gx1 gy1 gx2 gy2
paint_box m1 [expr {$center - $clock / 2}] $bottom [expr {$center + $clock / 2}] [expr {($gy1 + $gy2) / 2}]

# CKB
lassign [layer_box xp pc] gx1 gy1 gx2 gy2
paint_box m1 [expr {$center - $clock / 2}] [expr {($gy1 + $gy2) / 2}] [expr {$center + $clock / 2}] $top

# SUBSTRATE AND WELL TIES
set tie1 [expr {$nx1 + 0.3}]
set tie2 [expr {$center - $clock / 2 - 0.3}]
foreach y [list $ny1 $py2] {
    paint_box mcon $tie1 [expr {$y - $contact / 2}] $tie2 [expr {$y + $contact / 2}]
    paint_box m1 [expr {$tie1 - 0.06}] [expr {$y - $clock / 2}] [expr {$tie2 + 0.06}] [expr {$y + $clock / 2}]
}

# PORTS
pin a m1 $left $mid
pin b m1 $right $mid
pin ck m1 $center [expr {$bottom + 0.1}]
pin ckb m1 $center [expr {$top - 0.1}]
pin vss m1 [expr {($tie1 + $tie2) / 2}] $ny1
pin vdd m1 [expr {($tie1 + $tie2) / 2}] $py2

gds write $build/gds/cp_switch_$class.gds
quit -noprompt
