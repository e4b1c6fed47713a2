drc off
cellname rename (UNNAMED) bias
snap internal

# DRAWING HELPERS
# Coordinates are in um and are snapped to the 5 nm grid.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.225}] [expr {$x + 0.185}] [expr {$y + 0.225}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.23}] [expr {$x + 0.2}] [expr {$y + 0.23}]
    rect metal4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Via from a gate strip (m1) to metal2, drawn upward from the strip's lower edge
# so that its pad keeps clear of the diffusion stripes below.
proc gatevia {x bottom} {
    rect metal1 [expr {$x - 0.19}] $bottom [expr {$x + 0.19}] [expr {$bottom + 0.39}]
    via1 $x [expr {$bottom + 0.2}]
}

# Places a generated device with its origin (the centre of its guard ring) at x, y.
proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set offset_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set offset_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    delete
    box [um [expr {$x - $offset_x * 0.005}]] [um [expr {$y - $offset_y * 0.005}]] \
        [um [expr {$x - $offset_x * 0.005}]] [um [expr {$y - $offset_y * 0.005}]]
    magic::gencell sky130::$generator $name {*}$args
    select clear
}

proc net_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# FLOORPLAN (um)
set pmos_y 30.0    ;# PMOS mirror and output row
set nmos_y 15.0    ;# NMOS pair row
set pbias_y 23.0   ;# channel buses between the rows
set nbias_y 25.0
set ndeg_y 7.5
set ilna_y 34.0
set idet_y 35.0
set ipre_y 36.0

# PMOS MIRROR AND OUTPUTS
# One 36-finger row, w 4 and l 1 a finger. Two dummy fingers at each end, the
# 32 active fingers in pairs around a shared drain stripe. The sixteen pairs are
# interdigitated so that every group has its centroid at the row's centre
# (xmp1 and xmp2 sit either side of it).
set pmos_pitch 1.29
set pmos_fingers 36
device mp sky130_fd_pr__pfet_01v8_lvt 0 $pmos_y w 4 l 1 nf $pmos_fingers guard 1 topc 1 botc 0 viagb 100
proc pmos_x {stripe} {
    return [expr {($stripe - $::pmos_fingers / 2) * $::pmos_pitch}]
}
set pmos_stripe_bottom [expr {$pmos_y - 2.18}]
set pmos_stripe_top [expr {$pmos_y + 1.82}]
set pmos_gate_bottom [expr {$pmos_y + 2.025}]
set pmos_gate_top [expr {$pmos_y + 2.255}]
set pmos_ring_top [expr {$pmos_y - 2.54}]
set pmos_ring_bottom [expr {$pmos_y - 2.77}]

# pair order, left to right: L ilna, D idet, P ipre, 1 xmp1, 2 xmp2
set pmos_order {L D L P L L L 1 2 L L L P L D L}

# sources and dummy stripes down to the vdd ring
for {set stripe 0} {$stripe <= $pmos_fingers} {incr stripe} {
    if {$stripe >= 3 && $stripe <= 33 && $stripe % 2 == 1} continue
    set x [pmos_x $stripe]
    rect metal1 [expr {$x - 0.115}] $pmos_ring_bottom [expr {$x + 0.115}] $pmos_stripe_bottom
}

# dummy gates tied to the outer stripes
rect metal1 [expr {[pmos_x 0] + 0.165}] $pmos_gate_bottom [expr {[pmos_x 2] - 0.165}] $pmos_gate_top
rect metal1 [expr {[pmos_x 0] - 0.115}] $pmos_stripe_top [expr {[pmos_x 0] + 0.165}] $pmos_gate_top
rect metal1 [expr {[pmos_x 34] + 0.165}] $pmos_gate_bottom [expr {[pmos_x 36] - 0.165}] $pmos_gate_top
rect metal1 [expr {[pmos_x 36] - 0.165}] $pmos_stripe_top [expr {[pmos_x 36] + 0.115}] $pmos_gate_top

# active gates
rect metal1 [expr {[pmos_x 2] + 0.165}] $pmos_gate_bottom [expr {[pmos_x 34] - 0.165}] $pmos_gate_top
gatevia [pmos_x 16] $pmos_gate_bottom
vwire metal2 [pmos_x 16] [expr {$pmos_gate_bottom + 0.2}] $pbias_y
via2 [pmos_x 16] $pbias_y

