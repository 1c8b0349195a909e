# Botlock ring slice layout

# Device sizes in um
set lg 0.15
set wp 2.52
set wn 1.68
set wx 0.84
set wsw 0.42
set wbp 0.84
set cap 1.8

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
set pitch [expr {$lg + 0.33}]
set stacks {P Q}
set fingers 16

# Frame the slice, stage columns meet in the middle
set width 18.6
set mid [expr {$width / 2.0}]
set half [expr {0.29 + 10 * $pitch + 0.27 + 0.29 + $pitch + 0.61}]
set xl [expr {$mid - $half}]
set xr [expr {$mid + $half}]

# Stack the rows: canceller, stage core from VR up to VSS, band and taps above
set yenc 0.9
set yvr [expr {$yenc + $wp + 0.5}]
set yinj [expr {$yvr + 1.0}]
set ymain [expr {$yinj + $wp + 1.88}]
set yn [expr {$ymain + $wp + 1.72}]
set yss [expr {$yn + $wn + 1.5}]
set yb [expr {$yss + 0.5}]
set yvdd [expr {$yb + $wsw + 0.8 + $wbp + 1.0}]
set yvrt [expr {$yvdd + 0.42}]
set yland [expr {$yvrt + 0.42}]
set ycap [expr {$yland + 0.25}]
set track1 [expr {$ymain + $wp + 0.56}]
set track2 [expr {$yn + 0.7}]

# Draw in local x, mirrored by the current placement
set ox 0.0
set sx 1
proc place {x s} { global ox sx; set ox $x; set sx $s }
proc ax {u} { global ox sx; expr {$ox + $sx * $u} }
proc um {v} { format %.3fum $v }

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    set a [ax $x1]
    set b [ax $x2]
    box values [um [expr {min($a, $b)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($a, $b)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a wire along a segment
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Stack contacts from one layer up to another
proc via {x y from to} {
    set layers {li m1 m2 m3 m4}
    for {set k [lsearch $layers $from]} {$k < [lsearch $layers $to]} {incr k} {
        switch [lindex $layers $k] {
            li {
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
            }
            m1 {
                rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            }
            m2 {
                rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
            }
            m3 {
                rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            }
        }
    }
}

# Draw a transistor strip, regions and gates alternating along x
# A gate is {net side level}: side t or b joins it to a poly bar above or below, n leaves it bare.
# Stack nodes keep their contacts in li only, so the output stripes beside them see no metal1.
proc strip {name device x0 y0 w regions gates} {
    global lg pitch reg bar stacks
    set diff [expr {$device eq "pmos" ? "pdiff" : "ndiff"}]
    set cont [expr {$device eq "pmos" ? "pdc" : "ndc"}]
    set n [llength $gates]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 [expr {$x0 + 0.29 + $pitch * $n}] $y1
    set reg($name) {}
    set k 0
    foreach net $regions {
        set cx [expr {$x0 + 0.145 + $pitch * $k}]
        rect $cont [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        rect li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
        if {$net ni $stacks} {
            rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
            rect m1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
        }
        lappend reg($name) [list $net $cx]
        incr k
    }
    set spans {}
    set k 0
    foreach gate $gates {
        lassign $gate net side level
        if {$level eq ""} { set level 1 }
        set gx [expr {$x0 + 0.31 + $pitch * $k}]
        set reach [expr {0.61 + 0.48 * ($level - 1)}]
        rect $device $gx $y0 [expr {$gx + $lg}] $y1
        rect poly $gx [expr {$side eq "b" ? $y0 - $reach : $y0 - 0.13}] [expr {$gx + $lg}] $y0
        rect poly $gx $y1 [expr {$gx + $lg}] [expr {$side eq "t" ? $y1 + $reach : $y1 + 0.13}]
        if {$side ne "n"} {
            set key [list $net $side $level]
            set left [expr {[dict exists $spans $key] ? [lindex [dict get $spans $key] 0] : $gx}]
            dict set spans $key [list $left [expr {$gx + $lg}]]
        }
        lappend reg($name,gates) $gx
        incr k
    }
    dict for {key span} $spans {
        lassign $key net side level
        lassign $span left right
        set centre [expr {($left + $right) / 2.0}]
        set left [expr {min($left, $centre - 0.165)}]
        set right [expr {max($right, $centre + 0.165)}]
        set shift [expr {0.48 * ($level - 1)}]
        set base [expr {$side eq "t" ? $y1 + 0.34 + $shift : $y0 - 0.61 - $shift}]
        rect poly $left $base $right [expr {$base + 0.27}]
        rect pc [expr {$left + 0.08}] [expr {$base + 0.05}] [expr {$right - 0.08}] [expr {$base + 0.22}]
        rect li $left [expr {$base + 0.05}] $right [expr {$base + 0.22}]
        set bar($name,$net) [list $left $right [expr {$base + 0.135}]]
    }
}

# Tie every region of one net to a metal2 track
proc bus {name net y {left ""} {right ""}} {
    global reg
    set xs {}
    foreach r $reg($name) {
        lassign $r rnet cx
        if {$rnet eq $net} {
            lappend xs $cx
            rect via1 [expr {$cx - 0.13}] [expr {$y - 0.13}] [expr {$cx + 0.13}] [expr {$y + 0.13}]
            rect mcon [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$cx - 0.13}] [expr {$y - 0.165}] [expr {$cx + 0.13}] [expr {$y + 0.165}]
        }
    }
    if {$left eq ""} { set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] }
    if {$right eq ""} { set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] }
    rect m2 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
}

# List the region centres of one net
proc regions {name net} {
    global reg
    set xs {}
    foreach r $reg($name) { if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] } }
    return $xs
}

