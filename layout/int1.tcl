set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout

proc ongrid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [ongrid [expr {min($x1, $x2)}]]
    set xb [ongrid [expr {max($x1, $x2)}]]
    set ya [ongrid [expr {min($y1, $y2)}]]
    set yb [ongrid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y lo hi {pad 0.4}} {
    for {set m $lo} {$m <= $hi} {incr m} {
        square metal$m $x $y $pad
    }
    for {set m $lo} {$m < $hi} {incr m} {
        square via$m $x $y 0.2
    }
}

proc topstack {x y lo} {
    square metal6 $x $y 1.8
    square metal5 $x $y 1.0
    square via5 $x $y 0.62
    stack $x $y $lo 5
}

proc vline {layer x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc mark {text layer x y {index ""}} {
    square $layer $x $y 0.2
    label $text c $layer
    select area label
    port make {*}$index
    select clear
}

# kit mos generator, placed by device center
proc mos {name type cx cy w l nf conn} {
    global dev
    set width [expr {$l + 0.68 + ($nf - 1) * ($l + 0.38)}]

    # the pmos cell carries its own nwell, 0.31u past the diffusion
    if {$type eq "sg13_lv_pmos"} {
        set width [expr {$width + 0.62}]
    }

    # full-length source and drain vias on fingers of 0.5u and up come too
    # close to the gate metal2, so they stop short there
    set cover [expr {$l >= 0.5 ? 90 : 100}]
    set height [expr {$w + 0.74}]
    box values [ongrid [expr {$cx - $width / 2.0}]]um [ongrid [expr {$cy - $height / 2.0}]]um \
        [ongrid [expr {$cx - $width / 2.0}]]um [ongrid [expr {$cy - $height / 2.0}]]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 \
        conn_gates $conn doports 0 viasrc $cover viadrn $cover
    set dev($name) [list $cx $cy $w $l $nf]

    # separate gate contacts get longer metal2 to meet the area rule
    if {!$conn} {
        foreach side {1 -1} {
            set y [gaterow $name $side]
            for {set f 0} {$f < $nf} {incr f} {
                set x [finger $name $f]
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145 * $side}] \
                    [expr {$x + 0.1}] [expr {$y + 0.6 * $side}]
            }
        }
    }
}

proc column {name k} {
    global dev
    lassign $dev($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc finger {name f} {
    global dev
    lassign $dev($name) cx cy w l nf
    return [expr {$cx + ($f - ($nf - 1) / 2.0) * ($l + 0.38)}]
}

proc gaterow {name side} {
    global dev
    lassign $dev($name) cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
}

# metal3 strap across a device, tapped on the columns of one net
proc strap {name nets net y x1 x2} {
    hline metal3 $y $x1 $x2
    set k 0
    foreach n $nets {
        if {$n eq $net} {
            square via2 [column $name $k] $y 0.2
        }
        incr k
    }
}

# metal3 strap on the top (1) or bottom (-1) gate contacts of some fingers
proc gatestrap {name side fingers x1 x2} {
    set y [gaterow $name $side]
    hline metal3 $y $x1 $x2 0.3
    foreach f $fingers {
        square via2 [finger $name $f] $y 0.2
    }
    return $y
}

proc ptap {x1 x2 y} {
    rect psc $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.18}] [expr {$x2 + 0.07}] [expr {$y + 0.18}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.11}] [expr {$x2 + 0.05}] [expr {$y + 0.11}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect nsd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# magic writes rppd and rhigh without extblock (111/0), and rhigh without
# nsd (7/0), so both marks come from a small gds cell read as it is
proc gdsrecord {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc gdsmarks {file cell boxes} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set units [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]
    set text [gdsrecord 0x0002 [binary format S 600]]
    append text [gdsrecord 0x0102 $date]
    append text [gdsrecord 0x0206 marks\0]
    append text [gdsrecord 0x0305 $units]
    append text [gdsrecord 0x0502 $date]
    set name $cell
    if {[string length $name] % 2} {append name \0}
    append text [gdsrecord 0x0606 $name]
    foreach item $boxes {
        lassign $item layer x1 y1 x2 y2
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append text [gdsrecord 0x0800 ""]
        append text [gdsrecord 0x0d02 [binary format S $layer]]
        append text [gdsrecord 0x0e02 [binary format S 0]]
        append text [gdsrecord 0x1003 [binary format I10 $xy]]
        append text [gdsrecord 0x1100 ""]
    }
    append text [gdsrecord 0x0700 ""]
    append text [gdsrecord 0x0400 ""]
    set out [open $file wb]
    puts -nonewline $out $text
    close $out
}

# kit resistor generator, vertical, placed by center
proc resistor {name type cx cy w l} {
    global marks
    set height [expr {$l + 0.86}]
    set x1 [expr {$cx - $w / 2.0}]
    set y1 [expr {$cy - $height / 2.0}]
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x1]um [ongrid $y1]um
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0 doports 0
    set box [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] \
        [expr {$x1 + $w + 0.18}] [expr {$y1 + $height + 0.18}]]
    lappend marks [list 111 {*}$box]
    if {$type eq "rhigh"} {
        lappend marks [list 7 {*}$box]
    }
    return [list [expr {$cy + $height / 2.0 - 0.15}] [expr {$cy - $height / 2.0 + 0.15}]]
}

