drc off
cellname rename (UNNAMED) lna_core
snap internal

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc place {name x y} {
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $name
    set bounds [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    return $bounds
}

proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    return [place $name $x $y]
}

proc stack {lower upper x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level $lower} {$level <= $upper} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc ring {tap contact x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $width}]] [list $x1 [expr {$y2 - $width}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $width}] $y2] [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        set horizontal [expr {($c - $a) > ($d - $b)}]
        if {$horizontal} {
            set mid [expr {($b + $d) / 2.0}]
            rect $contact [expr {$a + 0.3}] [expr {$mid - 0.085}] [expr {$c - 0.3}] [expr {$mid + 0.085}]
            rect li [expr {$a + 0.2}] [expr {$mid - 0.2}] [expr {$c - 0.2}] [expr {$mid + 0.2}]
            rect mcon [expr {$a + 0.3}] [expr {$mid - 0.085}] [expr {$c - 0.3}] [expr {$mid + 0.085}]
            rect m1 [expr {$a + 0.2}] [expr {$mid - 0.2}] [expr {$c - 0.2}] [expr {$mid + 0.2}]
        } else {
            set mid [expr {($a + $c) / 2.0}]
            rect $contact [expr {$mid - 0.085}] [expr {$b + 0.3}] [expr {$mid + 0.085}] [expr {$d - 0.3}]
            rect li [expr {$mid - 0.2}] [expr {$b + 0.2}] [expr {$mid + 0.2}] [expr {$d - 0.2}]
            rect mcon [expr {$mid - 0.085}] [expr {$b + 0.3}] [expr {$mid + 0.085}] [expr {$d - 0.3}]
            rect m1 [expr {$mid - 0.2}] [expr {$b + 0.2}] [expr {$mid + 0.2}] [expr {$d - 0.2}]
        }
    }
}

# Units are drawn without the generator's joining straps, whose top and bottom
# straps would cross on metal 4. Bottom plates are joined by one metal 3 sheet,
# top plates by metal 4 bridges that abut each plate and meet in a bar below the array.
proc mim {name x y side columns rows} {
    set bounds [device sky130_fd_pr__cap_mim_m3_1 $name $x $y w $side l $side nx $columns ny $rows \
        tconnect 0 bconnect 0]
    lassign $bounds x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    set plate [expr {$side - 0.39}]
    if {$rows * $columns > 1} {
        for {set column 0} {$column < $columns} {incr column} {
            set left [expr {$x1 + 0.2 + $column * ($side + 3.06)}]
            set lower [expr {$y1 - 0.5}]
            for {set row 0} {$row < $rows} {incr row} {
                set bottom [expr {$y1 + 0.395 + $row * ($side + 1.6)}]
                rect m4 [expr {$left + 2.0}] $lower [expr {$left + $side - 2.0}] $bottom
                set lower [expr {$bottom + $plate}]
            }
        }
        rect m4 [expr {$x1 + 0.2}] [expr {$y1 - 2.5}] [expr {$x2 - 2.0}] [expr {$y1 - 0.5}]
    }
    return [list [expr {$x1 + 0.395}] [expr {$y1 + 0.395}] [expr {$x1 + 0.395 + $plate}] [expr {$y1 + 0.395 + $plate}]]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans $layer
    port make
}

# Poly links join each finger's open end to its neighbour's contact, so every
# finger is fed from both ends although the generator contacts alternate ends
# at l 0.15. Pairs rather than one bar along the row keep Magic's gate network
# a ladder, which the whole-circuit runs factor far faster than a mesh.
proc gate_links {x0 fingers y1 y2} {
    for {set index 0} {$index < $fingers - 1} {incr index} {
        set left [expr {$x0 + 0.385 + 0.48 * $index - 0.075}]
        set right [expr {$left + 0.72}]
        if {$index % 2} {
            rect poly $left [expr {$y1 - 0.44}] $right [expr {$y1 - 0.13}]
        } else {
            rect poly $left [expr {$y2 + 0.13}] $right [expr {$y2 + 0.44}]
        }
    }
    if {$fingers % 2 == 0} {
        set left [expr {$x0 + 0.385 + 0.48 * ($fingers - 2) - 0.165}]
        rect poly $left [expr {$y1 - 0.44}] [expr {$left + 0.72}] [expr {$y1 - 0.13}]
    }
}