# drains
set output_x {L {} D {} P {}}
set pair 0
foreach group $pmos_order {
    set x [pmos_x [expr {3 + 2 * $pair}]]
    switch $group {
        1 {
            via1 $x [expr {$pmos_stripe_bottom + 0.38}]
            vwire metal2 $x [expr {$pmos_stripe_bottom + 0.38}] $pbias_y
            via2 $x $pbias_y
            # joined to the xmn2 drain pad beside it, 0.13 um away
            hwire metal2 $pbias_y $x [expr {$x + 0.5}] 0.45
        }
        2 {
            via1 $x [expr {$pmos_stripe_bottom + 0.38}]
            vwire metal2 $x [expr {$pmos_stripe_bottom + 0.38}] $nbias_y
            via2 $x $nbias_y
        }
        default {
            set bus_y [dict get {L 34.0 D 35.0 P 36.0} $group]
            via1 $x [expr {$pmos_stripe_top - 0.32}]
            vwire metal2 $x [expr {$pmos_stripe_top - 0.32}] $bus_y
            via2 $x $bus_y
            dict lappend output_x $group $x
        }
    }
    incr pair
}

# output buses
foreach {group bus_y} {L 34.0 D 35.0 P 36.0} {
    set xs [dict get $output_x $group]
    hwire metal3 $bus_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
}

# NMOS PAIR
# xmn1 (A) and xmn2 (B) in pairs of w 10 fingers around a shared drain, in the
# order B B B A B B A B B B, so that the 1:4 ratio has one centroid. The two
# groups have different sources, so each run of one group is its own device in
# its own ring. A shorted two-finger dummy closes each end.
set nmos_pitch 0.79
set ring_gap 0.6   ;# abutted rings put the generators' mcon rows 0.17 apart
set nmos_runs {dummy 2 B 6 A 2 B 4 A 2 B 6 dummy 2}
set nmos_stripe_bottom [expr {$nmos_y - 5.155}]
set nmos_stripe_top [expr {$nmos_y + 4.845}]
set nmos_gate_bottom [expr {$nmos_y + 5.005}]
set nmos_gate_top [expr {$nmos_y + 5.235}]
set nmos_ring_bottom [expr {$nmos_y - 5.745}]
set nmos_ring_top [expr {$nmos_y - 5.515}]

set row_width 0.0
foreach {group fingers} $nmos_runs {
    set row_width [expr {$row_width + $fingers * $nmos_pitch + 1.14 + $ring_gap}]
}
set row_width [expr {$row_width - $ring_gap}]
set nmos_left [expr {-$row_width / 2.0}]
set edge $nmos_left
set run 0
set ndeg_xs {}
set nbias_xs {}
foreach {group fingers} $nmos_runs {
    set half [expr {$fingers * $nmos_pitch / 2.0 + 0.57}]
    set centre [expr {$edge + $half}]
    set edge [expr {$edge + 2 * $half + $ring_gap}]
    device mn$run sky130_fd_pr__nfet_01v8 $centre $nmos_y w 10 l 0.5 nf $fingers guard 1 topc 1 botc 0 viagb 100
    set first [expr {$centre - $fingers * $nmos_pitch / 2.0}]
    set last [expr {$centre + $fingers * $nmos_pitch / 2.0}]
    switch $group {
        dummy {
            rect metal1 [expr {$first - 0.115}] [expr {$nmos_stripe_top - 0.3}] [expr {$last + 0.115}] $nmos_gate_top
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set x [expr {$first + $stripe * $nmos_pitch}]
                rect metal1 [expr {$x - 0.115}] $nmos_ring_bottom [expr {$x + 0.115}] $nmos_stripe_bottom
            }
        }
        A {
            rect metal1 [expr {$first + 0.165}] $nmos_gate_bottom [expr {$last - 0.165}] $nmos_gate_top
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set x [expr {$first + $stripe * $nmos_pitch}]
                if {$stripe % 2 == 0} {
                    rect metal1 [expr {$x - 0.115}] $nmos_ring_bottom [expr {$x + 0.115}] $nmos_stripe_bottom
                } else {
                    # diode: drain stripe joined to its own gate strip
                    rect metal1 [expr {$x - 0.115}] [expr {$nmos_stripe_top - 0.1}] [expr {$x + 0.115}] $nmos_gate_top
                    via1 $x [expr {$nmos_stripe_top - 0.35}]
                    vwire metal2 $x [expr {$nmos_stripe_top - 0.35}] $nbias_y
                    via2 $x $nbias_y
                    lappend nbias_xs $x
                }
            }
        }
        B {
            rect metal1 [expr {$first + 0.165}] $nmos_gate_bottom [expr {$last - 0.165}] $nmos_gate_top
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set x [expr {$first + $stripe * $nmos_pitch}]
                if {$stripe % 2 == 0} {
                    via1 $x [expr {$nmos_stripe_bottom + 0.36}]
                    vwire metal2 $x [expr {$nmos_stripe_bottom + 0.36}] $ndeg_y
                    lappend ndeg_xs $x
                    if {$stripe > 0 && $stripe < $fingers} {
                        gatevia $x $nmos_gate_bottom
                        vwire metal2 $x [expr {$nmos_gate_bottom + 0.2}] $nbias_y
                        via2 $x $nbias_y
                        lappend nbias_xs $x
                    }
                } else {
                    via1 $x [expr {$nmos_stripe_top - 0.35}]
                    vwire metal2 $x [expr {$nmos_stripe_top - 0.35}] $pbias_y
                    via2 $x $pbias_y
                }
            }
        }
    }
    incr run
}

