set build [expr {[info exists ::env(FIGPUMP_BUILD)] ? $::env(FIGPUMP_BUILD) : "build"}]
source $build/sizing.tcl

drc off
snap internal
units microns
load cp_tgate

set contact [dict get $sky130::ruleset contact_size]
set tap [expr {$contact + 2 * [dict get $sky130::ruleset diff_surround]}]
set strap 0.23  ;# met1 width of straps and stubs
set half [expr {$strap / 2}]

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
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xn w $sizing(nmos_w) l $sizing(nmos_l) \
    nf 1 m 1 guard 1 topc 0 botc 1
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 xp w $sizing(pmos_w) l $sizing(pmos_l) \
    nf 1 m 1 guard 1 topc 0 botc 1 viagt 100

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
set center [expr {($nd1 + $nd3) / 2}]
set nmid [expr {($nd2 + $nd4) / 2}]
set pmid [expr {($pd2 + $pd4) / 2}]
set left [expr {min($nx1, $px1)}]
set right [expr {max($nx2, $px2)}]
set bottom [expr {$ny1 - $tap / 2}]

# A AND B
paint_box m1 [expr {$left - $half}] [expr {$nmid - $half}] [expr {$left + $half}] [expr {$pmid + $half}]
paint_box m1 $left [expr {$nmid - $half}] [expr {$nd1 + $contact / 2}] [expr {$nmid + $half}]
paint_box m1 $left [expr {$pmid - $half}] [expr {$pd1 + $contact / 2}] [expr {$pmid + $half}]
paint_box m1 [expr {$right - $half}] [expr {$nmid - $half}] [expr {$right + $half}] [expr {$pmid + $half}]
paint_box m1 [expr {$nd3 - $contact / 2}] [expr {$nmid - $half}] $right [expr {$nmid + $half}]
paint_box m1 [expr {$pd3 - $contact / 2}] [expr {$pmid - $half}] $right [expr {$pmid + $half}]

# CK
lassign [layer_box xn pc] gx1 gy1 gx2 gy2
paint_box m1 [expr {$center - $half}] $bottom [expr {$center + $half}] [expr {($gy1 + $gy2) / 2}]

# CKB
# down the middle over the nfet gate, then aside to clear the ck pin
lassign [layer_box xp pc] gx1 gy1 gx2 gy2
set gate [expr {($gy1 + $gy2) / 2}]
set jog [expr {$ny1 + 0.3}]
set ckb [expr {$center + 0.5}]
paint_box via1 [expr {$center - 0.13}] [expr {$gate - 0.13}] [expr {$center + 0.13}] [expr {$gate + 0.13}]
paint_box m1 [expr {$center - 0.18}] [expr {$gate - 0.13}] [expr {$center + 0.18}] [expr {$gate + 0.13}]
paint_box m2 [expr {$center - 0.13}] $jog [expr {$center + 0.13}] [expr {$gate + 0.18}]
paint_box m2 [expr {$center - 0.13}] $jog [expr {$ckb + 0.13}] [expr {$jog + 0.26}]
paint_box m2 [expr {$ckb - 0.13}] $bottom [expr {$ckb + 0.13}] [expr {$jog + 0.26}]

# SUBSTRATE TIE
set tie1 [expr {$nx1 + 0.3}]
set tie2 [expr {$center - $half - 0.3}]
paint_box mcon $tie1 [expr {$ny1 - $contact / 2}] $tie2 [expr {$ny1 + $contact / 2}]
paint_box m1 [expr {$tie1 - 0.06}] [expr {$ny1 - $half}] [expr {$tie2 + 0.06}] [expr {$ny1 + $half}]

# WELL TIE
# the ring's own contacts reach this metal1 strap, which carries the vdd label in the top cell
paint_box m1 [expr {$px1 + 0.24}] [expr {$py2 - $half}] [expr {$px2 - 0.24}] [expr {$py2 + $half}]

# PORTS
pin a m1 $left [expr {($nmid + $pmid) / 2}]
pin b m1 $right [expr {($nmid + $pmid) / 2}]
pin ck m1 $center [expr {$bottom + 0.1}]
pin ckb m2 $ckb [expr {$bottom + 0.1}]
pin vss m1 [expr {($tie1 + $tie2) / 2}] $ny1
pin vdd m1 [expr {($px1 + $px2) / 2}] $py2

gds write $build/gds/cp_tgate.gds
quit -noprompt