# FLOORPLAN
# Column of the input pair sits between the DC block and the bias column, with
# gate and source ports straight below M1 toward the coil pads.
# Magic lumps each finger's gate at its centre, so with both ends fed a quarter
# of the finger's poly and half a poly contact stand in series with it. That is
# about 600 ohm for a 6 um finger, 2.1 ohm across M1's 288 fingers, and 565 ohm
# for M2's 5.6 um fingers, 9.4 ohm across 60.
set pitch 0.48          ;# finger pitch of the generator at l 0.15
set finger 6.0
set m1_rows 3
set m1_fingers 96       ;# in each row
set m2_finger 5.6
set m2_fingers 60
set row_gap 1.4         ;# between the diffusions of neighbouring rows

# The generator's metal 1 runs the whole length of every contact stripe by
# default, so neighbouring source and drain stripes face each other along each
# finger. In M2 that put 66 fF from drain to m1d, enough for a negative output
# resistance above 5 GHz. Each stripe keeps metal 1 on the half that its own
# via to metal 2 uses, as a percentage of the stripe (+ top, - bottom).
set stripe_metal 40

# INPUT DEVICE M1
# Rows alternate the half that carries the source. Neighbouring rows then share
# their metal 2 bands, and the top band is m1d, which runs straight up to M2.
# One tap ring encloses all rows and their spines. Rings of their own per row
# made Magic's source network dense enough to slow the whole-circuit runs tenfold.
set dx1 147.11
set first_dy1 6.1
set rows {}
for {set row 0} {$row < $m1_rows} {incr row} {
    set dy1 [expr {$first_dy1 + $row * ($finger + $row_gap)}]
    if {$row % 2 == 0} {
        set vias [list viasrc +$stripe_metal viadrn -$stripe_metal]
    } else {
        set vias [list viasrc -$stripe_metal viadrn +$stripe_metal]
    }
    device sky130_fd_pr__nfet_01v8 xm1_$row $dx1 [expr {$dy1 - 0.44}] w $finger l 0.15 nf $m1_fingers guard 0 {*}$vias
    lappend rows [list $dy1 [expr {$row % 2 == 0}]]
}
set dx2 [expr {$dx1 + 0.29 + $pitch * $m1_fingers}]
set last_dy2 [expr {$dy1 + $finger}]
set spines [list [expr {$dx1 - 3.2}] [expr {$dx1 - 1.3}] [expr {$dx2 + 1.3}] [expr {$dx2 + 3.2}]]
set source_vias {}
set m1d_vias {}