# Draw a contacted tap row
proc taprow {kind x1 x2 y {metal 1}} {
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $tap $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}

# Draw one stage column from the slice edge towards the middle
proc column {s} {
    global lg wp wn wx wsw pitch half yvr yinj ymain yn yss yb bar reg
    set length [expr {0.29 + 10 * $pitch}]

    # Place injection pFETs with the cross-coupled one, main pFETs, stage nFETs
    # Keep the injection drains at the inner end next to the trunk, and the cross-coupled gate on the
    # outer side of the trunk, so its crossing to the other trunk does not run over the other column's gate.
    strip inj$s pmos 0 $yinj $wp {VR P VR P VR P VR P Y P VR Y P Y} \
        {{R t} {R t} {R t} {R t} {R t} {R t} {R t} {I b} {I b} {R t} {X t} {I b} {I b}}
    strip main$s pmos 0 $ymain $wp {VR P VR P Y P VR P VR P Y P VR} \
        {{E b} {E b} {E b} {A t} {A t} {E b} {E b} {E b} {E b} {A t} {A t} {E b}}
    strip n$s nmoslvt 0 $yn $wn {S Q Y Q S P S P Y P S} \
        {{R b} {J t 2} {J t 2} {R b} {N t} {N t} {N t} {A b} {A b} {N t}}
    strip x$s nmoslvt [expr {$length + 0.27}] [expr {$yn + $wn - $wx}] $wx {Y S} {{X b}}
    set trunk [lindex [regions x$s Y] 0]

    # Place the kick nFET outside the stage, centred on the output bus
    set ytop [expr {$yn + $wn}]
    strip k$s nmos [expr {-0.83 - 0.29 - $pitch}] [expr {$ytop - 0.68 - $wsw / 2}] $wsw {S Y} {{K b}}
    set kick [lindex [regions k$s Y] 0]

    # Tie the strip regions with buses
    foreach name [list inj$s main$s] y0 [list $yinj $ymain] {
        bus $name VR [expr {$y0 + 0.16}] -0.53
        bus $name P [expr {$y0 + $wp / 2 - 0.26}]
        set drain [lindex [lsort -real [regions $name Y]] end]
        bus $name Y [expr {$y0 + $wp - 0.68}] "" [expr {max($trunk + 0.2, $drain + 0.16)}]
    }
    bus n$s Q [expr {$yn + 0.16}]
    bus n$s P [expr {$ytop - 1.1}]
    bus n$s Y [expr {$ytop - 0.68}] [expr {$kick - 0.16}] [expr {$trunk + 0.2}]
    bus k$s Y [expr {$ytop - 0.68}]
    bus x$s Y [expr {$ytop - 0.68}]
    bus n$s S [expr {$ytop - 0.26}] -0.53
    bus x$s S [expr {$ytop - 0.26}] [expr {$length - 0.2}]

    # Drop the sources to the rails at the outer edge
    wire m1 0.26 -0.4 $yvr -0.4 [expr {$ymain + 0.16}]
    wire m1 0.26 -0.4 [expr {$ytop - 0.26}] -0.4 $yss
    foreach y [list [expr {$yinj + 0.16}] [expr {$ymain + 0.16}] [expr {$ytop - 0.26}]] { via -0.4 $y m1 m2 }
    set source [lindex [regions k$s S] 0]
    rect li [expr {$source - 0.085}] [expr {$ytop - 0.47}] [expr {$source + 0.085}] $yss

    # Join the output buses in one trunk
    wire m3 0.38 $trunk [expr {$yinj + $wp - 0.68}] $trunk [expr {$yb + $wx + 0.475}]
    foreach y [list [expr {$yinj + $wp - 0.68}] [expr {$ymain + $wp - 0.68}] [expr {$ytop - 0.68}]] { via $trunk $y m2 m3 }

    # Strap the input gates in li
    lassign $bar(n$s,A) left right ya
    set input [expr {($left + $right) / 2.0}]
    rect li [expr {$input - 0.2}] [expr {[lindex $bar(main$s,A) 2] - 0.085}] [expr {$input + 0.2}] [expr {$ya + 0.085}]

    # Drop the injection gates to the pFET bar
    lassign $bar(n$s,R) left right yr
    set inject [expr {($left + $right) / 2.0}]
    set yri [lindex $bar(inj$s,R) 2]
    via $inject $yr li m3
    via $inject $yri li m3
    wire m3 0.38 $inject $yri $inject $yr

    # Run the enable straps to the middle
    foreach key [list n$s,N n$s,J main$s,E inj$s,I] {
        lassign $bar($key) left right y
        rect li $right [expr {$y - 0.085}] $half [expr {$y + 0.085}]
    }
    return [list $input $inject $trunk]
}

