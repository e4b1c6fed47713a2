drc off
cellname rename (UNNAMED) bank
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place_cell {name x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name
    if {$flip} {upsidedown}
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {port make}
}

# FLOORPLAN
# One row of 18 identical slots with a dummy unit at each end and one in the
# centre. The order of bits 3 2 3 1 3 2 3 0 D 3 2 3 1 3 2 3 puts the centroids
# of bits 1 to 3 at the array centre and bit 0 half a slot from it.
set pitch 11.4   ;# keeps every capm 1.34 um from its neighbour's bottom plate (capm.11)
set x0 9.0
set slots {D 3 2 3 1 3 2 3 0 D 3 2 3 1 3 2 3 D}
set nslots [llength $slots]
set xend [expr {$x0 + $nslots * $pitch}]

# bus rows (m2), bottom of the block
array set gbus {0 {1.5 1.9} 1 {2.4 2.8} 2 {3.3 3.7} 3 {4.2 4.6}}
set vss_bus {5.1 6.1}

# unit cell offsets (um)
set res_y 7.0   ;# resistor group origin
set sw_x 2.4    ;# switch origin, slot-relative
set sw_y 35.6
set mim_x 0.39
set mim_y 36.5
set res_x 1.685 ;# puts the gate resistor under the gate wire

# switch geometry
# Six fingers give an on-state Q near 42 at tt. The off-state residue grows
# with the total width, so the switch is no wider than that Q needs. The finger
# stays at 9.02 um, because the well junction bench finds the switches by it.
set sw_w 9.02
set sw_nf 6
set sw_top [expr {$sw_y + $sw_w + 0.785}]   ;# top edge of the diffusion

# The sources leave through m2 stubs under the bottom gate row to a bar below
# the MIM, so no vss metal lies under the bottom plate. One drain strap joins
# the drains at mid-finger and runs to the plate's via2 beside the MIM.
set source_bar [list [expr {$sw_y - 1.0}] [expr {$sw_y - 0.6}]]
set drain_mid [expr {$sw_y + 0.785 + $sw_w / 2}]
set drain_row [list [expr {$drain_mid - 0.6}] [expr {$drain_mid + 0.6}]]

# The drain strips carry m1 only in short taps 1 um apart, with m2 above them,
# which takes about 1.3 fF of drain to source coupling off each unit. The li
# between taps adds about 0.2 ohm in series, which the extraction does not see.
# The generator calls the odd strips sources, so viasrc 0 clears their m1.
set tap_pitch 1.0

# BIT DRIVERS
# Four rows of tap + inv + inv at the left, alternate rows flipped to share rails.
set inv_x 0.0
set bus_x {4.0 4.8 5.6 6.4}
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {2.72 * $bit}]
    set flip [expr {$bit % 2}]
    place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 $inv_x $y $flip
    place_cell sky130_fd_sc_hd__inv_1 [expr {$inv_x + 0.46}] $y $flip
    place_cell sky130_fd_sc_hd__inv_1 [expr {$inv_x + 1.84}] $y $flip

    # pin row of the A and Y contacts
    if {$flip} {set pin_y [expr {$y + 2.72 - 1.275}]} else {set pin_y [expr {$y + 1.105}]}
    set pin_top [expr {$pin_y + 0.17}]
    set mid [expr {$pin_y + 0.085}]

    # input b
    set ax [expr {$inv_x + 0.46 + 0.36}]
    rect viali $ax $pin_y [expr {$ax + 0.17}] $pin_top
    rect m1 -3.0 [expr {$pin_y - 0.06}] [expr {$ax + 0.2}] [expr {$pin_top + 0.06}]
    pin b$bit m1 -3.0 [expr {$pin_y - 0.06}] -2.6 [expr {$pin_top + 0.06}]

    # first inverter to second
    set yx [expr {$inv_x + 0.46 + 0.82}]
    set ax2 [expr {$inv_x + 1.84 + 0.36}]
    rect viali $yx $pin_y [expr {$yx + 0.17}] $pin_top
    rect viali $ax2 $pin_y [expr {$ax2 + 0.17}] $pin_top
    rect m1 [expr {$yx - 0.03}] [expr {$pin_y - 0.06}] [expr {$ax2 + 0.2}] [expr {$pin_top + 0.06}]

    # second inverter to its gate bus
    set gx [expr {$inv_x + 1.84 + 0.82}]
    set bx [lindex $bus_x $bit]
    set lo [lindex $gbus($bit) 0]
    set hi [lindex $gbus($bit) 1]
    rect viali $gx $pin_y [expr {$gx + 0.17}] $pin_top
    rect m1 [expr {$gx - 0.03}] [expr {$mid - 0.2}] [expr {$gx + 0.4}] [expr {$mid + 0.2}]
    rect via1 [expr {$gx + 0.07}] [expr {$mid - 0.13}] [expr {$gx + 0.33}] [expr {$mid + 0.13}]
    rect m2 [expr {$gx + 0.02}] [expr {$mid - 0.2}] [expr {$bx + 0.4}] [expr {$mid + 0.2}]
    rect m2 $bx [expr {min($mid - 0.2, $lo)}] [expr {$bx + 0.4}] [expr {max($mid + 0.2, $hi)}]
    rect m2 $bx $lo $xend $hi
    pin g$bit m2 [expr {$xend - 0.4}] $lo $xend $hi 0
}