foreach entry $rows {
    lassign $entry dy1 source_low
    set dy2 [expr {$dy1 + $finger}]
    set mid [expr {($dy1 + $dy2) / 2.0}]

    # Gate bars
    gate_links $dx1 $m1_fingers $dy1 $dy2
    rect m1 [lindex $spines 0] [expr {$dy1 - 0.39}] [lindex $spines 3] [expr {$dy1 - 0.16}]
    rect m1 [lindex $spines 0] [expr {$dy2 + 0.16}] [lindex $spines 3] [expr {$dy2 + 0.39}]

    # Bar ends onto the spines
    foreach {s1 s2} $spines {
        rect m1 $s1 [expr {$dy1 - 0.7}] $s2 [expr {$dy1 + 0.2}]
        rect m1 $s1 [expr {$dy2 - 0.2}] $s2 [expr {$dy2 + 0.7}]
        stack 1 3 [expr {$s1 + 0.1}] [expr {$dy1 - 0.6}] [expr {$s2 - 0.1}] [expr {$dy1 + 0.1}]
        stack 1 3 [expr {$s1 + 0.1}] [expr {$dy2 - 0.1}] [expr {$s2 - 0.1}] [expr {$dy2 + 0.6}]
        stack 2 3 [expr {$s1 + 0.2}] [expr {$dy1 + 0.6}] [expr {$s2 - 0.2}] [expr {$dy2 - 0.6}]
    }

    # Source and drain stripes: odd stripes are the source, even ones m1d
    for {set stripe 0} {$stripe <= $m1_fingers} {incr stripe} {
        set cx [expr {$dx1 + 0.145 + $pitch * $stripe}]
        if {($stripe % 2) == $source_low} {
            set v1 [expr {$dy1 + 0.3}]
            set v2 [expr {$mid - 0.6}]
        } else {
            set v1 [expr {$mid + 0.6}]
            set v2 [expr {$dy2 - 0.3}]
        }
        rect m1 [expr {$cx - 0.13}] [expr {$v1 - 0.1}] [expr {$cx + 0.13}] [expr {$v2 + 0.1}]
        rect via1 [expr {$cx - 0.13}] $v1 [expr {$cx + 0.13}] $v2
    }

    # Bands on metal 2, the top one running on to M2
    set band_low [expr {$dy1 == $first_dy1 ? 0 : $dy1 - $row_gap / 2.0}]
    set band_high [expr {$dy2 == $last_dy2 ? $dy2 + 2.7 : $dy2 + $row_gap / 2.0}]
    rect m2 $dx1 $band_low $dx2 [expr {$mid - 0.3}]
    rect m2 $dx1 [expr {$mid + 0.3}] $dx2 $band_high
    set lower [list [expr {$dy1 + 0.3}] [expr {$mid - 0.6}]]
    set upper [list [expr {$mid + 0.6}] [expr {$dy2 - 0.3}]]
    if {$source_low} {
        lappend source_vias $lower
        lappend m1d_vias $upper
    } else {
        lappend source_vias $upper
        lappend m1d_vias $lower
    }
}

# Gate spines on both sides
foreach {s1 s2} $spines {
    rect m2 $s1 [expr {$first_dy1 - 0.7}] $s2 [expr {$last_dy2 + 0.7}]
    rect m3 $s1 [expr {$first_dy1 - 0.7}] $s2 [expr {$last_dy2 + 0.7}]
}

# Gate route to its pad
rect m3 [lindex $spines 0] 0 [lindex $spines 1] [expr {$first_dy1 - 0.7}]

# Source and m1d combs on metal 3 tie the bands of alternate rows together
set comb_width 1.8
set comb_pitch 2.4
set teeth [expr {int(($dx2 - $dx1 + $comb_pitch - $comb_width) / $comb_pitch)}]
set comb_x [expr {($dx1 + $dx2 - $teeth * $comb_pitch + $comb_pitch - $comb_width) / 2.0}]
for {set tooth 0} {$tooth < $teeth} {incr tooth} {
    set t1 [expr {$comb_x + $tooth * $comb_pitch}]
    set t2 [expr {$t1 + $comb_width}]
    set vias [expr {$tooth % 2 ? $m1d_vias : $source_vias}]
    rect m3 $t1 [expr {[lindex $vias 0 0] - 0.1}] $t2 [expr {[lindex $vias end 1] + 0.1}]
    foreach span $vias {
        stack 2 3 [expr {$t1 + 0.2}] [lindex $span 0] [expr {$t2 - 0.2}] [lindex $span 1]
    }
}

