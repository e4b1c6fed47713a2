drc off
cellname rename (UNNAMED) decap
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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Contact field between two layers over one rectangle. Magic cuts the drawn
# contact area into an array, and both layers keep 0.1 um around it.
proc contact_field {lower contact upper x1 y1 x2 y2} {
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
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
# Eight rows, each a 44-finger MOS capacitor with its leg resistor at its left
# end. vss runs down both sides and in a metal1 band under every row, vdd in
# metal3 over the resistors.
set rows 8
set row_pitch 11.0
set finger_w 8
set finger_l 2
set fingers 44
set finger_pitch [expr {$finger_l + 0.29}]
set res_w 2.4      ;# resistor width, along y
set res_l 11.0     ;# resistor length, along x
set head 1.5       ;# length of each resistor head

set vss_left_x1 0.0
set vss_left_x2 3.0
set res_x1 4.0                                   ;# outer (vdd) head
set body_x1 [expr {$res_x1 + $head}]
set body_x2 [expr {$body_x1 + $res_l}]
set res_x2 [expr {$body_x2 + $head}]             ;# end of the gate head
set ring_half [expr {$fingers * $finger_pitch / 2.0 + 0.78}]
set device_x [expr {$res_x2 + 1.0 + $ring_half}]
set device_right [expr {$device_x + $ring_half}]
set vss_right_x1 [expr {$device_right + 1.0}]
set vss_right_x2 [expr {$vss_right_x1 + 3.0}]

# row-relative heights
set stripe_bottom [expr {-$finger_w / 2.0 - 0.155}]
set stripe_top [expr {$finger_w / 2.0 - 0.155}]
set gate_bottom [expr {$finger_w / 2.0 + 0.005}]
set gate_top [expr {$finger_w / 2.0 + 0.235}]
set ring_m1_bottom [expr {-$finger_w / 2.0 - 0.745}]
set band_bottom [expr {-$finger_w / 2.0 - 2.4}]     ;# 0.2 um clear of the gate vias below
set plate_bottom [expr {-$finger_w / 2.0 - 0.2}]
set plate_top [expr {$finger_w / 2.0 + 0.6}]

set bottom [expr {$band_bottom}]
set top [expr {($rows - 1) * $row_pitch + $plate_top}]

# ROWS
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]

    # capacitor
    device cap$row sky130_fd_pr__nfet_01v8 $device_x $y w $finger_w l $finger_l nf $fingers \
        guard 1 topc 1 botc 0 viagb 100
    set first [expr {$device_x - $fingers * $finger_pitch / 2.0}]
    set last [expr {$device_x + $fingers * $finger_pitch / 2.0}]

    # every source and drain stripe down to the ring
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$first + $stripe * $finger_pitch}]
        rect metal1 [expr {$x - 0.115}] [expr {$y + $ring_m1_bottom}] [expr {$x + 0.115}] [expr {$y + $stripe_bottom}]
    }

    # gate strip, a via at every finger, and the metal2 plate over the row
    rect metal1 [expr {$first + 0.165}] [expr {$y + $gate_bottom}] [expr {$last - 0.165}] [expr {$y + $gate_top}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        via1 [expr {$first + ($finger + 0.5) * $finger_pitch}] [expr {$y + $gate_bottom + 0.2}]
    }
    rect metal2 [expr {$body_x2}] [expr {$y + $plate_bottom}] [expr {$device_right - 0.3}] [expr {$y + $plate_top}]

    # vss band under the row, joined to the ring and to both side buses
    rect metal1 $vss_left_x1 [expr {$y + $band_bottom}] $vss_right_x2 [expr {$y + $ring_m1_bottom + 0.23}]
    contact_field metal1 via1 metal2 $vss_left_x1 [expr {$y + $band_bottom}] $vss_left_x2 [expr {$y + $ring_m1_bottom}]
    contact_field metal1 via1 metal2 $vss_right_x1 [expr {$y + $band_bottom}] $vss_right_x2 [expr {$y + $ring_m1_bottom}]

    # leg resistor, drawn by hand because the generator draws it upright only
    set res_y1 [expr {$y - $res_w / 2.0}]
    set res_y2 [expr {$y + $res_w / 2.0}]
    rect li $res_x1 [expr {$res_y1 - 0.3}] $body_x1 [expr {$res_y2 + 0.3}]
    rect li $body_x2 [expr {$res_y1 - 0.3}] $res_x2 [expr {$res_y2 + 0.3}]
    rect rli $body_x1 $res_y1 $body_x2 $res_y2

    # heads: li to metal1, then the outer head up to the vdd bus and the gate
    # head up to the row's plate
    foreach {x1 x2} [list $res_x1 $body_x1 $body_x2 $res_x2] {
        contact_field li viali metal1 $x1 [expr {$res_y1 - 0.3}] [expr {$x2 - 0.1}] [expr {$res_y2 + 0.3}]
        contact_field metal1 via1 metal2 $x1 [expr {$res_y1 - 0.3}] [expr {$x2 - 0.1}] [expr {$res_y2 + 0.3}]
    }
    contact_field metal2 via2 metal3 $res_x1 [expr {$res_y1 - 0.3}] [expr {$body_x1 - 0.1}] [expr {$res_y2 + 0.3}]
}

# SIDE BUSES
# vdd in metal3 over the whole resistor column, and metal3 doubled onto the
# right vss bus, so that the buses add little to the leg.
rect metal2 $vss_left_x1 $bottom $vss_left_x2 $top
contact_field metal2 via2 metal3 $vss_right_x1 $bottom $vss_right_x2 $top
rect metal3 $res_x1 $bottom $body_x2 $top

# LABELS
net_label vdd metal3 $res_x1 [expr {$top - 1.0}] $body_x2 $top
port make 1
net_label vss metal2 $vss_left_x1 [expr {$top - 1.0}] $vss_left_x2 $top
port make 2

select top cell
gds write decap.gds
quit -noprompt