# DEGENERATION RESISTOR
# xrdeg is the middle bar of three. The outer bars are dummies with both heads on vss.
set res_x 17.5
device rdeg sky130_fd_pr__res_high_po_0p35 $res_x $nmos_y l 5 nx 3 guard 1 viagb 100 viagt 100
set res_head_bottom_low [expr {$nmos_y - 4.55}]
set res_head_bottom_high [expr {$nmos_y - 2.445}]
set res_head_top_low [expr {$nmos_y + 2.445}]
set res_head_top_high [expr {$nmos_y + 4.55}]
foreach offset {-0.83 0 0.83} {
    set x [expr {$res_x + $offset}]
    rect metal1 [expr {$x - 0.125}] [expr {$res_head_top_high - 0.1}] [expr {$x + 0.125}] [expr {$nmos_y + 5.15}]
    if {$offset != 0} {
        rect metal1 [expr {$x - 0.125}] [expr {$nmos_y - 5.15}] [expr {$x + 0.125}] [expr {$res_head_bottom_low + 0.1}]
    }
}
via1 $res_x [expr {$res_head_bottom_low + 0.5}]
vwire metal2 $res_x [expr {$res_head_bottom_low + 0.5}] $ndeg_y
lappend ndeg_xs $res_x
hwire metal2 $ndeg_y [tcl::mathfunc::min {*}$ndeg_xs] [tcl::mathfunc::max {*}$ndeg_xs] 0.4

# START-UP BRANCH
# Kept 15 um left of the NMOS pair in its own guard rings, so that the kick
# device and its weak pull-up share no well or tap with the mirror.
set kick_x -34.2
set mnk_x -32.0
set msu_x -37.0
set mpk_x -34.0
set mpk_y 31.0
device mnk sky130_fd_pr__nfet_01v8 $mnk_x $nmos_y w 10 l 0.5 nf 2 guard 1 topc 1 botc 0 viagb 100
device msu sky130_fd_pr__nfet_01v8 $msu_x $nmos_y w 2 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100
device mpk sky130_fd_pr__pfet_01v8 $mpk_x $mpk_y w 0.42 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100

# xmnk: sources to vss, drain to kick, gate to nbias
foreach x [list [expr {$mnk_x - 0.79}] [expr {$mnk_x + 0.79}]] {
    rect metal1 [expr {$x - 0.115}] $nmos_ring_bottom [expr {$x + 0.115}] $nmos_stripe_bottom
}
rect metal1 [expr {$mnk_x - 0.625}] $nmos_gate_bottom [expr {$mnk_x + 0.625}] $nmos_gate_top
gatevia $mnk_x $nmos_gate_bottom
vwire metal2 $mnk_x [expr {$nmos_gate_bottom + 0.2}] $nbias_y
via2 $mnk_x $nbias_y
via1 $mnk_x [expr {$nmos_stripe_bottom + 0.36}]
hwire metal2 [expr {$nmos_stripe_bottom + 0.36}] $mnk_x $kick_x

# xmsu: drain (left) to pbias, source (right) to vss, gate to kick
set msu_drain [expr {$msu_x - 0.395}]
set msu_source [expr {$msu_x + 0.395}]
rect metal1 [expr {$msu_source - 0.115}] [expr {$nmos_y - 1.745}] [expr {$msu_source + 0.115}] [expr {$nmos_y - 1.155}]
via1 $msu_drain [expr {$nmos_y - 0.8}]
hwire metal2 [expr {$nmos_y - 0.8}] $msu_drain -39.0
vwire metal2 -39.0 [expr {$nmos_y - 0.8}] $pbias_y
via2 -39.0 $pbias_y
rect metal1 [expr {$msu_x - 0.15}] [expr {$nmos_y + 1.005}] [expr {$msu_x + 0.15}] [expr {$nmos_y + 2.2}]
via1 $msu_x [expr {$nmos_y + 2.0}]
hwire metal2 [expr {$nmos_y + 2.0}] $msu_x $kick_x

