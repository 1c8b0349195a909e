# Botlock ring slice layout

# Device sizes in um
set lg 0.15
set wp 2.52
set wn 1.68
set wx 0.84
set wtp 2.2
set wtn 1.5
set wsw 0.42
set wbp 0.84
set cap 1.6

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
set pitch [expr {$lg + 0.33}]

# Frame the slice, the two stage columns meet in the middle
set width 18.6
set mid [expr {$width / 2.0}]
set half 3.78
set xl [expr {$mid - $half}]
set xr [expr {$mid + $half}]

# Stack the rows: VR tap, pFETs, gate bars and tracks, nFETs, VSS tap, band and taps above
# yp is the top of the pFET row and yn the bottom of the nFET row, so both rows align on the gap.
set yvr 0.6
set yda [expr {$yvr + 0.55}]
set yp [expr {$yvr + 1.0 + $wp}]
set yn [expr {$yp + 2.8}]
set yss [expr {$yn + $wn + 0.6}]
set yb [expr {$yss + 0.5}]
set yvdd [expr {$yb + $wsw + 0.8 + $wbp + 1.0}]
set yvrt [expr {$yvdd + 0.42}]
set yland [expr {$yvrt + 0.42}]
set ycap [expr {$yland + 0.25}]

# Share the gap between pFETs and nFETs: gate bars at its edges, tracks and crossings between
set track1 [expr {$yp + 0.4}]
set track2 [expr {$yp + 2.4}]
set ym [expr {$yp + 0.95}]
set ymb [expr {$yp + 1.45}]
set ycross [expr {$yp + 1.95}]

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
proc strip {name device x0 y0 w regions gates} {
    global lg pitch reg bar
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
        rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        rect m1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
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


# Draw one stage column from its outer end towards the middle
# The pFET and nFET input bars meet in an li strap, and so do the cross-coupled bars.
proc stage {s} {
    global wp wn wx yvr yp yn yss yb bar
    strip p$s pmos 0 [expr {$yp - $wp}] $wp {VR Y VR Y VR Y} {{A t} {A t} {A t} {A t} {X t}}
    strip n$s nmoslvt 0.5 $yn $wn {VSS Y VSS} {{A b} {A b}}
    strip x$s nmoslvt 2.02 $yn $wx {VSS Y} {{X b}}
    set trunk [lindex [regions p$s Y] end]

    # Tie the drains to the trunk
    set yup [expr {$yp - $wp / 2}]
    set ydown [expr {$yn + $wx / 2}]
    bus p$s Y $yup
    bus n$s Y $ydown "" [expr {$trunk + 0.2}]
    bus x$s Y $ydown
    via $trunk $yup m2 m3
    via $trunk $ydown m2 m3
    wire m3 0.38 $trunk $yup $trunk [expr {$yb + $wx + 0.475}]

    # Drop the sources to the rails
    foreach x [regions p$s VR] {
        rect m1 [expr {$x - 0.13}] $yvr [expr {$x + 0.13}] [expr {$yp - $wp}]
    }
    foreach name [list n$s x$s] w [list $wn $wx] {
        foreach x [regions $name VSS] {
            rect m1 [expr {$x - 0.13}] [expr {$yn + $w}] [expr {$x + 0.13}] $yss
        }
    }

    # Strap the input and cross-coupled gates in li
    set ytop [expr {[lindex $bar(p$s,A) 2] - 0.085}]
    set ybottom [expr {[lindex $bar(n$s,A) 2] + 0.085}]
    lassign $bar(n$s,A) left right
    set input [expr {($left + $right) / 2.0}]
    rect li [expr {$input - 0.2}] $ytop [expr {$input + 0.2}] $ybottom
    set left [expr {max([lindex $bar(p$s,X) 0], [lindex $bar(x$s,X) 0])}]
    set right [expr {min([lindex $bar(p$s,X) 1], [lindex $bar(x$s,X) 1])}]
    rect li $left $ytop $right $ybottom
    return [list $input [expr {($left + $right) / 2.0}] $trunk]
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

# Draw the rails and the VR well
rect nwell 0 [expr {$yvr - 0.5}] $width [expr {$yp + 0.5}]
taprow n 0.18 [expr {$width - 0.18}] $yvr
rect m1 0 [expr {$yvr - 0.2}] $width [expr {$yvr + 0.2}]
taprow p 0 $width $yss

# Run the VSS tap's li out to both edges
# The tap row stops its li 0.04 short of the edge, which leaves 0.08 between abutted slices.
rect li 0 [expr {$yss - 0.085}] $width [expr {$yss + 0.085}]

# Draw the stage columns, YB mirrored onto the right half
place $xl 1
lassign [stage Y] x cross trunk
set input_y [ax $x]
set cross_y [ax $cross]
set trunk_y [ax $trunk]
place $xr -1
lassign [stage YB] x cross trunk
set input_yb [ax $x]
set cross_yb [ax $cross]
set trunk_yb [ax $trunk]
place 0 1

# Cross each latch gate to the other trunk
# The Y column's crossing shares the M row, which ends before the crossing starts.
foreach x [list $cross_y $cross_yb] to [list $trunk_yb $trunk_y] y [list $ym $ycross] {
    via $x $y li m2
    wire m2 0.28 $x $y $to $y
    via $to $y m2 m3
}

# Draw the muxes, the A path with its dummy beside the AB path, and the clear device
# The ring and REF gates of both muxes share li lines at the bar edges, two levels on each side.
strip clear nmos 0.3 $yn $wx {VSS DA} {{SELB b}}
strip muxpa pmos 1.35 [expr {$yp - $wtp}] $wtp {DA A M R} {{SELB t 2} {SEL t} {SELB t 2}}
strip muxna nmoslvt 1.35 $yn $wtn {DA A M R} {{SEL b 2} {SELB b} {SEL b 2}}
strip muxpb pmos 3.45 [expr {$yp - $wtp}] $wtp {AB MB RB} {{SEL t} {SELB t 2}}
strip muxnb nmoslvt 3.45 $yn $wtn {AB MB RB} {{SELB b} {SEL b 2}}

# Join each mux node across the gap
foreach {name net} {muxpa DA muxpa A muxpa M muxpa R muxpb AB muxpb MB muxpb RB} {
    set node($net) [lindex [regions $name $net] 0]
    rect m1 [expr {$node($net) - 0.13}] $yp [expr {$node($net) + 0.13}] $yn
}

# Tie the clear device to the dummy path and to VSS
set x [lindex [regions clear DA] 0]
rect m1 [expr {$x - 0.13}] [expr {$yn + 0.29}] [expr {$node(DA) + 0.13}] [expr {$yn + 0.55}]
set x [lindex [regions clear VSS] 0]
rect m1 [expr {$x - 0.13}] [expr {$yn + $wx}] [expr {$x + 0.13}] $yss

# Run SEL and SELB in li along the bars, then up and down in metal1
set xsel 5.0
set xselb 5.5
foreach {key x} [list muxpa,SEL $xsel muxpa,SELB $xselb clear,SELB $xselb muxna,SEL $xsel] {
    lassign $bar($key) left right y
    rect li $left [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    via $x $y li m1
}
wire m1 0.26 $xsel [lindex $bar(muxpa,SEL) 2] $xsel [lindex $bar(muxna,SEL) 2]
wire m1 0.26 $xselb [lindex $bar(muxpa,SELB) 2] $xselb [lindex $bar(clear,SELB) 2]

# Run M and MB to the stage inputs
foreach net {M MB} y [list $ym $ymb] to [list $input_y $input_yb] {
    via $node($net) $y m1 m2
    wire m2 0.28 $node($net) $y $to $y
    via $to $y li m2
}

# Draw the dummy stage-input load beyond the YB column
strip dummyp pmos 13.75 [expr {$yp - $wp}] $wp {VR VR VR VR VR} {{DA t} {DA t} {DA t} {DA t}}
strip dummyn nmoslvt 14.25 $yn $wn {VSS VSS VSS} {{DA b} {DA b}}
foreach x [regions dummyp VR] {
    rect m1 [expr {$x - 0.13}] $yvr [expr {$x + 0.13}] [expr {$yp - $wp}]
}
foreach x [regions dummyn VSS] {
    rect m1 [expr {$x - 0.13}] [expr {$yn + $wn}] [expr {$x + 0.13}] $yss
}
lassign $bar(dummyn,DA) left right ydummy
set x [expr {($left + $right) / 2.0}]
rect li [expr {$x - 0.2}] [expr {[lindex $bar(dummyp,DA) 2] - 0.085}] [expr {$x + 0.2}] [expr {$ydummy + 0.085}]

# Run DA under the pFETs, clear of the ring nodes, and climb to the dummy's bar
set climb 13.42
lassign $bar(dummyp,DA) left right ydummy
rect m1 [expr {$node(DA) - 0.13}] $yda [expr {$node(DA) + 0.13}] [expr {$yp - $wtp}]
via $node(DA) $yda m1 m2
wire m2 0.28 $node(DA) $yda $climb $yda
via $climb $yda m1 m2
wire m1 0.26 $climb $yda $climb $ydummy
via $climb $ydummy li m1
rect li [expr {$climb - 0.165}] [expr {$ydummy - 0.085}] $left [expr {$ydummy + 0.085}]

# Run A and AB in from the left edge to their mux nodes
# Each contact stack pads its lone metal3 to the minimum area.
foreach net {A AB} y [list $track1 $track2] {
    via $node($net) $y m1 m4
    rect m3 [expr {$node($net) - 0.25}] [expr {$y - 0.25}] [expr {$node($net) + 0.25}] [expr {$y + 0.25}]
    rect m4 0 [expr {$y - 0.15}] $node($net) [expr {$y + 0.15}]
}

# Run Y and YB out from their trunks to the right edge on the same tracks
foreach trunk [list $trunk_y $trunk_yb] y [list $track1 $track2] {
    via $trunk $y m3 m4
    rect m4 $trunk [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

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
# Label the ports in subcircuit order
set ylabel [expr {$yp + 1.2}]
set pins [list \
    A m4 0.25 $track1 AB m4 0.25 $track2 R m1 $node(R) $ylabel RB m1 $node(RB) $ylabel \
    SEL m1 $xsel $ylabel SELB m1 $xselb [expr {$ylabel + 0.5}] \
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

# Name the mux outputs and the dummy node, so the extracted netlist reads by net
foreach {name x y} [list M [expr {($node(M) + $input_y) / 2}] $ym MB [expr {($node(MB) + $input_yb) / 2}] $ymb \
    DA [expr {($node(DA) + $climb) / 2}] $yda] {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c m2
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