# driver rails: vss on the left and into the bus, vdd up the left side
foreach y {0.0 5.44 10.88} {
    rect m1 -2.3 [expr {$y - 0.24}] 0.0 [expr {$y + 0.24}]
    rect via1 -2.03 [expr {$y - 0.13}] -1.77 [expr {$y + 0.13}]
}
rect m2 -2.2 -0.3 -1.6 11.2
rect m1 3.22 5.2 7.6 5.68
rect via1 7.2 5.31 7.46 5.57
foreach y {2.72 8.16} {
    rect m1 -1.3 [expr {$y - 0.24}] 0.0 [expr {$y + 0.24}]
    rect via1 -1.03 [expr {$y - 0.13}] -0.77 [expr {$y + 0.13}]
}
rect m2 -1.2 2.4 -0.6 48.0
lassign $vss_bus lo hi
rect m2 7.0 $lo $xend $hi
pin vss m2 [expr {$xend - 1.0}] $lo $xend $hi

# DEEP N-WELL
# One deep n-well holds every switch, each in its own p-well island, so every
# body floats at RF through its own resistor while the wells stay compact.
set dnw_x1 [expr {$x0 + 0.65}]
set dnw_x2 [expr {$xend - $pitch + 10.1}]
rect nwell [expr {$dnw_x1 - 0.4}] 33.5 [expr {$dnw_x2 + 0.4}] 48.4
rect dnwell $dnw_x1 33.9 $dnw_x2 48.0

# n-tap along the top of the ring, tied to vdd
rect nsd [expr {$dnw_x1 + 1.2}] 47.15 [expr {$dnw_x2 - 1.2}] 47.85
rect nsc [expr {$dnw_x1 + 1.4}] 47.28 [expr {$dnw_x2 - 1.4}] 47.45
rect li [expr {$dnw_x1 + 1.3}] 47.2 [expr {$dnw_x2 - 1.3}] 47.85
rect viali [expr {$dnw_x1 + 1.4}] 47.6 [expr {$dnw_x2 - 1.4}] 47.77
rect m1 -1.3 47.54 [expr {$dnw_x2 - 1.2}] 48.0
rect via1 -1.03 47.64 -0.77 47.9
pin vdd m1 -1.3 47.54 -0.8 48.0

# node bus (m5) along the top edge of the MIM row
# It stops short of the end dummies, whose grounded top plates would only add
# fixed load on node.
set bus_x1 [expr {$x0 + $pitch + 0.4}]
set bus_x2 [expr {$xend - $pitch - 0.4}]
rect m5 $bus_x1 45.4 $bus_x2 47.8
pin node m5 [expr {$bus_x2 - 1.6}] 45.4 $bus_x2 47.8