# xmpk: source (left) to vdd, drain (right) to kick, gate to vss
set mpk_source [expr {$mpk_x - 2.145}]
set mpk_drain [expr {$mpk_x + 2.145}]
rect metal1 [expr {$mpk_source - 0.115}] [expr {$mpk_y - 0.98}] [expr {$mpk_source + 0.115}] [expr {$mpk_y - 0.39}]
via1 $mpk_drain [expr {$mpk_y - 0.18}]
vwire metal2 $kick_x [expr {$nmos_stripe_bottom + 0.36}] [expr {$mpk_y - 2.0}]
hwire metal2 [expr {$mpk_y - 2.0}] $kick_x $mpk_drain
vwire metal2 $mpk_drain [expr {$mpk_y - 2.0}] [expr {$mpk_y - 0.18}]
gatevia $mpk_x [expr {$mpk_y + 0.235}]
hwire metal2 [expr {$mpk_y + 0.435}] $mpk_x -41.0
vwire metal2 -41.0 [expr {$mpk_y + 0.435}] $ndeg_y
via1 -41.0 $ndeg_y

# VSS
# One metal1 plate under the NMOS row joins every p-tap ring and the resistor's.
rect metal1 -41.5 5.0 [expr {$res_x + 1.6}] 9.3
rect metal1 [expr {$mnk_x - 1.3}] 9.0 [expr {$mnk_x + 1.3}] [expr {$nmos_ring_top}]
rect metal1 [expr {$msu_x - 0.9}] 9.0 [expr {$msu_x - 0.5}] [expr {$nmos_y - 1.6}]
rect metal1 [expr {$res_x - 1.55}] 9.0 [expr {$res_x + 1.55}] [expr {$nmos_y - 5.1}]

# VDD
# The PMOS row's bottom ring carries vdd to the pull-up's ring and to the MIM.
set vdd_y [expr {($pmos_ring_bottom + $pmos_ring_top) / 2.0}]
hwire metal1 $vdd_y [expr {[pmos_x 0] - 0.5}] [expr {$mpk_x + 2.2}] 0.3
vwire metal1 [expr {$mpk_x + 2.2}] $vdd_y [expr {$mpk_y - 0.9}] 0.3
hwire metal1 $vdd_y [expr {[pmos_x 36] + 0.5}] 25.0 0.3

# PBIAS CAPACITOR
# Top plate (m4) on pbias, bottom plate (m3) on vdd.
set cap_x 37.0
set cap_y 32.0
device cp sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 20 l 20
via1 25.0 $vdd_y
via2 25.0 $vdd_y
hwire metal3 $vdd_y 25.0 [expr {$cap_x - 10.5}] 0.4
via3 24.5 $pbias_y   ;# capm.11 keeps unrelated metal3 1.34 um from the MIM
hwire metal4 $pbias_y 24.5 [expr {$cap_x - 9.0}] 0.6

# CHANNEL BUSES
hwire metal3 $pbias_y -39.0 24.5 0.4
hwire metal3 $nbias_y $mnk_x [tcl::mathfunc::max {*}$nbias_xs] 0.4

# LABELS
set port_index 1
foreach {name group bus_y} {ilna L 34.0 idet D 35.0 ipre P 36.0} {
    set x [tcl::mathfunc::min {*}[dict get $output_x $group]]
    net_label $name metal3 $x [expr {$bus_y - 0.2}] [expr {$x + 0.6}] [expr {$bus_y + 0.2}]
    port make $port_index
    incr port_index
}
net_label vdd metal1 -20.0 [expr {$vdd_y - 0.1}] -19.0 [expr {$vdd_y + 0.1}]
port make $port_index
net_label vss metal1 -20.0 6.0 -19.0 7.0
port make [incr port_index]
net_label pbias metal3 -30.0 [expr {$pbias_y - 0.2}] -29.0 [expr {$pbias_y + 0.2}]
net_label nbias metal3 -30.0 [expr {$nbias_y - 0.2}] -29.0 [expr {$nbias_y + 0.2}]
net_label ndeg metal2 -5.0 [expr {$ndeg_y - 0.2}] -4.0 [expr {$ndeg_y + 0.2}]
net_label kick metal2 [expr {$kick_x - 0.1}] 20.0 [expr {$kick_x + 0.1}] 21.0

select top cell
gds write bias.gds
quit -noprompt