proc mim {name cx cy size} {
    set x1 [expr {$cx - $size / 2.0 - 0.6}]
    set y1 [expr {$cy - $size / 2.0 - 0.6}]
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x1]um [ongrid $y1]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
}

proc ota1 {} {
    global dev marks
    set marks {}
    load ota1 -silent

    # second stage and loads
    set yp 84.0
    mos m5p sg13_lv_pmos -10.75 $yp 10 0.2 20 1
    mos m5n sg13_lv_pmos 10.75 $yp 10 0.2 20 1
    mos m3p sg13_lv_pmos -2.2 $yp 5 0.2 5 1
    mos m3n sg13_lv_pmos 2.2 $yp 5 0.2 5 1
    rect nwell -17.2 78.3 17.2 91.4
    ntap -16.5 90.0 16.5 91.0

    set m5nets {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend m5nets [expr {$k % 2 ? "OUT" : "VDD"}]
    }
    set m3pnets {S1P VDD S1P VDD S1P VDD}
    set m3nnets {VDD S1N VDD S1N VDD S1N}

    strap m5p $m5nets VDD 85.8 -16.7 34.8
    strap m5n $m5nets VDD 85.8 -16.7 34.8
    strap m3p $m3pnets VDD 85.8 -16.7 34.8
    strap m3n $m3nnets VDD 85.8 -16.7 34.8
    strap m5p $m5nets VDD 87.6 -16.7 -4.8
    strap m5n $m5nets VDD 87.6 4.8 16.7
    foreach y {80.4 82.0} {
        strap m5p $m5nets OUT $y -37.8 -5.3
        strap m5n $m5nets OUT $y 5.3 37.8
    }
    foreach x {-14.0 -8.0 8.0 14.0} {
        stack $x 90.5 1 3
        vline metal3 $x 87.4 90.7 0.4
    }
    strap m3p $m3pnets S1P 82.2 -4.6 -0.6
    strap m3n $m3nnets S1N 82.2 0.6 4.6
    set all {}
    for {set f 0} {$f < 20} {incr f} {lappend all $f}
    gatestrap m5p -1 $all -18.5 -4.1
    gatestrap m5n -1 $all 4.1 18.5
    gatestrap m3p 1 {0 1 2 3 4} -3.8 3.8
    gatestrap m3n 1 {0 1 2 3 4} -3.8 3.8
    mark CMC metal3 0.0 86.72
    mark VDD metal3 -10.0 87.6

    # input pair, abba
    set yi 72.2
    mos m1 sg13_lv_nmos 0.0 $yi 10 0.3 12 0
    set pairnets {S1P TAIL S1N TAIL S1P TAIL S1N TAIL S1P TAIL S1N TAIL S1P}
    strap m1 $pairnets S1P 75.8 -4.5 4.5
    strap m1 $pairnets S1N 74.4 -2.92 4.5
    strap m1 $pairnets TAIL 70.2 -3.6 3.6
    strap m1 $pairnets TAIL 68.6 -3.6 3.6
    gatestrap m1 1 {0 3 4 7 8 11} -4.2 4.2
    gatestrap m1 -1 {1 2 5 6 9 10} -3.4 3.4
    mark INP metal3 -4.0 [gaterow m1 1]
    mark INN metal3 -3.2 [gaterow m1 -1]

    # each dummy has its own diffusion with every terminal on vss, because
    # lvs drops only devices that are shorted on all terminals
    foreach side {-1 1} {
        mos dummy$side sg13_lv_nmos [expr {$side * 5.02}] $yi 10 0.3 1 0
        rect metal1 [expr {$side * 4.55}] 66.0 [expr {$side * 5.49}] 67.3
    }
    foreach {x y} {-4.3 75.8 4.3 74.4} {
        vline metal4 $x [expr {$y - 0.2}] 82.4
        square via3 $x $y 0.2
        square via3 $x 82.2 0.2
        square via3 $x 78.78 0.2
    }

    # sinks, tail and bias diode in eight rows
    set rows {}
    for {set r 0} {$r < 8} {incr r} {
        lappend rows [expr {14.0 + 6.94 * $r}]
    }
    set centers {
        {TAIL TAIL TAIL} {TAIL TAIL TAIL} {TAIL TAIL TAIL TAIL} {TAIL IB IB TAIL}
        {TAIL TAIL TAIL TAIL} {TAIL TAIL TAIL} {TAIL TAIL TAIL} {TAIL TAIL TAIL}
    }
    ptap -36.5 36.5 10.53
    for {set r 0} {$r < 8} {incr r} {
        set y [lindex $rows $r]
        set name row$r
        set pairs [llength [lindex $centers $r]]
        set nf [expr {20 + 2 * $pairs}]
        mos $name sg13_lv_nmos 0.0 $y 5 2 $nf 1
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == 0} {
                lappend nets VSS
            } elseif {$k < 10} {
                lappend nets OUTP
            } elseif {$k > $nf - 10} {
                lappend nets OUTN
            } else {
                lappend nets [lindex $centers $r [expr {($k - 11) / 2}]]
            }
        }
        set edge [expr {[column $name 9] + 0.3}]
        strap $name $nets VSS [expr {$y - 1.4}] [expr {-$nf * 1.19 - 0.35}] [expr {$nf * 1.19 + 0.35}]
        strap $name $nets OUTP [expr {$y - 0.2}] -37.8 $edge
        strap $name $nets OUTN [expr {$y - 0.2}] [expr {-$edge}] 37.8
        strap $name $nets TAIL [expr {$y - 0.2}] [expr {$edge + 4.2}] [expr {-$edge - 4.2}]
        if {[lsearch $nets IB] >= 0} {
            strap $name $nets IB [expr {$y + 1.0}] -2.6 2.6
            square via3 1.19 [expr {$y + 1.0}] 0.2
        }
        set yg [gaterow $name 1]
        square via2 1.19 $yg 0.2
        rect metal3 0.79 [expr {$yg - 0.15}] 1.59 [expr {$yg + 0.15}]
        square via3 1.19 $yg 0.2
        square via3 0.0 [expr {$y - 0.2}] 0.2
        square via3 -37.5 [expr {$y - 0.2}] 0.2
        square via3 37.5 [expr {$y - 0.2}] 0.2
        ptap -36.5 36.5 [expr {$y + 3.47}]
    }
    vline metal4 0.0 13.5 70.4
    square via3 0.0 70.2 0.2
    square via3 0.0 68.6 0.2
    vline metal4 1.19 16.5 [expr {[gaterow row7 1] + 0.3}]
    mark IB metal4 1.19 40.0

    # cm amplifier tail and its bias diode
    set yb 4.0
    mos mct sg13_lv_nmos -7.14 $yb 5 0.5 22 1
    set tailnets {}
    for {set k 0} {$k <= 22} {incr k} {
        if {$k % 2 == 0} {
            lappend tailnets VSS
        } elseif {$k == 11} {
            lappend tailnets IBC
        } else {
            lappend tailnets CTAIL
        }
    }
    strap mct $tailnets VSS 2.6 -20.3 20.3
    strap mct $tailnets CTAIL 3.8 -16.8 24.6
    strap mct $tailnets IBC 5.2 -7.5 -6.78
    set yg [gaterow mct 1]
    square via2 -7.14 $yg 0.2
    rect metal3 -7.34 5.0 -6.94 [expr {$yg + 0.15}]
    mark IBC metal3 -7.14 5.8
    ptap -36.5 26.7 0.5

    # cm amplifier pair, abba
    mos mcpair sg13_lv_nmos 23.7 $yb 5 0.3 4 0
    set cmpairnets {CMO CTAIL CREF CTAIL CMO}
    strap mcpair $cmpairnets CTAIL 3.8 22.8 24.6
    strap mcpair $cmpairnets CMO 2.4 22.14 33.42
    strap mcpair $cmpairnets CREF 5.2 23.5 31.34
    gatestrap mcpair 1 {1 2} 23.06 24.34
    mark VCM metal3 23.7 [gaterow mcpair 1]
    set yg [gatestrap mcpair -1 {0 3} 22.48 24.92]
    rect metal3 22.48 -1.7 22.88 $yg
    mark CMO metal3 26.8 2.4

    # cm diodes, abba
    # each end finger is its own device because separate gate contacts
    # at l 0.2 break the metal1 spacing
    mos mc3a sg13_lv_pmos 29.35 $yb 5 0.2 1 0
    mos mc4 sg13_lv_pmos 31.14 $yb 5 0.2 2 1
    mos mc3b sg13_lv_pmos 32.93 $yb 5 0.2 1 0
    strap mc3a {CMO VDD} VDD 3.8 28.86 34.7
    strap mc4 {VDD CREF VDD} VDD 3.8 28.86 34.7
    strap mc3b {VDD CMO} VDD 3.8 28.86 34.7
    strap mc3a {CMO VDD} CMO 2.4 28.86 33.42
    strap mc3b {VDD CMO} CMO 2.4 28.86 33.42
    strap mc4 {VDD CREF VDD} CREF 5.2 30.94 31.34
    square via3 34.5 3.8 0.2
    set yg [gatestrap mc4 1 {0 1} 30.65 31.63]
    rect metal3 30.99 5.2 31.29 $yg
    set yg [gaterow mc3a -1]
    hline metal3 $yg 29.15 33.13 0.3
    square via2 29.35 $yg 0.2
    square via2 32.93 $yg 0.2
    rect metal3 32.78 $yg 33.08 2.4

    # dummies on their own diffusion, tied to the nearest tap
    foreach x {21.4 26.0} side {1 2} {
        mos cmdummyn$side sg13_lv_nmos $x $yb 5 0.3 1 0
        rect metal1 [expr {$x - 0.47}] 0.4 [expr {$x + 0.47}] 1.6
    }
    foreach x {27.85 34.43} side {1 2} {
        mos cmdummyp$side sg13_lv_pmos $x $yb 5 0.2 1 0
        rect metal1 [expr {$x - 0.4}] 6.4 [expr {$x + 0.4}] 7.5
    }

    rect nwell 27.1 0.6 35.6 8.4
    ntap 27.4 7.4 35.2 8.0
    stack 35.0 7.7 1 4
    vline metal4 34.5 3.6 86.0 0.6
    square via3 34.5 85.8 0.2

    # ground trunks
    foreach x {-20.0 -10.0 10.0 20.0} {
        vline metal4 $x 0.3 66.25 0.6
        foreach y [concat 0.5 10.53 $rows] {
            if {$y > 10.6} {
                square via3 $x [expr {$y - 1.4}] 0.2
                stack $x [expr {$y + 3.47}] 1 4
            } else {
                stack $x $y 1 4
            }
        }
        square via3 $x 2.6 0.2
    }
    mark VSS metal4 -10.0 30.0

    # capacitors in the corners, resistors beside the output trunks
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "p" : "n"}]
        set out [expr {$side < 0 ? "OUTP" : "OUTN"}]
        set xo [expr {$side * 37.5}]
        set xr [expr {$side * 39.5}]

        # miller capacitor and zero resistor
        set cx [expr {$side * 27.6}]
        mim cc$s $cx 75.1 16
        rect metal5 [expr {$side * 19.1}] 78.28 [expr {$side * 17.7}] 79.28
        stack [expr {$side * 18.2}] 78.78 3 5
        rect metal6 [expr {$side * 40.4}] 78.6 [expr {$side * 35.0}] 80.4
        topstack $xr 79.5 2
        set ends [resistor rz$s rppd $xr 73.93 2 7]
        rect metal2 [expr {$xr - 0.3}] [lindex $ends 0] [expr {$xr + 0.3}] 79.6
        set yr [lindex $ends 1]
        square via2 $xr $yr 0.2
        hline metal3 $yr [expr {$xr + 0.3 * $side}] [expr {$xo - 0.3 * $side}]
        square via3 $xo $yr 0.2

        # cm sense resistor and capacitor
        set ends [resistor rs$s rhigh $xr 25.03 0.5 18.4]
        set yr [lindex $ends 0]
        stack $xr $yr 2 3
        hline metal3 $yr $xr [expr {$xo - 0.3 * $side}]
        square via3 $xo $yr 0.2
        set yr [lindex $ends 1]
        stack $xr $yr 2 4
        vline metal4 $xr -1.7 [expr {$yr + 0.2}] 0.6
        square via3 $xr -1.5 0.2

        mim cs$s [expr {$side * 30.6}] 17.6 10
        rect metal6 [expr {$side * 38.4}] 19.1 [expr {$side * 35.0}] 20.9
        topstack $xo 20.0 4
        rect metal5 [expr {$side * 39.8}] 13.5 [expr {$side * 36.1}] 14.5
        square metal4 $xr 14.0 0.4
        square via4 $xr 14.0 0.2

        vline metal4 $xo 13.5 82.3 0.6
        square via3 $xo 80.4 0.2
        square via3 $xo 82.0 0.2
        mark $out metal4 $xo 40.0
    }
    hline metal3 -1.5 -39.8 39.8

    # implant marks on the resistors
    gdsmarks [file normalize ota1_marks.gds] ota1_marks $marks
    gds readonly true
    gds read ota1_marks.gds
    load ota1
    box values 0 0 0 0
    getcell ota1_marks

    writeall force
    save ota1
}

