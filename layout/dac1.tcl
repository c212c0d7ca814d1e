proc draw_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw_via1 {x1 y1 x2 y2} {
    draw_box metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    draw_box metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    draw_box via1 $x1 $y1 $x2 $y2
}

proc draw_pin {name index layer x1 y1 x2 y2} {
    select clear
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# generated cells are placed by their centre, which is their origin
proc place_cell {cell x y} {
    global cell_size
    lassign $cell_size($cell) width height
    set llx [expr {$x - $width / 2.0}]
    set lly [expr {$y - $height / 2.0}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell
}

proc make_device {generator name args} {
    global cell_size
    box 0 0 0 0
    magic::gencell $generator ${name}_inst {*}$args
    select cell ${name}_inst
    lassign [box values] x1 y1 x2 y2
    set cell_size($name) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set def [lindex [lindex [what -list] 2] 0 1]
    delete
    cellname rename $def $name
    return $name
}

proc dac1 {} {
    global cell_size
    set folder [file normalize build/layout]
    file mkdir $folder
    load dac1 -silent
    cellname filepath dac1 $folder

    set segment [make_device sg13g2::rppd dac1_segment w 1 l 40.6 bar 0 guard 0 vias 0]
    set pswitch [make_device sg13g2::sg13_lv_pmos dac1_pswitch w 4 l 0.13 nf 2 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    set nswitch [make_device sg13g2::sg13_lv_nmos dac1_nswitch w 4 l 0.13 nf 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    foreach cell [list $segment $pswitch $nswitch] {
        cellname filepath $cell $folder
    }

    # segment order, left to right, in units of four and rin strings of three
    #   d d P6 N5 P4 N3 P2 N1 P0 ip in ip in | ip in ip in N0 P1 N2 P3 N4 P5 N6 d d
    # the right half mirrors the left with p and n exchanged, so every unit pair and
    # both rin are centred on the array
    set groups {
        {dummy - 0 1}
        {unit P 6 1} {unit N 5 1} {unit P 4 1} {unit N 3 1} {unit P 2 1} {unit N 1 1} {unit P 0 1}
        {rin P 0 1} {rin N 0 1} {rin P 1 1} {rin N 1 1}
        {rin P 2 -1} {rin N 2 -1} {rin P 3 -1} {rin N 3 -1}
        {unit N 0 -1} {unit P 1 -1} {unit N 2 -1} {unit P 3 -1} {unit N 4 -1} {unit P 5 -1} {unit N 6 -1}
        {dummy - 0 1}
    }
    set pitch 1.5
    set left 2.0
    set head 0.48

    # segment heads and metal1 levels
    set bottom_low 0.045
    set bottom_high 0.335
    set top_low 41.125
    set top_high 41.415

    # buses and rails (metal2)
    set bus(outp) {-1.1 -0.8}
    set bus(outn) {-2.6 -2.3}
    set bus(inp) {42.3 42.8}
    set bus(inn) {43.2 43.7}
    set rail(vrefp) {-5.0 -4.0}
    set rail(vdd) {-6.8 -5.8}
    set rail(vrefn) {-11.0 -9.4}
    set tap {-14.2 -13.6}

    # switch rows
    set pmos_y -5.0
    set nmos_y -10.295
    set bridge {-7.5 -7.32}

    set column 0
    set units {}
    set stubs(outp) {}
    set stubs(outn) {}
    set stubs(inp) {}
    set stubs(inn) {}
    foreach group $groups {
        lassign $group kind side index direction
        set count [dict get {dummy 2 unit 4 rin 3} $kind]
        set columns {}
        for {set k 0} {$k < $count} {incr k} {
            lappend columns [expr {$left + $pitch * ($column + $k)}]
        }
        if {$direction < 0} {
            set columns [lreverse $columns]
        }
        incr column $count
        foreach x $columns {
            place_cell $segment $x [expr {[lindex $cell_size($segment) 1] / 2.0}]
        }

        if {$kind eq "dummy"} {
            set first [lindex $columns 0]
            set last [lindex $columns end]
            draw_box metal1 [expr {$first - $head}] $bottom_low [expr {$last + $head}] $bottom_high
            draw_box metal1 [expr {$first - $head}] $top_low [expr {$last + $head}] $top_high
            lappend dummies [expr {($first + $last) / 2.0}]
            continue
        }

        # serpentine joints, alternating top and bottom
        set at_top [expr {$kind eq "unit"}]
        for {set k 0} {$k < $count - 1} {incr k} {
            set xa [lindex $columns $k]
            set xb [lindex $columns [expr {$k + 1}]]
            set x1 [expr {min($xa, $xb) - $head}]
            set x2 [expr {max($xa, $xb) + $head}]
            if {$at_top} {
                draw_box metal1 $x1 $top_low $x2 $top_high
            } else {
                draw_box metal1 $x1 $bottom_low $x2 $bottom_high
            }
            set at_top [expr {!$at_top}]
        }

        set output [expr {$side eq "P" ? "outp" : "outn"}]
        lappend stubs($output) [lindex $columns end]
        if {$kind eq "rin"} {
            lappend stubs([expr {$side eq "P" ? "inp" : "inn"}]) [lindex $columns 0]
        } else {
            lappend units [list G$side$index [lindex $columns 0] $direction]
        }
    }
    set right [expr {$left + $pitch * ($column - 1)}]

    # magic writes no EXTBlock for rppd, so one block is drawn over the whole array
    set poly_top [lindex $cell_size($segment) 1]
    units microns
    property MASKHINTS_EXTBLOCK [expr {$left - 0.68}] -0.18 [expr {$right + 0.68}] [expr {$poly_top + 0.18}]

    # output stubs down to the virtual-ground buses, input stubs up to the rin buses
    foreach name {outp outn inp inn} {
        lassign $bus($name) y1 y2
        foreach x $stubs($name) {
            if {$name in {outp outn}} {
                draw_box metal1 [expr {$x - 0.2}] [expr {$y1 - 0.05}] [expr {$x + 0.2}] $bottom_high
            } else {
                draw_box metal1 [expr {$x - 0.2}] $top_low [expr {$x + 0.2}] [expr {$y2 + 0.05}]
            }
            set middle [expr {($y1 + $y2) / 2.0}]
            draw_via1 [expr {$x - 0.13}] [expr {$middle - 0.1}] [expr {$x + 0.13}] [expr {$middle + 0.1}]
        }
        set xs [lsort -real $stubs($name)]
        draw_box metal2 [expr {[lindex $xs 0] - 0.3}] $y1 [expr {[lindex $xs end] + 0.3}] $y2
    }

    # switches under the first segment of each unit
    set xs {}
    foreach unit $units {
        lassign $unit gate x direction
        lappend xs $x
        place_cell $pswitch $x $pmos_y
        place_cell $nswitch [expr {$x + 0.255}] $nmos_y

        # drain from the nmos through the pmos up to the segment
        draw_box metal1 [expr {$x - 0.13}] -8.3 [expr {$x + 0.13}] $bottom_high

        # both pmos fingers joined below the diffusion and down to the nmos gate
        lassign $bridge b1 b2
        draw_box poly [expr {$x - 0.32}] $b1 [expr {$x + 0.32}] $b2
        draw_box poly [expr {$x - 0.32}] $b1 [expr {$x - 0.19}] -7.18
        draw_box poly [expr {$x + 0.19}] -8.02 [expr {$x + 0.32}] -7.18

        # sources to the reference rails
        foreach dx {-0.51 0.51} {
            draw_via1 [expr {$x + $dx - 0.1}] [expr {[lindex $rail(vrefp) 0] + 0.1}] \
                [expr {$x + $dx + 0.1}] [expr {[lindex $rail(vrefp) 1] - 0.1}]
        }
        draw_via1 [expr {$x + 0.41}] [expr {[lindex $rail(vrefn) 0] + 0.1}] \
            [expr {$x + 0.61}] [expr {[lindex $rail(vrefn) 1] - 0.1}]

        # gate down to the bottom edge
        draw_box metal1 [expr {$x + 0.105}] -13.0 [expr {$x + 0.405}] -12.34
        draw_via1 [expr {$x + 0.155}] -12.85 [expr {$x + 0.355}] -12.65
        draw_box metal2 [expr {$x + 0.105}] -14.7 [expr {$x + 0.405}] -12.6
        lappend pins [list $gate metal2 [expr {$x + 0.105}] -14.7 [expr {$x + 0.405}] -14.4]

        # nwell tie beside the pmos, on the side of the unit
        set tx [expr {$x + 2.4 * $direction}]
        draw_box nsd [expr {$tx - 0.5}] [lindex $rail(vdd) 0] [expr {$tx + 0.5}] [lindex $rail(vdd) 1]
        draw_box nsc [expr {$tx - 0.3}] [expr {[lindex $rail(vdd) 0] + 0.2}] \
            [expr {$tx + 0.3}] [expr {[lindex $rail(vdd) 1] - 0.2}]
        draw_via1 [expr {$tx - 0.3}] [expr {[lindex $rail(vdd) 0] + 0.2}] \
            [expr {$tx + 0.3}] [expr {[lindex $rail(vdd) 1] - 0.2}]
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 2.8}]
    set x2 [expr {[lindex $xs end] + 2.8}]
    draw_box nwell $x1 -7.31 $x2 -2.69
    foreach name {vrefp vdd vrefn} {
        draw_box metal2 $x1 [lindex $rail($name) 0] $x2 [lindex $rail($name) 1]
    }

    # substrate tie along the bottom, joined to the dummies at both ends
    lassign $tap y1 y2
    set x1 [expr {$left - 0.6}]
    set x2 [expr {$right + 0.6}]
    draw_box psd $x1 $y1 $x2 $y2
    draw_box psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    draw_box metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    foreach x $dummies {
        draw_box metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $bottom_high
    }

    # ports in the order of the symbol
    lassign $rail(vdd) y1 y2
    draw_pin VDD 1 metal2 [expr {$left + 3}] $y1 [expr {$left + 4}] $y2
    draw_pin VSS 2 metal1 [expr {$left + 3}] [expr {[lindex $tap 0] - 0.05}] [expr {$left + 4}] [expr {[lindex $tap 1] + 0.05}]
    set index 3
    foreach {name key} {VREFP vrefp VREFN vrefn} {
        lassign $rail($key) y1 y2
        draw_pin $name $index metal2 [expr {$left + 3}] $y1 [expr {$left + 4}] $y2
        incr index
    }
    foreach {name key} {INP inp INN inn OUTP outp OUTN outn} {
        lassign $bus($key) y1 y2
        set x [lindex [lsort -real $stubs($key)] 0]
        draw_pin $name $index metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        incr index
    }
    foreach name {GP0 GP1 GP2 GP3 GP4 GP5 GP6 GN0 GN1 GN2 GN3 GN4 GN5 GN6} {
        foreach pin $pins {
            if {[lindex $pin 0] eq $name} {
                draw_pin $name $index {*}[lrange $pin 1 end]
            }
        }
        incr index
    }

    select top cell
    writeall force dac1 $segment $pswitch $nswitch
}

dac1
quit -noprompt