# Contact the kick gate of one column, or tie it to its source
proc kick {s {tie 0}} {
    global bar reg
    lassign $bar(k$s,K) left right y
    if {$tie} {
        set source [lindex [regions k$s S] 0]
        rect li [expr {$source - 0.085}] [expr {$y - 0.085}] $left [expr {$y + 0.085}]
        rect li [expr {$source - 0.085}] [expr {$y - 0.085}] [expr {$source + 0.085}] [expr {$y + 0.5}]
    } else {
        via [expr {($left + $right) / 2.0}] $y li m1
    }
    return [list [expr {($left + $right) / 2.0}] $y]
}

# Draw the band switches and drivers of one node from the slice edge
proc bank {} {
    global lg pitch wsw wbp yb yss yvdd yland reg bar
    set y2 [expr {$yb + $wsw + 0.8}]
    set x0 0.655
    set landing {}
    foreach {bit regions gates} {
        1 {O S T S} {{B n} {O t} {O t}}
        2 {O S T S T S} {{B n} {O t} {O t} {O t} {O t}}
        0 {O S T} {{B n} {O t}}
    } {
        set name s$bit
        strip $name nmos $x0 $yb $wsw $regions $gates
        strip p$name pmos $x0 $y2 $wbp {O D} {{B n}}
        set gate [lindex $reg($name,gates) 0]
        set out [lindex [regions $name O] 0]

        # Run the gate through both devices to an offset contact
        rect poly $gate [expr {$yb + $wsw}] [expr {$gate + $lg}] $y2
        set yg [expr {$y2 + $wbp + 0.34}]
        rect poly $gate [expr {$y2 + $wbp}] [expr {$gate + $lg}] [expr {$yg + 0.27}]
        set xg [expr {$x0 - 0.315}]
        rect poly [expr {$xg - 0.165}] $yg [expr {$gate + $lg}] [expr {$yg + 0.27}]
        rect pc [expr {$xg - 0.085}] [expr {$yg + 0.05}] [expr {$xg + 0.085}] [expr {$yg + 0.22}]
        rect li [expr {$xg - 0.165}] [expr {$yg + 0.05}] [expr {$xg + 0.165}] [expr {$yg + 0.22}]
        via $xg [expr {$yg + 0.135}] li m1
        set yrail [expr {$yb + 0.05 + 0.42 * $bit}]
        wire m1 0.26 $xg $yrail $xg [expr {$yg + 0.135}]
        via $xg $yrail m1 m2

        # Drive the switch gates
        rect m1 [expr {$out - 0.13}] $yb [expr {$out + 0.13}] [expr {$y2 + $wbp}]
        lassign $bar($name,O) left right yo
        rect li [expr {$out - 0.085}] [expr {$yo - 0.085}] $right [expr {$yo + 0.085}]
        rect mcon [expr {$out - 0.085}] [expr {$yo - 0.085}] [expr {$out + 0.085}] [expr {$yo + 0.085}]

        # Tie the sources to VSS and VDD in li
        foreach x [regions $name S] {
            rect li [expr {$x - 0.085}] [expr {$yss - 0.085}] [expr {$x + 0.085}] $yb
        }
        set drain [lindex [regions p$name D] 0]
        rect li [expr {$drain - 0.085}] [expr {$y2 + $wbp}] [expr {$drain + 0.085}] $yvdd
        via $drain $yvdd li m2

        # Raise the bottom plates in metal1
        foreach x [regions $name T] {
            rect m1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] [expr {$yland + 0.145}]
            lappend landing $bit $x
        }
        set last [expr {$x0 + 0.29 + $pitch}]
        set x0 [expr {$x0 + 0.29 + $pitch * [llength $gates] + 0.6}]
    }

    # Run the VDD well to the slice edge, where the next slice's well joins it
    rect nwell 0 [expr {$y2 - 0.18}] [expr {$last + 0.18}] [expr {$yvdd + 0.38}]
    taprow n 0.655 $last $yvdd 0
    return $landing
}