# BODY RING
# Its lower side joins the source band at three points.
set t1x [expr {$dx1 - 4.5}]
set t1y [expr {$first_dy1 - 1.6}]
set t2x [expr {$dx2 + 4.5}]
set t2y [expr {$last_dy2 + 1.6}]
ring ptap psc $t1x $t1y $t2x $t2y 0.8
set tie_y [expr {$t1y + 0.4}]
foreach tie_x [list [expr {$dx1 + 0.2}] [expr {($dx1 + $dx2) / 2.0 - 0.5}] [expr {$dx2 - 1.2}]] {
    rect via1 $tie_x [expr {$tie_y - 0.13}] [expr {$tie_x + 1.0}] [expr {$tie_y + 0.13}]
}
# ISOLATED P-WELL
# The nwell ring sits half over the deep nwell edge (1.6 um inside, 0.5 um out).
set n1x [expr {$t1x - 0.6}]
set n1y [expr {$t1y - 0.6}]
set n2x [expr {$t2x + 0.6}]
set n2y [expr {$t2y + 0.6}]
rect dnwell [expr {$n1x - 1.6}] [expr {$n1y - 1.6}] [expr {$n2x + 1.6}] [expr {$n2y + 1.6}]
rect nwell [expr {$n1x - 2.1}] [expr {$n1y - 2.1}] [expr {$n2x + 2.1}] $n1y
rect nwell [expr {$n1x - 2.1}] $n2y [expr {$n2x + 2.1}] [expr {$n2y + 2.1}]
rect nwell [expr {$n1x - 2.1}] [expr {$n1y - 2.1}] $n1x [expr {$n2y + 2.1}]
rect nwell $n2x [expr {$n1y - 2.1}] [expr {$n2x + 2.1}] [expr {$n2y + 2.1}]
ring ntap nsc [expr {$n1x - 1.45}] [expr {$n1y - 1.45}] [expr {$n2x + 1.45}] [expr {$n2y + 1.45}] 0.8

# SUBSTRATE RING
set s1x [expr {$n1x - 2.6 - 0.8}]
set s1y [expr {$n1y - 2.6 - 0.8}]
set s2x [expr {$n2x + 2.6 + 0.8}]
set s2y [expr {$n2y + 2.6 + 0.8}]
ring ptap psc $s1x $s1y $s2x $s2y 0.8


# CASCODE M2
# Its guard ring shares the top side of the substrate ring, which keeps m1d short.
set width2 [expr {0.29 + $pitch * $m2_fingers + 1.1}]
set b2 [device sky130_fd_pr__nfet_01v8_lvt xm2 [expr {($dx1 + $dx2 - $width2) / 2.0}] [expr {$s2y + 0.12}] \
    w $m2_finger l 0.15 nf $m2_fingers guard 1 viasrc +$stripe_metal viadrn -$stripe_metal]
lassign $b2 b2x b2y b2x2 b2y2
rect li [expr {$b2x + 0.2}] [expr {$s2y - 0.2}] [expr {$b2x2 - 0.2}] [expr {$b2y + 0.35}]
set dx3 [expr {$b2x + 0.69}]
set dy3 [expr {$b2y + 1.05}]
set dx4 [expr {$dx3 + 0.29 + $pitch * $m2_fingers}]
set dy4 [expr {$dy3 + $m2_finger}]
set mid2 [expr {($dy3 + $dy4) / 2.0}]
set lx2 [expr {$b2x + 0.18}]
set rx2 [expr {$b2x2 - 0.18}]

gate_links $dx3 $m2_fingers $dy3 $dy4
rect m1 [expr {$lx2 - 1.8}] [expr {$dy3 - 0.39}] [expr {$rx2 + 1.8}] [expr {$dy3 - 0.16}]
rect m1 [expr {$lx2 - 1.8}] [expr {$dy4 + 0.16}] [expr {$rx2 + 1.8}] [expr {$dy4 + 0.39}]