# UNIT CELLS
for {set slot 0} {$slot < $nslots} {incr slot} {
    set bit [lindex $slots $slot]
    set ux [expr {$x0 + $slot * $pitch}]
    set sx [expr {$ux + $sw_x}]

    # p-well island
    rect pwell [expr {$ux + 1.75}] 35.0 [expr {$sx + 0.48 * $sw_nf + 1.8}] [expr {$sw_top + 1.5}]

    # devices
    box ${sx}um ${sw_y}um ${sx}um ${sw_y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 sw$slot w $sw_w l 0.15 nf $sw_nf guard 1 viasrc 0
    set mx [expr {$ux + $mim_x}]
    box ${mx}um ${mim_y}um ${mx}um ${mim_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c$slot w 8.36 l 8.36
    set rx [expr {$ux + $res_x}]
    box ${rx}um ${res_y}um ${rx}um ${res_y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r$slot l 20 nx 3

    # gate: both rows of gate contacts joined by a C on the left
    set bottom_end [expr {$sx + 0.48 * $sw_nf - 0.045}]
    set top_end [expr {$sx + 0.48 * $sw_nf + 0.435}]
    rect m1 [expr {$sx - 0.1}] [expr {$sw_y + 0.395}] $bottom_end [expr {$sw_y + 0.625}]
    rect m1 [expr {$sx - 0.1}] [expr {$sw_top + 0.16}] $top_end [expr {$sw_top + 0.39}]
    rect m1 [expr {$sx - 0.1}] 29.6 [expr {$sx + 0.2}] [expr {$sw_top + 0.39}]

    # sources: via at the foot of each strip, m2 stub down to the bar
    lassign $source_bar lo hi
    for {set k 0} {$k <= $sw_nf} {incr k 2} {
        set cx [expr {$sx + 0.57 + 0.48 * $k}]
        rect m1 [expr {$cx - 0.145}] [expr {$sw_y + 0.785}] [expr {$cx + 0.145}] [expr {$sw_y + 1.105}]
        rect via1 [expr {$cx - 0.13}] [expr {$sw_y + 0.815}] [expr {$cx + 0.13}] [expr {$sw_y + 1.075}]
        rect m2 [expr {$cx - 0.15}] $lo [expr {$cx + 0.15}] [expr {$sw_y + 1.105}]
    }
    rect m2 [expr {$ux + 0.3}] $lo [expr {$cx + 0.15}] $hi

    # drains: m1 taps, m2 over each strip, one strap to the plate's via2
    lassign $drain_row lo hi
    for {set k 1} {$k < $sw_nf} {incr k 2} {
        set cx [expr {$sx + 0.57 + 0.48 * $k}]
        for {set y [expr {$sw_y + 0.945}]} {$y < $sw_top - 0.28} {set y [expr {$y + $tap_pitch}]} {
            rect m1 [expr {$cx - 0.145}] $y [expr {$cx + 0.145}] [expr {$y + 0.32}]
            rect viali [expr {$cx - 0.085}] [expr {$y + 0.075}] [expr {$cx + 0.085}] [expr {$y + 0.245}]
            rect via1 [expr {$cx - 0.13}] [expr {$y + 0.03}] [expr {$cx + 0.13}] [expr {$y + 0.29}]
        }
        rect m2 [expr {$cx - 0.15}] [expr {$sw_y + 0.785}] [expr {$cx + 0.15}] $sw_top
    }
    rect m2 [expr {$sx + 0.8}] $lo [expr {$ux + 10.0}] $hi
    rect via2 [expr {$ux + 9.3}] [expr {$lo + 0.1}] [expr {$ux + 9.9}] [expr {$hi - 0.1}]

    # vss column, up to the dummy's top plate only in a dummy
    if {$bit eq "D"} {set column_top 44.2} else {set column_top [lindex $source_bar 1]}
    rect m2 [expr {$ux + 0.3}] [lindex $vss_bus 0] [expr {$ux + 1.1}] $column_top

    # body: guard ring of the switch down to its resistor
    set bx [expr {$rx + 1.445}]
    rect viali [expr {$bx + 0.05}] [expr {$sw_y - 0.085}] [expr {$bx + 0.22}] [expr {$sw_y + 0.085}]
    rect m1 $bx 29.6 [expr {$bx + 0.3}] [expr {$sw_y + 0.16}]

    # plate: resistor up to the MIM bottom plate through m3
    set px [expr {$rx + 2.275}]
    rect m1 [expr {$px - 0.06}] 29.6 [expr {$px + 0.31}] 33.3
    rect via1 [expr {$px - 0.005}] 32.9 [expr {$px + 0.255}] 33.16
    rect m2 [expr {$px - 0.1}] 32.8 [expr {$px + 0.5}] 33.75
    rect via2 [expr {$px - 0.04}] 33.35 [expr {$px + 0.36}] 33.65
    rect m3 [expr {$px - 0.1}] 33.25 [expr {$px + 0.5}] 36.7

    # resistor feet: gate to its bus, body and plate to vss
    set gx [expr {$rx + 0.615}]
    if {$bit eq "D"} {lassign $vss_bus lo hi} else {lassign $gbus($bit) lo hi}
    rect m1 $gx [expr {($lo + $hi) / 2 - 0.25}] [expr {$gx + 0.3}] [expr {$res_y + 1.0}]
    rect via1 [expr {$gx + 0.005}] [expr {($lo + $hi) / 2 - 0.13}] [expr {$gx + 0.265}] [expr {($lo + $hi) / 2 + 0.13}]
    foreach fx [list $bx $px] {
        rect m1 [expr {$fx - 0.02}] 5.2 [expr {$fx + 0.28}] [expr {$res_y + 1.0}]
        rect via1 [expr {$fx}] 5.47 [expr {$fx + 0.26}] 5.73
    }
    # the resistor guard ring is tied to vss where the plate foot crosses it
    rect viali [expr {$px + 0.04}] [expr {$res_y - 0.085}] [expr {$px + 0.21}] [expr {$res_y + 0.085}]

    # top plate: to the node bus, or to vss in a dummy
    # Every via sits above the MIM, because none may land on the capm contact.
    if {$bit eq "D"} {
        rect m4 [expr {$ux + 1.2}] 44.5 [expr {$ux + 2.0}] 47.35
        rect m3 [expr {$ux + 0.3}] 46.45 [expr {$ux + 2.0}] 47.35
        rect via3 [expr {$ux + 1.3}] 46.6 [expr {$ux + 1.9}] 47.2
        rect via2 [expr {$ux + 0.4}] 46.6 [expr {$ux + 1.0}] 47.2
        rect m2 [expr {$ux + 0.3}] 44.0 [expr {$ux + 1.1}] 47.35
    } else {
        rect m4 [expr {$ux + 3.0}] 44.5 [expr {$ux + 8.0}] 47.8
        rect via4 [expr {$ux + 3.3}] 45.8 [expr {$ux + 7.7}] 47.4
    }
}

select clear
gds write bank.gds
quit -noprompt