# Draw the MiM bank of one node: C2 pair below, C3 as 2 x 2 above with C1 beside it
# Each unit takes its top plate through a small contact at the edge facing the strap, and the
# strap runs in the plate-free gap between the rows. Extraction sees no screening by capm, so
# any node metal over a plate couples to that plate.
proc capbank {landing trunk} {
    global cap ycap yland
    set bx 0.7
    set step [expr {$cap + 0.84}]
    set x1 [expr {$bx + 0.14}]
    set c1 [expr {$x1 + $cap + $step + 1.48}]
    set y3 [expr {$ycap + $cap + 1.78}]
    set strap [expr {$ycap + $cap + 0.69}]
    set patch 0.25

    # Draw the plates, C2 reaching down to its landings and C1 down to its via
    set right [expr {$x1 + $cap + $step + 0.14}]
    rect m3 $bx [expr {$yland - 0.25}] $right [expr {$ycap + $cap + 0.14}]
    rect m3 $bx [expr {$y3 - 0.14}] $right [expr {$y3 + $cap + $step + 0.14}]
    rect m3 [expr {$c1 - 0.14}] [expr {$y3 - 0.5}] [expr {$c1 + $cap + 0.14}] [expr {$y3 + $cap + 0.14}]

    # Draw the units with their contacts, each a {x y contact-y} triple
    set edge [expr {0.2 + $patch}]
    set units [list $x1 $ycap [expr {$ycap + $cap - $edge}] [expr {$x1 + $step}] $ycap [expr {$ycap + $cap - $edge}]]
    foreach dy [list 0 $step] {
        foreach dx [list 0 $step] {
            lappend units [expr {$x1 + $dx}] [expr {$y3 + $dy}] [expr {$y3 + $dy + $edge}]
        }
    }
    lappend units $c1 $y3 [expr {$y3 + $edge}]
    foreach {x y yc} $units {
        set xc [expr {$x + $cap / 2.0}]
        rect mimcap $x $y [expr {$x + $cap}] [expr {$y + $cap}]
        rect mimcc [expr {$xc - $patch}] [expr {$yc - $patch}] [expr {$xc + $patch}] [expr {$yc + $patch}]
        rect m4 [expr {$xc - $patch - 0.005}] [expr {$yc - $patch - 0.005}] [expr {$xc + $patch + 0.005}] [expr {$yc + $patch + 0.005}]
        wire m4 0.3 $xc $yc $xc $strap
    }

    # Run the strap from the first unit to the trunk
    wire m4 0.3 [expr {$x1 + $cap / 2.0}] $strap $trunk $strap

    # Land the bottom plates, C3 through the gap between its columns and C1 beside the trunk
    set gap [expr {$x1 + $cap + 0.42}]
    foreach {bit x} $landing {
        via $x $yland m1 m2
        switch $bit {
            2 { wire m2 0.28 $x $yland $gap $yland }
            1 { via $x $yland m2 m3 }
            0 {
                set yc1 [expr {$y3 - 0.31}]
                wire m2 0.28 $x $yland $x $yc1
                via $x $yc1 m2 m3
            }
        }
    }
    set yup [expr {$y3 + $cap + 0.42}]
    wire m2 0.28 $gap $yland $gap $yup
    via $gap $yup m2 m3
    return $strap
}