for {set stripe 0} {$stripe <= $m2_fingers} {incr stripe} {
    set cx [expr {$dx3 + 0.145 + $pitch * $stripe}]
    if {$stripe % 2} {
        set v1 [expr {$dy3 + 0.3}]
        set v2 [expr {$mid2 - 0.6}]
    } else {
        set v1 [expr {$mid2 + 0.6}]
        set v2 [expr {$dy4 - 0.3}]
    }
    rect m1 [expr {$cx - 0.13}] [expr {$v1 - 0.1}] [expr {$cx + 0.13}] [expr {$v2 + 0.1}]
    rect via1 [expr {$cx - 0.13}] $v1 [expr {$cx + 0.13}] $v2
}
rect m2 $dx3 [expr {$n2y - 0.1}] $dx4 [expr {$mid2 - 0.3}]
rect m2 $dx3 [expr {$mid2 + 0.3}] $dx4 [expr {$b2y2 + 2.4}]

# Gate spines on both sides, joined to vdd below the device
# The left spine reaches vdd through a metal 3 strap under M2, across m1d, so
# that both ends of each gate bar are fed.
set strap_y1 [expr {$n2y + 0.3}]
set strap_y2 [expr {$b2y - 0.2}]
foreach {s1 s2} [list [expr {$lx2 - 1.8}] [expr {$lx2 - 0.8}] [expr {$rx2 + 0.8}] [expr {$rx2 + 1.8}]] {
    rect m1 $s1 [expr {$dy3 - 0.39}] $s2 [expr {$dy4 + 0.39}]
    stack 1 3 [expr {$s1 + 0.1}] [expr {$dy3 - 0.29}] [expr {$s2 - 0.1}] [expr {$dy4 + 0.29}]
    rect m3 $s1 $strap_y1 $s2 [expr {$dy4 + 0.39}]
}

# SUPPLY
# The vdd trunk runs on metal 3 over the right side of the nwell ring.
set cx0 [expr {$s2x + 2.0}]
set vy $mid2    ;# vdd run below the bypass, whose top plates meet in a bar there
set bypass_y [expr {max(40.0, $vy + 3.0)}]
set vx1 [expr {$n2x + 0.35}]
set vx2 [expr {$n2x + 1.75}]
rect m1 [expr {$vx1 + 0.1}] [expr {$n1y + 3.9}] [expr {$vx2 - 0.1}] [expr {$n2y - 2.0}]
stack 1 3 [expr {$vx1 + 0.2}] [expr {$n1y + 4.0}] [expr {$vx2 - 0.2}] [expr {$n2y - 2.1}]
rect m3 $vx1 0 $vx2 [expr {$dy4 + 0.39}]
rect m3 [expr {$lx2 - 1.8}] $strap_y1 $vx2 $strap_y2
rect m3 [expr {$rx2 + 0.8}] $strap_y1 $vx2 [expr {$dy4 + 0.39}]
rect m3 $vx1 [expr {$vy - 1.0}] [expr {$cx0 + 1.5}] [expr {$vy + 1.0}]
stack 3 4 [expr {$cx0 + 0.2}] [expr {$vy - 0.9}] [expr {$cx0 + 1.4}] [expr {$vy + 0.9}]
rect m4 [expr {$cx0 + 0.1}] [expr {$vy - 1.0}] [expr {$cx0 + 1.5}] [expr {$bypass_y - 1.0}]

# Substrate ring to the vss bus
set bus [expr {$s2x - 0.8}]
rect m1 [expr {$bus + 0.1}] [expr {$s1y + 0.1}] [expr {$s2x - 0.1}] [expr {$s1y + 2.5}]
stack 1 3 [expr {$bus + 0.15}] [expr {$s1y + 0.4}] [expr {$s2x - 0.15}] [expr {$s1y + 2.3}]

# BIAS COLUMN
set br [device sky130_fd_pr__res_high_po_0p35 xrg $cx0 4.5 l 4.4 viagl 100]
lassign $br rx0 ry0
set bm [device sky130_fd_pr__nfet_01v8 xmref [expr {$cx0 + 1.98}] 2.0 w 28.29 l 0.15 nf 1 guard 1 viagr 100]
lassign $bm mx0 my0 mx1 my1