# generated cells are placed by their centre, which is their origin
proc place_cell {cell x y {id ""}} {
    global cell_size
    lassign $cell_size($cell) width height
    set llx [ongrid [expr {$x - $width / 2.0}]]
    set lly [ongrid [expr {$y - $height / 2.0}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell
    if {$id ne ""} {
        identify $id
    }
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
    set folder [pwd]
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

    # segment order, left to right, in units of four, rin strings of three and
    # grounded strips (s) between the unit groups
    #   d d P6 s N5 s P4 s N3 s P2 s N1 s P0 s ip in ip in | ip in ip in s N0 s P1 s N2 s P3 s N4 s P5 s N6 d d
    # the right half mirrors the left with p and n exchanged, so every unit pair and
    # both rin are centred on the array
    # magic extracts no coupling between rppd bodies, about 1 fF between
    # neighbouring segments, so a switch end must never face the other side's
    # virtual-ground end; the strips take that coupling to ground, and the units
    # alternate in direction so that only like ends face each other across a strip
    set groups {
        {dummy - 0 1}
        {unit P 6 1} {shield} {unit N 5 -1} {shield} {unit P 4 1} {shield} {unit N 3 -1} {shield}
        {unit P 2 1} {shield} {unit N 1 -1} {shield} {unit P 0 1} {shield}
        {rin P 0 1} {rin N 0 1} {rin P 1 1} {rin N 1 1}
        {rin P 2 -1} {rin N 2 -1} {rin P 3 -1} {rin N 3 -1}
        {shield} {unit N 0 -1} {shield} {unit P 1 1} {shield} {unit N 2 -1} {shield} {unit P 3 1}
        {shield} {unit N 4 -1} {shield} {unit P 5 1} {shield} {unit N 6 -1}
        {dummy - 0 1}
    }
    set pitch 1.5
    set left 2.0
    set head 0.48
    set centre_y [expr {[lindex $cell_size($segment) 1] / 2.0}]

    # segment heads and metal1 levels
    set bottom_low 0.045
    set bottom_high 0.335
    set top_low 41.125
    set top_high 41.415

    # buses (metal2); the virtual-ground buses are wide and tapped at the centre,
    # because their drop to a tap at one end was a unit error of up to 0.06 %
    set bus(outp) {-2.8 -0.8}
    set bus(outn) {-5.3 -3.3}
    set bus(inp) {42.3 42.8}
    set bus(inn) {43.2 43.7}

    # switch rows and rails (metal2)
    set pmos_y -7.7
    set nmos_y [expr {$pmos_y - 5.295}]
    set rail(vrefp) [list $pmos_y [expr {$pmos_y + 1.0}]]
    set rail(vdd) [list [expr {$pmos_y - 1.8}] [expr {$pmos_y - 0.8}]]
    set rail(vrefn) [list [expr {$pmos_y - 6.0}] [expr {$pmos_y - 4.4}]]
    set tap [list [expr {$pmos_y - 9.2}] [expr {$pmos_y - 8.6}]]

    set column 0
    set units {}
    set grounds {}
    set count(dummy) 0
    set count(shield) 0
    foreach name {outp outn inp inn} {
        set stubs($name) {}
    }
    foreach group $groups {
        lassign $group kind side index direction
        set length [dict get {dummy 2 shield 1 unit 4 rin 3} $kind]
        set columns {}
        for {set k 0} {$k < $length} {incr k} {
            lappend columns [expr {$left + $pitch * ($column + $k)}]
        }
        if {$direction < 0} {
            set columns [lreverse $columns]
        }
        incr column $length

        # instances carry the schematic's names, segment a at the switch or input end
        foreach x $columns letter [lrange {a b c d} 0 [expr {$length - 1}]] {
            switch $kind {
                unit {set id R$side$index$letter}
                rin {set id RI$side$index$letter}
                dummy {set id D[incr count(dummy)]}
                shield {set id S[incr count(shield)]}
            }
            place_cell $segment $x $centre_y $id
        }

        set first [lindex $columns 0]
        set last [lindex $columns end]
        if {$kind eq "dummy"} {
            rect metal1 [expr {$first - $head}] $bottom_low [expr {$last + $head}] $bottom_high
            rect metal1 [expr {$first - $head}] $top_low [expr {$last + $head}] $top_high
            lappend grounds [expr {($first + $last) / 2.0}] 0.6
            continue
        }
        if {$kind eq "shield"} {
            rect metal1 [expr {$first - $head}] $bottom_low [expr {$first + $head}] $bottom_high
            rect metal1 [expr {$first - $head}] $top_low [expr {$first + $head}] $top_high
            lappend grounds $first 0.4
            continue
        }

        # serpentine joints, alternating top and bottom
        set at_top [expr {$kind eq "unit"}]
        for {set k 0} {$k < $length - 1} {incr k} {
            set xa [lindex $columns $k]
            set xb [lindex $columns [expr {$k + 1}]]
            set x1 [expr {min($xa, $xb) - $head}]
            set x2 [expr {max($xa, $xb) + $head}]
            if {$at_top} {
                rect metal1 $x1 $top_low $x2 $top_high
            } else {
                rect metal1 $x1 $bottom_low $x2 $bottom_high
            }
            set at_top [expr {!$at_top}]
        }

        lappend stubs([expr {$side eq "P" ? "outp" : "outn"}]) $last
        if {$kind eq "rin"} {
            lappend stubs([expr {$side eq "P" ? "inp" : "inn"}]) $first
        } else {
            lappend units [list G$side$index $first $direction]
        }
    }
    set right [expr {$left + $pitch * ($column - 1)}]
    set centre_x [expr {($left + $right) / 2.0}]

    # magic writes no EXTBlock for rppd, so one block is drawn over the whole array
    set poly_top [lindex $cell_size($segment) 1]
    units microns
    property MASKHINTS_EXTBLOCK [expr {$left - 0.68}] -0.18 [expr {$right + 0.68}] [expr {$poly_top + 0.18}]

    # output stubs down to the virtual-ground buses, input stubs up to the rin buses;
    # both virtual-ground buses run past the outer switches, so that every
    # switch drain crosses both and the switch nodes of unit 6 are loaded like the others
    set switches {}
    foreach unit $units {
        lappend switches [lindex $unit 1]
    }
    foreach name {outp outn inp inn} {
        lassign $bus($name) y1 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        foreach x $stubs($name) {
            if {$name in {outp outn}} {
                rect metal1 [expr {$x - 0.2}] [expr {$middle - 0.2}] [expr {$x + 0.2}] $bottom_high
            } else {
                rect metal1 [expr {$x - 0.2}] $top_low [expr {$x + 0.2}] [expr {$middle + 0.2}]
            }
            stack $x $middle 1 2
        }
        set xs $stubs($name)
        if {$name in {outp outn}} {
            lappend xs {*}$switches
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.3}] $y1 [expr {[lindex $xs end] + 0.3}] $y2
    }

    # switches under the first segment of each unit
    set xs {}
    set pins {}
    foreach unit $units {
        lassign $unit gate x direction
        lappend xs $x
        place_cell $pswitch $x $pmos_y
        place_cell $nswitch [expr {$x + 0.255}] $nmos_y

        # drain from the nmos through the pmos up to the segment
        rect metal1 [expr {$x - 0.13}] [expr {$pmos_y - 3.3}] [expr {$x + 0.13}] $bottom_high

        # both pmos fingers joined below the diffusion and down to the nmos gate
        set y1 [expr {$pmos_y - 2.5}]
        rect poly [expr {$x - 0.32}] $y1 [expr {$x + 0.32}] [expr {$pmos_y - 2.32}]
        rect poly [expr {$x - 0.32}] $y1 [expr {$x - 0.19}] [expr {$pmos_y - 2.18}]
        rect poly [expr {$x + 0.19}] [expr {$pmos_y - 3.02}] [expr {$x + 0.32}] [expr {$pmos_y - 2.18}]

        # sources to the reference rails
        foreach dx {-0.51 0.51} {
            stack [expr {$x + $dx}] [expr {$pmos_y + 0.5}] 1 2 0.3
        }
        stack [expr {$x + 0.51}] [expr {$pmos_y - 5.2}] 1 2 0.3

        # gate down to the bottom edge
        set gx [expr {$x + 0.255}]
        rect metal1 [expr {$gx - 0.15}] [expr {$pmos_y - 8.0}] [expr {$gx + 0.15}] [expr {$pmos_y - 7.34}]
        stack $gx [expr {$pmos_y - 7.75}] 1 2 0.3
        rect metal2 [expr {$gx - 0.15}] [expr {$pmos_y - 9.7}] [expr {$gx + 0.15}] [expr {$pmos_y - 7.6}]
        lappend pins [list $gate $gx [expr {$pmos_y - 9.5}]]

        # nwell tie beside the pmos, on the side of the unit
        set tx [expr {$x + 2.4 * $direction}]
        lassign $rail(vdd) y1 y2
        rect nsd [expr {$tx - 0.5}] $y1 [expr {$tx + 0.5}] $y2
        rect nsc [expr {$tx - 0.3}] [expr {$y1 + 0.2}] [expr {$tx + 0.3}] [expr {$y2 - 0.2}]
        stack $tx [expr {($y1 + $y2) / 2.0}] 1 2 0.72
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 2.8}]
    set x2 [expr {[lindex $xs end] + 2.8}]
    rect nwell $x1 [expr {$pmos_y - 2.31}] $x2 [expr {$pmos_y + 2.31}]
    foreach name {vrefp vdd vrefn} {
        rect metal2 $x1 [lindex $rail($name) 0] $x2 [lindex $rail($name) 1]
    }

    # substrate tie along the bottom, joined to the end dummies and the strips
    lassign $tap y1 y2
    set x1 [expr {$left - 0.6}]
    set x2 [expr {$right + 0.6}]
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    foreach {x width} $grounds {
        rect metal1 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $bottom_high
    }

    # ground rail above the rin buses for the top ends of the strips and dummies,
    # fed down the end dummies in metal3; lvs drops a strip only when both of its
    # ends are on vss
    set ground_y [expr {[lindex $bus(inn) 1] + 0.65}]
    set ends [list [lindex $grounds 0] [lindex $grounds end-1]]
    rect metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$ground_y - 0.25}] \
        [expr {[lindex $ends 1] + 0.3}] [expr {$ground_y + 0.25}]
    foreach {x width} $grounds {
        rect metal1 [expr {$x - 0.2}] $top_low [expr {$x + 0.2}] [expr {$ground_y + 0.2}]
        stack $x $ground_y 1 2
    }
    foreach x $ends {
        stack $x $ground_y 2 3
        stack $x -0.3 1 3
        vline metal3 $x -0.5 [expr {$ground_y + 0.2}] 0.6
    }

    # ports in the order of the symbol, clear of the vias
    set px [expr {$left + 1.2}]
    mark VDD metal2 $px [expr {([lindex $rail(vdd) 0] + [lindex $rail(vdd) 1]) / 2.0}] 1
    mark VSS metal1 [expr {$left + 0.75}] [expr {$y2 + 1.0}] 2
    set index 3
    foreach {name key} {VREFP vrefp VREFN vrefn} {
        mark $name metal2 $px [expr {([lindex $rail($key) 0] + [lindex $rail($key) 1]) / 2.0}] $index
        incr index
    }
    foreach {name key} {INP inp INN inn OUTP outp OUTN outn} {
        mark $name metal2 $centre_x [expr {([lindex $bus($key) 0] + [lindex $bus($key) 1]) / 2.0}] $index
        incr index
    }
    foreach name {GP0 GP1 GP2 GP3 GP4 GP5 GP6 GN0 GN1 GN2 GN3 GN4 GN5 GN6} {
        foreach pin $pins {
            if {[lindex $pin 0] eq $name} {
                mark $name metal2 {*}[lrange $pin 1 end] $index
            }
        }
        incr index
    }

    select top cell
    writeall force dac1 $segment $pswitch $nswitch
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
    set x [ongrid $x]
    set y [ongrid $y]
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
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    square via1 $x $y 0.2
    square via2 $x $y 0.2
}