# Open the cell
cellname rename (UNNAMED) ring_slice
load ring_slice
drc off
box 0 0 0 0

# Draw the core rails and VR well
rect nwell 0 [expr {$yenc - 0.7}] $width [expr {$ymain + $wp + 0.5}]
taprow n 0.18 [expr {$width - 0.18}] $yvr
rect m1 0 [expr {$yvr - 0.2}] $width [expr {$yvr + 0.2}]
taprow p 0 $width $yss

# Run the VSS tap's li out to both edges
# The tap row stops its li 0.04 short of the edge, which leaves 0.08 between abutted slices.
rect li 0 [expr {$yss - 0.085}] $width [expr {$yss + 0.085}]

# Draw the VR canceller below the VR tap, away from every ring node
set xenc [expr {$mid - (0.29 + $pitch * $fingers) / 2.0}]
strip enc pmos $xenc $yenc $wp [lrepeat [expr {$fingers + 1}] VR] [lrepeat $fingers {ENC b}]

# Strap its regions up to the VR rail
foreach x [regions enc VR] {
    rect m1 [expr {$x - 0.13}] [expr {$yenc + $wp}] [expr {$x + 0.13}] $yvr
}
set yenc_gate [lindex $bar(enc,ENC) 2]
via $mid $yenc_gate li m1

# Draw the stage columns, YB mirrored onto the right half
place $xl 1
lassign [column Y] input inject trunk
lassign [kick Y] x yk
set kick_y [list [ax $x] $yk]
set input_a [ax $input]
set gate_r [ax $inject]
set trunk_y [ax $trunk]
place $xr -1
column YB
kick YB 1
set input_ab [ax $input]
set gate_rb [ax $inject]
set trunk_yb [ax $trunk]
place 0 1

# Cross the latch gates to the other trunk, the YB side jogging to a free track
# The jog is a full 0.84 so the two crossings, which swing in opposition, do not run side by side at minimum space.
foreach {name jog} {inj 0.84 x -0.84} {
    lassign $bar(${name}Y,X) left right y
    set x [expr {$xl + ($left + $right) / 2.0}]
    via $x $y li m2
    wire m2 0.28 $x $y $trunk_yb $y
    via $trunk_yb $y m2 m3
    set x [expr {2 * $mid - $x}]
    via $x $y li m1
    wire m1 0.32 $x $y $x [expr {$y + $jog}]
    set y [expr {$y + $jog}]
    via $x $y m1 m2
    wire m2 0.28 $x $y $trunk_y $y
    via $trunk_y $y m2 m3
}

# Contact the A inputs from track 1
via $input_a $track1 li m4

# Pad the lone metal3 of the A contact stack, it has no wire to reach the minimum area
rect m3 [expr {$input_a - 0.25}] [expr {$track1 - 0.25}] [expr {$input_a + 0.25}] [expr {$track1 + 0.25}]

# Run A in from the left edge and Y out to the right edge on track 1
rect m4 0 [expr {$track1 - 0.15}] $input_a [expr {$track1 + 0.15}]
via $trunk_y $track1 m3 m4
rect m4 $trunk_y [expr {$track1 - 0.15}] $width [expr {$track1 + 0.15}]

# Run AB in on track 2, dropping to metal2 where YB's trunk needs the track
via $input_ab $track1 li m2
wire m2 0.28 $input_ab $track1 $mid $track1
via $mid $track1 m2 m3
wire m3 0.38 $mid $track1 $mid $track2
via $mid $track2 m3 m4
rect m4 0 [expr {$track2 - 0.15}] $mid [expr {$track2 + 0.15}]
via $trunk_yb $track2 m3 m4
rect m4 $trunk_yb [expr {$track2 - 0.15}] $width [expr {$track2 + 0.15}]

# Contact the enable straps
set yen [lindex $bar(nY,N) 2]
set yinjn [lindex $bar(nY,J) 2]
set yenb [lindex $bar(mainY,E) 2]
set yinjb [lindex $bar(injY,I) 2]
via [expr {$mid - 0.4}] $yen li m1
via [expr {$mid + 0.4}] $yinjn li m1
via $mid $yenb li m1
via $mid $yinjb li m1