# Gate link from the right spine to the resistor
rect m1 [expr {$rx0 + 0.875}] [expr {$ry0 + 0.9}] [expr {$rx0 + 1.135}] [expr {$ry0 + 2.9}]
rect via1 [expr {$rx0 + 0.875}] [expr {$ry0 + 1.1}] [expr {$rx0 + 1.135}] [expr {$ry0 + 1.9}]
rect m2 [lindex $spines 2] [expr {$ry0 + 1.0}] [expr {$rx0 + 1.2}] [expr {$ry0 + 2.0}]

# Resistor guard to the substrate ring and to the mirror's guard
rect m1 [expr {$bus + 0.2}] [expr {$ry0 + 4.5}] [expr {$rx0 + 0.4}] [expr {$ry0 + 5.5}]
rect li [expr {$rx0 + 1.7}] [expr {$ry0 + 3.0}] [expr {$mx0 + 0.3}] [expr {$ry0 + 4.0}]

# Mirror device: gate to drain at both heads, source to its guard
rect m1 [expr {$mx0 + 0.72}] [expr {$my0 + 0.66}] [expr {$mx0 + 0.95}] [expr {$my0 + 1.06}]
rect m1 [expr {$mx0 + 0.72}] [expr {$my1 - 1.06}] [expr {$mx0 + 0.95}] [expr {$my1 - 0.66}]
rect m1 [expr {$mx0 + 1.16}] [expr {$my0 + 13.0}] [expr {$mx1 - 0.2}] [expr {$my0 + 14.0}]
rect m1 [expr {$rx0 + 0.88}] [expr {$ry0 + 7.7}] [expr {$mx0 + 0.95}] [expr {$ry0 + 8.3}]

# ibias strap
rect m1 [expr {$mx0 + 0.705}] [expr {$my0 + 17.9}] [expr {$mx0 + 0.965}] [expr {$my0 + 19.7}]
rect via1 [expr {$mx0 + 0.705}] [expr {$my0 + 18.0}] [expr {$mx0 + 0.965}] [expr {$my0 + 19.6}]
rect m2 [expr {$mx0 + 0.45}] 0 [expr {$mx0 + 1.05}] [expr {$my0 + 19.7}]
rect m2 [expr {$mx0 + 0.45}] [expr {$my0 + 17.9}] [expr {$mx1 + 2.3}] [expr {$my0 + 19.7}]
stack 2 4 [expr {$mx1 + 0.6}] [expr {$my0 + 17.9}] [expr {$mx1 + 2.2}] [expr {$my0 + 19.7}]

# CAPACITORS
# Unrelated metal 3 keeps 1.34 um from a MIM, which sets the gaps around the stacks.
set xcref_x [expr {$mx1 + 3.8}]
set plate [mim xcref $xcref_x 2.0 30 1 1]
rect m4 [expr {$mx1 + 0.5}] [expr {$my0 + 17.9}] [expr {[lindex $plate 0] + 0.5}] [expr {$my0 + 19.7}]
set right [expr {$xcref_x + 31.86 + 17.0}]
rect m3 $bus [expr {$s1y}] $right [expr {$s1y + 2.5}]

set bypass [mim xcbyp [expr {$cx0 - 0.1}] $bypass_y 25 2 2]
rect m3 [expr {$cx0 - 0.1 + 54.92}] $s1y $right [expr {$bypass_y + 52.0}]
rect m3 [expr {$right - 3.0}] $s1y $right [expr {$bypass_y + 52.0}]