# metal stack from a metal3 line end at x y up to a top plate strip
proc capbank_plate_stack {x y top} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.85}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 0.4}] [expr {$x + 1.0}] $top
    square via3 $x $y 0.2
    square via5 $x [expr {$y + 0.6}] 1.0
    square via4 $x [expr {$y + 0.6}] 0.4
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
        rect metal2 [expr {$ring_x - 0.26}] [expr {$gy - 0.1}] [expr {$left + 0.1}] [expr {$gy + 0.1}]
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
    rect metal5 0 $cap_y $right [expr {$cap_y + 7.63}]

    # rails and stripe rings
    rect metal2 [expr {$ring_x - 0.2}] 0 $right 0.5
    rect metal2 [lindex $driver_x 0] [expr {$pmos_y + 0.85}] $right [expr {$pmos_y + 1.35}]
    rect metal1 [expr {$ring_x - 0.08}] 0.1 [expr {$ring_x + 0.08}] [expr {$stripe_top - 0.5}]
    rect metal1 [expr {$ring_x - 0.2}] 0 [expr {$ring_x + 0.2}] 0.5
    square via1 $ring_x 0.25 0.3
    rect nwell [expr {[lindex $driver_x 0] - 0.3}] $well_low [expr {$right + 0.3}] $well_high

    # tracks in the driver channel, off below on
    set off_y {2.95 3.55 4.15 4.75}
    set on_y {5.35 5.95 6.55 7.15}
    set on_x {56.8 56.2 55.6 55.0}
    set plate_y 15.4
    set unit_track_y {12.6 13.2 13.8 14.4}

    # virtual ground spine and its plate stack
    set spine 2.0
    rect metal3 [expr {$spine - 0.15}] [expr {$drain_y(0) - 0.15}] [expr {$spine + 0.15}] $plate_y
    foreach bit {0 1 2 3} {
        capbank_row_via $spine $drain_y($bit)
    }
    capbank_plate_stack $spine $plate_y [expr {$cap_y + 2.0}]
    mark VG metal3 $spine 13.15

    # unit plate lines from the stripes
    set unit_x {16.0 28.0 52.5 45.0}
    foreach bit {0 1 2 3} {
        set x [lindex $unit_x $bit]
        set rows $unit_y($bit)
        set high [lindex $unit_track_y $bit]
        if {$bit == 3} {
            set high $plate_y
        }
        rect metal3 [expr {$x - 0.15}] [expr {[lindex $rows 0] - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        foreach row $rows {
            capbank_row_via $x $row
        }
        square via3 $x [lindex $unit_track_y $bit] 0.2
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
            rect metal3 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $plate_y
            square via3 $x $track 0.2
        }
        capbank_plate_stack $x $plate_y [expr {$cap_y + 2.0}]
    }

    # switch gates out to the driver channel
    foreach bit {0 1 2 3} {
        lassign $gate($bit) gx gy
        set x [lindex $on_x $bit]
        set y [lindex $on_y $bit]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.13}] [expr {$x + 0.15}] [expr {$gy + 0.13}]
        set low [expr {min($gy, $y)}]
        set high [expr {max($gy, $y)}]
        rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        square via2 $x $gy 0.2
        square via3 $x $y 0.2
    }

    foreach bit {0 1 2 3} {
        lassign $col($bit) c1 c2 c3
        set yo [lindex $off_y $bit]
        set yn [lindex $on_y $bit]
        set track [lindex $unit_track_y $bit]

        # tracks
        rect metal4 [expr {$c1 - 0.4}] [expr {$yo - 0.15}] [expr {$c3 + 1.15}] [expr {$yo + 0.15}]
        rect metal4 [expr {[lindex $on_x $bit] - 0.15}] [expr {$yn - 0.15}] [expr {$c3 + 1.15}] [expr {$yn + 0.15}]
        rect metal4 [expr {[lindex $unit_x $bit] - 0.15}] [expr {$track - 0.15}] \
            [expr {max($stack_x($bit), $c3 - 0.255) + 0.15}] [expr {$track + 0.15}]

        # drain and source pads, gate contacts facing the channel
        foreach name [list MIN$bit MBN$bit MTN$bit] c [list $c1 $c2 $c3] {
            foreach x [list [expr {$c - 0.255}] [expr {$c + 0.255}]] {
                rect metal2 [expr {$x - 0.13}] [expr {$nmos_y - 0.545}] [expr {$x + 0.13}] [expr {$nmos_y + 0.145}]
                rect metal1 [expr {$x - 0.15}] [expr {$nmos_y - 0.19}] [expr {$x + 0.15}] [expr {$nmos_y + 0.19}]
            }
            set gate_y($name) [lindex [capbank_terminal $top $name G] 1]
            foreach y [list $gate_y($name) [expr {2 * $nmos_y - $gate_y($name)}]] {
                rect metal1 [expr {$c - 0.25}] [expr {$y - 0.105}] [expr {$c + 0.25}] [expr {$y + 0.105}]
            }
            square via1 $c $gate_y($name) 0.2
        }
        foreach name [list MIP$bit MBP$bit MTP$bit] c [list $c1 $c2 $c3] {
            foreach x [list [expr {$c - 0.255}] [expr {$c + 0.255}]] {
                rect metal2 [expr {$x - 0.13}] [expr {$pmos_y - 0.145}] [expr {$x + 0.13}] [expr {$pmos_y + 0.545}]
            }
            set gate_y($name) [expr {2 * $pmos_y - [lindex [capbank_terminal $top $name G] 1]}]
            foreach y [list $gate_y($name) [expr {2 * $pmos_y - $gate_y($name)}]] {
                rect metal1 [expr {$c - 0.25}] [expr {$y - 0.105}] [expr {$c + 0.25}] [expr {$y + 0.105}]
            }
            square via1 $c $gate_y($name) 0.2
        }

        # input inverter: gate line, drain line to off, sources to rails
        rect metal2 [expr {$c1 - 0.13}] [expr {$gate_y(MIN$bit) - 0.15}] [expr {$c1 + 0.13}] [expr {$gate_y(MIP$bit) + 0.15}]
        mark T$bit metal2 $c1 [expr {$nmos_y + 2.15}]
        set x [expr {$c1 - 0.255}]
        rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$pmos_y + 0.15}]
        square via2 $x $nmos_y 0.2
        square via2 $x $pmos_y 0.2
        square via3 $x $yo 0.2

        # buffer: gate line on off, drain line on on
        rect metal2 [expr {$c2 - 0.13}] [expr {$gate_y(MBN$bit) - 0.15}] [expr {$c2 + 0.13}] [expr {$gate_y(MBP$bit) + 0.15}]
        rect metal2 [expr {$c2 - 0.13}] [expr {$yo - 0.13}] [expr {$c2 + 1.15}] [expr {$yo + 0.13}]
        rect metal3 [expr {$c2 + 0.85}] [expr {$yo - 0.25}] [expr {$c2 + 1.15}] [expr {$yo + 0.25}]
        square via2 [expr {$c2 + 1.0}] $yo 0.2
        square via3 [expr {$c2 + 1.0}] $yo 0.2
        set x [expr {$c2 - 0.255}]
        rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$pmos_y + 0.15}]
        square via2 $x $nmos_y 0.2
        square via2 $x $pmos_y 0.2
        square via3 $x $yn 0.2

        # sources to the rails
        foreach c [list $c1 $c2] {
            set x [expr {$c + 0.255}]
            rect metal3 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] [expr {$nmos_y + 0.15}]
            square via2 $x $nmos_y 0.2
            square via2 $x 0.25 0.2
            rect metal3 [expr {$x - 0.13}] [expr {$pmos_y - 0.15}] [expr {$x + 0.13}] [expr {$pmos_y + 1.25}]
            square via2 $x $pmos_y 0.2
            square via2 $x [expr {$pmos_y + 1.1}] 0.2
        }

        # rings to the rails
        foreach n [list MIN$bit MBN$bit MTN$bit] p [list MIP$bit MBP$bit MTP$bit] c [list $c1 $c2 $c3] {
            rect metal1 [expr {$c - 0.455}] 0 [expr {$c + 0.455}] $nmos_ring($n)
            square via1 $c 0.25 0.3
            rect metal1 [expr {$c - 0.455}] $pmos_ring($p) [expr {$c + 0.455}] [expr {$pmos_y + 1.35}]
            square via1 $c [expr {$pmos_y + 1.1}] 0.3
        }

        # ties: gates from off and on, unit plate and top lines
        rect metal2 [expr {$c3 - 0.13}] [expr {$gate_y(MTN$bit) - 0.15}] [expr {$c3 + 0.13}] [expr {$yo + 0.13}]
        rect metal2 [expr {$c3 - 0.13}] [expr {$yo - 0.13}] [expr {$c3 + 1.15}] [expr {$yo + 0.13}]
        rect metal2 [expr {$c3 - 0.13}] [expr {$yn - 0.13}] [expr {$c3 + 0.13}] [expr {$gate_y(MTP$bit) + 0.15}]
        rect metal2 [expr {$c3 - 0.13}] [expr {$yn - 0.13}] [expr {$c3 + 1.15}] [expr {$yn + 0.13}]
        foreach y [list $yo $yn] {
            rect metal3 [expr {$c3 + 0.85}] [expr {$y - 0.25}] [expr {$c3 + 1.15}] [expr {$y + 0.25}]
            square via2 [expr {$c3 + 1.0}] $y 0.2
            square via3 [expr {$c3 + 1.0}] $y 0.2
        }
        set x [expr {$c3 - 0.255}]
        rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$track + 0.15}]
        square via2 $x $nmos_y 0.2
        square via2 $x $pmos_y 0.2
        square via3 $x $track 0.2
        set x [expr {$c3 + 0.255}]
        rect metal3 [expr {$x - 0.13}] [expr {$nmos_y - 0.15}] [expr {$x + 0.13}] [expr {$plate_y + 0.15}]
        square via2 $x $nmos_y 0.2
        square via2 $x $pmos_y 0.2
        rect metal4 [expr {$x - 0.25}] [expr {$plate_y - 0.15}] [expr {$x + 0.25}] [expr {$plate_y + 0.85}]
        rect metal5 [expr {$x - 0.5}] [expr {$plate_y + 0.3}] [expr {$x + 0.5}] $cap_y
        square via3 $x $plate_y 0.2
        square via4 $x [expr {$plate_y + 0.6}] 0.4
    }

    mark VSS metal2 10.25 0.25
    mark VDD metal2 [expr {$right - 0.75}] [expr {$pmos_y + 1.1}]
    mark TOP metal5 [expr {$right - 0.75}] [expr {$cap_y + 1.25}]

    select top cell
    save $top
}

random seed 1
ota1
dac1
units microns
snap internal
capbank1
cellname delete (UNNAMED)
writeall force
quit -noprompt