# Draw the phase taps in one VRT well between the trunks
set tx [expr {$mid - 0.625}]
set y3 [expr {$yb + $wx + 0.8}]
strip tapn nmoslvt $tx $yb $wx {PY S PYB} {{Y n} {YB n}}
strip tapp pmos $tx $y3 $wp {PY T PYB} {{Y n} {YB n}}
set yt [expr {$y3 + $wp + 0.47}]
rect nwell [expr {$tx - 0.18}] [expr {$y3 - 0.18}] [expr {$tx + 1.43}] [expr {$yt + 0.38}]
taprow n $tx [expr {$tx + 1.25}] $yt
rect li [expr {$mid - 0.085}] [expr {$y3 + $wp}] [expr {$mid + 0.085}] $yt
rect li [expr {$mid - 0.085}] $yss [expr {$mid + 0.085}] $yb
via $mid $yvrt m1 m2

# Offset each gate contact outwards onto its trunk, so the Y and YB contacts clear each other
set ypad [expr {$yb + $wx + 0.34}]
foreach gate $reg(tapn,gates) x [list $trunk_y $trunk_yb] dir {-1 1} {
    rect poly $gate [expr {$yb + $wx}] [expr {$gate + $lg}] $y3
    set inner [expr {$dir < 0 ? $gate + $lg : $gate}]
    set outer [expr {$inner + $dir * 0.33}]
    rect poly $inner $ypad $outer [expr {$ypad + 0.27}]
    set pcx [expr {$outer - $dir * 0.165}]
    rect pc [expr {$pcx - 0.085}] [expr {$ypad + 0.05}] [expr {$pcx + 0.085}] [expr {$ypad + 0.22}]
    rect li $x [expr {$ypad + 0.05}] $inner [expr {$ypad + 0.22}]
    rect li [expr {$x - 0.165}] [expr {$ypad + 0.05}] [expr {$x + 0.165}] [expr {$ypad + 0.22}]
    via $x [expr {$ypad + 0.135}] li m4
}
foreach x [regions tapn PY] { rect m1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] [expr {$y3 + $wp}] }
foreach x [regions tapn PYB] { rect m1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] [expr {$y3 + $wp}] }

# Draw the band banks, YB mirrored onto the right half
foreach origin [list 0 $width] direction {1 -1} trunk [list $trunk_y [expr {$width - $trunk_yb}]] {
    place $origin $direction
    set strap [capbank [bank] $trunk]
    wire m4 0.3 $trunk [expr {$ypad + 0.135}] $trunk $strap
}
place 0 1

# Run the band rails across
foreach y [list [expr {$yb + 0.05}] [expr {$yb + 0.47}] [expr {$yb + 0.89}] $yvdd $yvrt] {
    rect m2 0 [expr {$y - 0.14}] $width [expr {$y + 0.14}]
}

# Label the ports in subcircuit order
set pins [list \
    A m4 0.25 $track1 AB m4 0.25 $track2 R m3 $gate_r [expr {$ymain + $wp / 2}] RB m3 $gate_rb [expr {$ymain + $wp / 2}] \
    EN m1 [expr {$mid - 0.4}] $yen ENB m1 $mid $yenb INJ m1 [expr {$mid + 0.4}] $yinjn INJB m1 $mid $yinjb KICK m1 {*}$kick_y \
    ENC m1 $mid $yenc_gate \
    Y m4 [expr {$width - 0.25}] $track1 YB m4 [expr {$width - 0.25}] $track2 \
    PY m1 [lindex [regions tapn PY] 0] $yb PYB m1 [lindex [regions tapn PYB] 0] $yb \
    B0 m2 0.25 [expr {$yb + 0.05}] B1 m2 0.25 [expr {$yb + 0.47}] B2 m2 0.25 [expr {$yb + 0.89}] \
    VR m1 0.25 $yvr VRT m2 0.25 $yvrt VDD m2 0.25 $yvdd VSS m1 0.25 $yss]
set index 1
foreach {name layer x y} $pins {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
    incr index
}

# Write the views
cd $out
select top cell
save ring_slice
gds write ring_slice
puts "ring: wrote $out/ring_slice.mag and .gds"

# Extract with every coupling capacitance and no resistance
# Write the lvs preset's netlist first: only after it does the coupling netlist keep the
# substrate, VSS, on its subcircuit line.
extract all
ext2spice lvs
ext2spice -o ring_slice.lvs.spice
ext2spice default
ext2spice format ngspice
ext2spice scale off
ext2spice extresist off
ext2spice cthresh 0
ext2spice -o ring_slice.spice
puts "ring: wrote $out/ring_slice.spice"
quit -noprompt