# Output tap above the cascode
# xct1 is centred on M2's drain strap, xct2 sits above it, away from xct1's bottom-plate strap.
set ct1_x [expr {($dx3 + $dx4) / 2.0 - 8.145}]
set ct1_y [expr {$b2y2 + 4.0}]
set tap1 [mim xct1 $ct1_x $ct1_y 15.5 1 1]
stack 2 4 [expr {$dx3 + 0.3}] [expr {$b2y2 + 0.6}] [expr {$dx4 - 0.3}] [expr {$b2y2 + 2.3}]
set bridge_x1 [expr {max($dx3 + 0.2, [lindex $tap1 0])}]
set bridge_x2 [expr {min($dx4 - 0.2, [lindex $tap1 2])}]
rect m4 $bridge_x1 [expr {$b2y2 + 0.5}] $bridge_x2 [lindex $tap1 1]
set ct2_y [expr {$ct1_y + 15.9 + 3.6}]
set tap2 [mim xct2 $ct1_x $ct2_y 15 1 1]
rect m3 [expr {$ct1_x + 2.0}] [expr {$ct1_y + 15.5}] [expr {$ct1_x + 3.8}] [expr {$ct1_y + 17.8}]
stack 3 4 [expr {$ct1_x + 2.1}] [expr {$ct1_y + 16.2}] [expr {$ct1_x + 3.7}] [expr {$ct1_y + 17.7}]
rect m4 [expr {$ct1_x + 2.0}] [expr {$ct1_y + 16.1}] [expr {$ct1_x + 3.8}] [lindex $tap2 1]

# Output tap's return resistor between xct2's bottom plate and the vss sheet
set rt_x [expr {$ct1_x + 18.5}]
set rt_y [expr {$ct2_y + 0.5}]
set rt_top [lindex [device sky130_fd_pr__res_generic_po xrt $rt_x $rt_y w 2.0 l 6.2 guard 0] 3]
rect m3 [expr {$ct1_x + 16.86}] [expr {$rt_top - 2.05}] [expr {$rt_x + 2.0}] [expr {$rt_top - 0.1}]
stack 1 3 [expr {$rt_x + 0.2}] [expr {$rt_top - 1.95}] [expr {$rt_x + 1.8}] [expr {$rt_top - 0.2}]
rect m3 $rt_x [expr {$rt_y + 0.1}] [expr {$cx0 - 0.1}] [expr {$rt_y + 2.05}]
stack 1 3 [expr {$rt_x + 0.2}] [expr {$rt_y + 0.2}] [expr {$rt_x + 1.8}] [expr {$rt_y + 1.95}]

# DC block: bottom plates on rf_in keep their substrate capacitance off pi_a
set block [mim xcdc 0 3.0 30 4 4]

# PORTS
port_label rf_in metal3 0.1 60.0 1.0 66.0
port_label pi_a metal4 60.0 0.6 66.0 2.4
port_label gate metal3 [expr {[lindex $spines 0] + 0.1}] 0.1 [expr {[lindex $spines 1] - 0.1}] 0.4
port_label src metal2 [expr {$dx1 + 1.0}] 0.1 [expr {$dx2 - 1.0}] 0.4
port_label drain metal4 [expr {$bridge_x1 + 0.3}] [expr {$b2y2 + 2.5}] [expr {$bridge_x2 - 0.3}] [expr {$b2y2 + 3.0}]
port_label rf_out metal4 [expr {$ct1_x + 2.2}] [expr {$ct1_y + 18.0}] [expr {$ct1_x + 3.6}] [expr {$ct1_y + 18.5}]
port_label ibias metal2 [expr {$mx0 + 0.5}] 0.1 [expr {$mx0 + 1.0}] 0.4
port_label vdd metal3 [expr {$vx1 + 0.1}] 0.1 [expr {$vx2 - 0.1}] 0.4
port_label vss metal3 [expr {$right - 2.9}] [expr {$s1y + 0.1}] [expr {$right - 0.1}] [expr {$s1y + 0.4}]
port_label m1d metal2 [expr {$dx3 + 0.5}] [expr {$n2y + 0.5}] [expr {$dx4 - 0.5}] [expr {$n2y + 1.0}]

gds write lna_core.gds
quit -noprompt
