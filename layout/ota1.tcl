set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout

proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        square metal$m $x $y 0.4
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

proc mark {text layer x y} {
    square $layer $x $y 0.2
    label $text c $layer
    select area label
    port make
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

    # full-length source and drain vias on 2u fingers come too close to
    # the gate metal2, so they stop short there
    set cover [expr {$l > 1 ? 90 : 100}]
    set height [expr {$w + 0.74}]
    box values [snap [expr {$cx - $width / 2.0}]]um [snap [expr {$cy - $height / 2.0}]]um \
        [snap [expr {$cx - $width / 2.0}]]um [snap [expr {$cy - $height / 2.0}]]um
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
    box values [snap $x1]um [snap $y1]um [snap $x1]um [snap $y1]um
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
    box values [snap $x1]um [snap $y1]um [snap $x1]um [snap $y1]um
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
    mos mct sg13_lv_nmos -7.14 $yb 5 2 22 1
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
    strap mct $tailnets VSS 2.6 -33.47 20.3
    strap mct $tailnets CTAIL 3.8 -31.2 25.7
    strap mct $tailnets IBC 5.2 -7.5 -6.78
    set yg [gaterow mct 1]
    square via2 -7.14 $yg 0.2
    rect metal3 -7.34 5.0 -6.94 [expr {$yg + 0.15}]
    mark IBC metal3 -7.14 5.8
    ptap -36.5 23.0 0.5

    # cm amplifier pair and loads
    mos mcpair sg13_lv_nmos 25.5 $yb 10 0.3 2 0
    set cmpairnets {CREF CTAIL CMO}
    strap mcpair $cmpairnets CTAIL 3.8 -31.2 25.7
    hline metal3 6.67 24.6 31.6 0.5
    square via2 [column mcpair 0] 6.67 0.2
    hline metal3 1.35 25.98 33.0 0.5
    square via2 [column mcpair 2] 1.35 0.2
    set yg [gaterow mcpair 1]
    square via2 [finger mcpair 0] $yg 0.2
    rect metal3 [expr {[finger mcpair 0] - 0.3}] [expr {$yg - 0.15}] [expr {[finger mcpair 0] + 0.3}] [expr {$yg + 0.15}]
    mark VCM metal3 [finger mcpair 0] $yg
    set yg [gaterow mcpair -1]
    set x [finger mcpair 1]
    square via2 $x $yg 0.2
    rect metal3 [expr {$x - 0.2}] -1.7 [expr {$x + 0.2}] [expr {$yg + 0.15}]

    mos mc4 sg13_lv_pmos 30.8 $yb 5 0.2 2 1
    mos mc3 sg13_lv_pmos 32.5 $yb 5 0.2 2 1
    strap mc4 {CREF VDD CREF} VDD 5.4 30.6 34.8
    strap mc3 {CMO VDD CMO} VDD 5.4 30.6 34.8
    strap mc4 {CREF VDD CREF} CREF 4.2 29.75 31.6
    strap mc3 {CMO VDD CMO} CMO 3.0 31.7 33.3
    square via2 [finger mc4 0] [gaterow mc4 1] 0.2
    square via2 [finger mc4 1] [gaterow mc4 1] 0.2
    square via2 [finger mc3 0] [gaterow mc3 -1] 0.2
    square via2 [finger mc3 1] [gaterow mc3 -1] 0.2
    vline metal4 29.9 4.0 6.9
    square via3 29.9 4.2 0.2
    square via3 29.9 6.67 0.2
    vline metal4 32.5 1.15 3.2
    square via3 32.5 1.35 0.2
    square via3 32.5 3.0 0.2
    mark CMO metal3 28.0 1.35
    rect nwell 29.4 0.6 35.6 7.4
    ntap 34.0 1.5 35.0 6.5
    stack 34.5 4.0 1 4
    vline metal4 34.5 3.7 86.0 0.6
    square via3 34.5 5.4 0.2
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

random seed 1
ota1
quit -noprompt
