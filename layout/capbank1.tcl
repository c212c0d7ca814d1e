units microns
snap internal

proc capbank_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc capbank_rect {layer x1 y1 x2 y2} {
    box [capbank_grid $x1] [capbank_grid $y1] [capbank_grid $x2] [capbank_grid $y2]
    paint $layer
}

# square contact of side size centred on x y
proc capbank_via {layer x y size} {
    set half [expr {$size / 2.0}]
    capbank_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc capbank_label {name layer x1 y1 x2 y2} {
    box [capbank_grid $x1] [capbank_grid $y1] [capbank_grid $x2] [capbank_grid $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# child cell bounding box of a placed device, in its own coordinates
proc capbank_child_box {top child} {
    load $child -silent
    select top cell
    set bounds [box values]
    load $top -silent
    return $bounds
}

# place a generated device, rotated clockwise by 90 degrees when rotate is
# set; anchor corner puts its lower left corner at x y, anchor origin its
# own origin
proc capbank_device {top name type rotate anchor x y args} {
    global capbank_origin capbank_rotate capbank_child
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set child [instance list celldef $name]
    lassign [capbank_child_box $top $child] cx1 cy1 cx2 cy2
    select cell $name
    if {$rotate} {
        rotate 90
    }
    lassign [box values] x1 y1
    if {$rotate} {
        set ox [expr {$x1 - $cy1}]
        set oy [expr {$y1 + $cx2}]
    } else {
        set ox [expr {$x1 - $cx1}]
        set oy [expr {$y1 - $cy1}]
    }
    if {$anchor eq "origin"} {
        set x [expr {$x1 + $x - $ox}]
        set y [expr {$y1 + $y - $oy}]
    }
    set x [capbank_grid $x]
    set y [capbank_grid $y]
    move to $x $y
    set capbank_origin($name) [list [expr {$ox + $x - $x1}] [expr {$oy + $y - $y1}]]
    set capbank_rotate($name) $rotate
    set capbank_child($name) $child
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# label position inside a placed device, in the top cell
proc capbank_terminal {top name label} {
    global capbank_origin capbank_rotate capbank_child
    load $capbank_child($name) -silent
    select top cell
    findlabel $label
    lassign [box values] lx ly
    load $top -silent
    lassign $capbank_origin($name) ox oy
    if {$capbank_rotate($name)} {
        return [list [expr {$ox + $ly}] [expr {$oy - $lx}]]
    }
    return [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
}

# from a metal1 row of a stripe up to metal3
proc capbank_row_via {x y} {
    capbank_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    capbank_via via1 $x $y 0.2
    capbank_via via2 $x $y 0.2
}

# metal stack from a metal3 line end at x y up to a top plate strip
proc capbank_plate_stack {x y top} {
    capbank_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    capbank_rect metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.85}]
    capbank_rect metal6 [expr {$x - 1.0}] [expr {$y - 0.4}] [expr {$x + 1.0}] $top
    capbank_via via3 $x $y 0.2
    capbank_via via5 $x [expr {$y + 0.6}] 1.0
    capbank_via via4 $x [expr {$y + 0.6}] 0.4
}

proc capbank1 {} {
    global capbank_origin
    set top capbank1
    load $top -silent

    # switch stripes, gate contacts at both ends; the rows stay on metal1 to
    # keep the coupling between the virtual ground and the unit plates low
    set stripe_y {0.75 3.42 6.09 8.76}
    set stripe_w {16 28 52 48}
    foreach bit {0 1 2} {
        capbank_device $top MS$bit sg13_lv_nmos 1 corner 0 [lindex $stripe_y $bit] \
            w [lindex $stripe_w $bit] l 0.35 nf 1 guard 1 viasrc 0 viadrn 0
    }
    set bounds [capbank_device $top MS3 sg13_lv_nmos 1 corner 0 [lindex $stripe_y 3] \
        w 48 l 0.35 nf 2 guard 1 conn_gates 1 viasrc 0 viadrn 0]
    set stripe_top [lindex $bounds 3]

    # virtual ground rows, unit plate rows and gates of the stripes
    foreach bit {0 1 2} {
        set drain_y($bit) [lindex [capbank_terminal $top MS$bit D] 1]
        set unit_y($bit) [list [lindex [capbank_terminal $top MS$bit S] 1]]
        set gate($bit) [capbank_terminal $top MS$bit G]
    }
    set drain_y(3) [lindex [capbank_terminal $top MS3 S1] 1]
    set outer [lindex [capbank_terminal $top MS3 D0] 1]
    set unit_y(3) [list [expr {2 * $drain_y(3) - $outer}] $outer]
    set gate(3) [capbank_terminal $top MS3 G]
    set ring_x [lindex [capbank_terminal $top MS0 B] 0]

    # unused gate pads at the left end, grown to the metal2 minimum area
    foreach bit {0 1 2} {
        lassign [capbank_terminal $top MS$bit G] gx gy
        set left [expr {2 * [lindex $capbank_origin(MS$bit) 0] - $gx}]
        capbank_rect metal2 [expr {$ring_x - 0.26}] [expr {$gy - 0.1}] [expr {$left + 0.1}] [expr {$gy + 0.1}]
    }

    # drivers and ties, three columns per bit; the gate contacts are moved
    # off the drain and source contacts to keep metal1 and via1 apart
    set nmos_y 1.35
    set pmos_y 8.65
    set driver_x {58.0 66.4 74.8 83.2}
    set pitch 2.6
    set small {l 0.13 guard 1 gate_to_polycont 0.36 viagate 0}
    foreach bit {3 2 1 0} column {0 1 2 3} {
        set c1 [expr {[lindex $driver_x $column] + 1.225}]
        set col($bit) [list $c1 [expr {$c1 + $pitch}] [expr {$c1 + 2 * $pitch}]]
        foreach name [list MIN$bit MBN$bit MTN$bit] x $col($bit) w {0.3 0.3 0.5} {
            capbank_device $top $name sg13_lv_nmos 0 origin $x $nmos_y w $w {*}$small
            set nmos_ring($name) [expr {[lindex [capbank_terminal $top $name B] 1] + 0.08}]
        }
        foreach name [list MIP$bit MBP$bit MTP$bit] x $col($bit) {
            set bounds [capbank_device $top $name sg13_lv_pmos 0 origin $x $pmos_y w 0.5 {*}$small]
            set pmos_ring($name) [expr {2 * $pmos_y - [lindex [capbank_terminal $top $name B] 1] - 0.08}]
            set well_low [lindex $bounds 1]
            set well_high [lindex $bounds 3]
        }
    }
    set right [expr {[lindex $driver_x 3] + 3 * $pitch}]

    # capacitors on one bottom plate row
    set cap_y 17.0
    set x 0
    foreach name {CF CU3 CU2 CU1 CU0} side {33.83 18.275 12.91 9.11 6.43} {
        capbank_device $top $name cap_cmim 0 corner $x $cap_y w $side l $side wmax 40 lmax 40
        set cap_x($name) $x
        set x [expr {$x + $side + 1.8}]
    }
    capbank_rect metal5 0 $cap_y $right [expr {$cap_y + 7.63}]

    # rails and stripe rings
    capbank_rect metal2 [expr {$ring_x - 0.2}] 0 $right 0.5
    capbank_rect metal2 [lindex $driver_x 0] [expr {$pmos_y + 0.85}] $right [expr {$pmos_y + 1.35}]
    capbank_rect metal1 [expr {$ring_x - 0.08}] 0.1 [expr {$ring_x + 0.08}] [expr {$stripe_top - 0.5}]
    capbank_rect metal1 [expr {$ring_x - 0.2}] 0 [expr {$ring_x + 0.2}] 0.5
    capbank_via via1 $ring_x 0.25 0.3
    capbank_rect nwell [expr {[lindex $driver_x 0] - 0.3}] $well_low [expr {$right + 0.3}] $well_high

    # tracks in the driver channel, off below on
    set off_y {2.95 3.55 4.15 4.75}
    set on_y {5.35 5.95 6.55 7.15}
    set on_x {56.8 56.2 55.6 55.0}
    set plate_y 15.4
    set unit_track_y {12.6 13.2 13.8 14.4}

    # virtual ground spine and its plate stack
    set spine 2.0
    capbank_rect metal3 [expr {$spine - 0.15}] [expr {$drain_y(0) - 0.15}] [expr {$spine + 0.15}] $plate_y
    foreach bit {0 1 2 3} {
        capbank_row_via $spine $drain_y($bit)
    }
    capbank_plate_stack $spine $plate_y [expr {$cap_y + 2.0}]
    capbank_label VG metal3 [expr {$spine - 0.15}] 13.0 [expr {$spine + 0.15}] 13.3

    # unit plate lines from the stripes
    set unit_x {16.0 28.0 52.5 45.0}
    foreach bit {0 1 2 3} {
        set x [lindex $unit_x $bit]
        set rows $unit_y($bit)
        set high [lindex $unit_track_y $bit]
        if {$bit == 3} {
            set high $plate_y
        }
        capbank_rect metal3 [expr {$x - 0.15}] [expr {[lindex $rows 0] - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        foreach row $rows {
            capbank_row_via $x $row
        }
        capbank_via via3 $x [lindex $unit_track_y $bit] 0.2
    }

    # unit plate stacks
    set stack_x(3) 45.0
    set stack_x(2) [expr {$cap_x(CU2) + 6.5}]
    set stack_x(1) [expr {$cap_x(CU1) + 5.5}]
    set stack_x(0) [expr {$cap_x(CU0) + 4.5}]
    foreach bit {0 1 2 3} {
        set x $stack_x($bit)
        set track [lindex $unit_track_y $bit]
        if {$bit != 3} {
            capbank_rect metal3 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $plate_y
            capbank_via via3 $x $track 0.2
        }
        capbank_plate_stack $x $plate_y [expr {$cap_y + 2.0}]
    }

    # switch gates out to the driver channel
    foreach bit {0 1 2 3} {
        lassign $gate($bit) gx gy
        set x [lindex $on_x $bit]
        set y [lindex $on_y $bit]
        capbank_rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.13}] [expr {$x + 0.15}] [expr {$gy + 0.13}]
        set low [expr {min($gy, $y)}]
        set high [expr {max($gy, $y)}]
        capbank_rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        capbank_via via2 $x $gy 0.2
        capbank_via via3 $x $y 0.2
    }

    foreach bit {0 1 2 3} {
        lassign $col($bit) c1 c2 c3
        set yo [lindex $off_y $bit]
        set yn [lindex $on_y $bit]
        set track [lindex $unit_track_y $bit]

        # tracks
        capbank_rect metal4 [expr {$c1 - 0.4}] [expr {$yo - 0.15}] [expr {$c3 + 1.15}] [expr {$yo + 0.15}]
        capbank_rect metal4 [expr {[lindex $on_x $bit] - 0.15}] [expr {$yn - 0.15}] [expr {$c3 + 1.15}] [expr {$yn + 0.15}]
        capbank_rect metal4 [expr {[lindex $unit_x $bit] - 0.15}] [expr {$track - 0.15}] \
            [expr {max($stack_x($bit), $c3 - 0.255) + 0.15}] [expr {$track + 0.15}]

        # drain and source pads, gate contacts facing the channel
        foreach name [list MIN$bit MBN$bit MTN$bit] c [list $c1 $c2 $c3] {
            foreach x [list [expr {$c - 0.255}] [expr {$c + 0.255}]] {
                capbank_rect metal2 [expr {$x - 0.13}] [expr {$nmos_y - 0.545}] [expr {$x + 0.13}] [expr {$nmos_y + 0.145}]
                capbank_rect metal1 [expr {$x - 0.15}] [expr {$nmos_y - 0.19}] [expr {$x + 0.15}] [expr {$nmos_y + 0.19}]
            }
            set gate_y($name) [lindex [capbank_terminal $top $name G] 1]
            foreach y [list $gate_y($name) [expr {2 * $nmos_y - $gate_y($name)}]] {
                capbank_rect metal1 [expr {$c - 0.25}] [expr {$y - 0.105}] [expr {$c + 0.25}] [expr {$y + 0.105}]
            }
            capbank_via via1 $c $gate_y($name) 0.2
        }
        foreach name [list MIP$bit MBP$bit MTP$bit] c [list $c1 $c2 $c3] {
            foreach x [list [expr {$c - 0.255}] [expr {$c + 0.255}]] {
                capbank_rect metal2 [expr {$x - 0.13}] [expr {$pmos_y - 0.145}] [expr {$x + 0.13}] [expr {$pmos_y + 0.545}]
            }
            set gate_y($name) [expr {2 * $pmos_y - [lindex [capbank_terminal $top $name G] 1]}]
            foreach y [list $gate_y($name) [expr {2 * $pmos_y - $gate_y($name)}]] {
                capbank_rect metal1 [expr {$c - 0.25}] [expr {$y - 0.105}] [expr {$c + 0.25}] [expr {$y + 0.105}]
            }
            capbank_via via1 $c $gate_y($name) 0.2
        }

        # input inverter: gate line, drain line to off, sources to rails
        capbank_rect metal2 [expr {$c1 - 0.13}] [expr {$gate_y(MIN$bit) - 0.15}] [expr {$c1 + 0.13}] [expr {$gate_y(MIP$bit) + 0.15}]
        capbank_label T$bit metal2 [expr {$c1 - 0.13}] [expr {$nmos_y + 2.0}] [expr {$c1 + 0.13}] [expr {$nmos_y + 2.3}]
        set x [expr {$c1 - 0.255}]
        capbank_rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$pmos_y + 0.15}]
        capbank_via via2 $x $nmos_y 0.2
        capbank_via via2 $x $pmos_y 0.2
        capbank_via via3 $x $yo 0.2

        # buffer: gate line on off, drain line on on
        capbank_rect metal2 [expr {$c2 - 0.13}] [expr {$gate_y(MBN$bit) - 0.15}] [expr {$c2 + 0.13}] [expr {$gate_y(MBP$bit) + 0.15}]
        capbank_rect metal2 [expr {$c2 - 0.13}] [expr {$yo - 0.13}] [expr {$c2 + 1.15}] [expr {$yo + 0.13}]
        capbank_rect metal3 [expr {$c2 + 0.85}] [expr {$yo - 0.25}] [expr {$c2 + 1.15}] [expr {$yo + 0.25}]
        capbank_via via2 [expr {$c2 + 1.0}] $yo 0.2
        capbank_via via3 [expr {$c2 + 1.0}] $yo 0.2
        set x [expr {$c2 - 0.255}]
        capbank_rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$pmos_y + 0.15}]
        capbank_via via2 $x $nmos_y 0.2
        capbank_via via2 $x $pmos_y 0.2
        capbank_via via3 $x $yn 0.2

        # sources to the rails
        foreach c [list $c1 $c2] {
            set x [expr {$c + 0.255}]
            capbank_rect metal3 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] [expr {$nmos_y + 0.15}]
            capbank_via via2 $x $nmos_y 0.2
            capbank_via via2 $x 0.25 0.2
            capbank_rect metal3 [expr {$x - 0.13}] [expr {$pmos_y - 0.15}] [expr {$x + 0.13}] [expr {$pmos_y + 1.25}]
            capbank_via via2 $x $pmos_y 0.2
            capbank_via via2 $x [expr {$pmos_y + 1.1}] 0.2
        }

        # rings to the rails
        foreach n [list MIN$bit MBN$bit MTN$bit] p [list MIP$bit MBP$bit MTP$bit] c [list $c1 $c2 $c3] {
            capbank_rect metal1 [expr {$c - 0.455}] 0 [expr {$c + 0.455}] $nmos_ring($n)
            capbank_via via1 $c 0.25 0.3
            capbank_rect metal1 [expr {$c - 0.455}] $pmos_ring($p) [expr {$c + 0.455}] [expr {$pmos_y + 1.35}]
            capbank_via via1 $c [expr {$pmos_y + 1.1}] 0.3
        }

        # ties: gates from off and on, unit plate and top lines
        capbank_rect metal2 [expr {$c3 - 0.13}] [expr {$gate_y(MTN$bit) - 0.15}] [expr {$c3 + 0.13}] [expr {$yo + 0.13}]
        capbank_rect metal2 [expr {$c3 - 0.13}] [expr {$yo - 0.13}] [expr {$c3 + 1.15}] [expr {$yo + 0.13}]
        capbank_rect metal2 [expr {$c3 - 0.13}] [expr {$yn - 0.13}] [expr {$c3 + 0.13}] [expr {$gate_y(MTP$bit) + 0.15}]
        capbank_rect metal2 [expr {$c3 - 0.13}] [expr {$yn - 0.13}] [expr {$c3 + 1.15}] [expr {$yn + 0.13}]
        foreach y [list $yo $yn] {
            capbank_rect metal3 [expr {$c3 + 0.85}] [expr {$y - 0.25}] [expr {$c3 + 1.15}] [expr {$y + 0.25}]
            capbank_via via2 [expr {$c3 + 1.0}] $y 0.2
            capbank_via via3 [expr {$c3 + 1.0}] $y 0.2
        }
        set x [expr {$c3 - 0.255}]
        capbank_rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$track + 0.15}]
        capbank_via via2 $x $nmos_y 0.2
        capbank_via via2 $x $pmos_y 0.2
        capbank_via via3 $x $track 0.2
        set x [expr {$c3 + 0.255}]
        capbank_rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$plate_y + 0.15}]
        capbank_via via2 $x $nmos_y 0.2
        capbank_via via2 $x $pmos_y 0.2
        capbank_rect metal4 [expr {$x - 0.25}] [expr {$plate_y - 0.15}] [expr {$x + 0.25}] [expr {$plate_y + 0.85}]
        capbank_rect metal5 [expr {$x - 0.5}] [expr {$plate_y + 0.3}] [expr {$x + 0.5}] $cap_y
        capbank_via via3 $x $plate_y 0.2
        capbank_via via4 $x [expr {$plate_y + 0.6}] 0.4
    }

    capbank_label VSS metal2 10.0 0 10.5 0.5
    capbank_label VDD metal2 [expr {$right - 1.0}] [expr {$pmos_y + 0.85}] [expr {$right - 0.5}] [expr {$pmos_y + 1.35}]
    capbank_label TOP metal5 [expr {$right - 1.0}] [expr {$cap_y + 1.0}] [expr {$right - 0.5}] [expr {$cap_y + 1.5}]

    select top cell
    save $top
}

file mkdir build/layout
cd build/layout
capbank1
cellname delete (UNNAMED)
writeall force
quit -noprompt
