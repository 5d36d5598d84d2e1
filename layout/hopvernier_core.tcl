# SIZES (um)
set unit_w 6;   set unit_l 6       ;# bottom device of a unit
set casc_w 6;   set casc_l 0.5     ;# cascode device of a unit
set b1_w 6;     set b1_l 6         ;# xb1, fits a unit place up to w 6.4, l 6
set pb_w 8;     set pb_l 1         ;# xpb
set pc_w 8;     set pc_l 1         ;# xpc
set nc_w 1;     set nc_l 4         ;# xnc
set element_w 1.5; set element_l 10  ;# fraction group bottom element
set element_pitch 2.3              ;# stacked elements, poly to poly
set switch_w 1; set switch_l 0.15  ;# fraction drain switch

set pitch_x 9.0                    ;# unit place; a column with a fraction place is wider
set pitch_y 14.0
set track_y0 8.6                   ;# first array track above a row origin
set track_pitch 0.7
set wire 0.32
set tail_s_wire 0.41               ;# slow tail track, wider to match the fast tail's extra metal
set tracks {vc vss iref vss tail_s vss tail_f vss}   ;# bottom up, a vss track beside every tail
set bus_order {vc iref vss tail}   ;# side buses, from the array outwards
set bus_w 1.0
set bus_pitch 1.6

# Role of each unit place, top row first: M master, S slow, F fast,
# B bias device xb1, D dummy, H the fraction group's fixed half and 4 to 0
# its switched weights (ratio4 to ratio0). Every role is point-symmetric
# about the centre place, which holds the 33rd fast unit, so the slow units
# and the whole fast units share the masters' centroid. The fraction places are
# paired about the centre as H and 4, 3 and 2, 1 and 0, so at ratio 16 the
# fast group's centroid stays on the centre too. B is paired with a dummy.
# The three columns that hold fraction places are wider, by as much as the
# element is longer than a unit's bottom device, and the units in them sit in
# the middle of their places, so the point symmetry holds.
# Each D is one xd line of the array's schematic (53).
set grid {
    DDDDDDDDDDDDDDDDDDD
    DDSFSFSFSFSFSFSFSDD
    DFFSFSFS13DSFSFSFSD
    DFSFMMMMHF4MMMMFSFD
    DSFSFSFSB20SFSFSFFD
    DDSFSFSFSFSFSFSFSDD
    DDDDDDDDDDDDDDDDDDD
}

# Fraction places: elements, series, cascode width, switch gate.
# Series chains run from the cascode at the bottom to vss at the top.
array set fraction {
    H {4 0 3 {}}
    4 {4 0 3 ratio4}
    3 {2 0 1.5 ratio3}
    2 {1 0 0.75 ratio2}
    1 {2 1 0.75 ratio1}
    0 {4 1 0.75 ratio0}
}
array set fraction_prefix {H xh 4 xr4 3 xr3 2 xr2 1 xr1 0 xr0}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a device by the lower left corner of its diffusion. The generator's
# bounding box holds the poly overhang below, and the nwell of a pfet.
proc mos {type name w l x y args} {
    if {$type eq "pfet_01v8"} {
        set x [expr {$x - 0.18}]
        set y [expr {$y - 0.31}]
    } else {
        set y [expr {$y - 0.13}]
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type} $name w $w l $l nf 1 guard 0 botc 0 {*}$args
}

# getcell puts the child's bounding box corner at the box, so place the
# child's origin by the corner's offset (h mirrors about the origin's x)
proc place {cell x y {orient ""}} {
    global corner
    lassign $corner($cell) x0 y0 x1
    set dx [expr {$orient eq "h" ? -$x1 : $x0}]
    box [expr {$x + $dx}]um [expr {$y + $y0}]um [expr {$x + $dx}]um [expr {$y + $y0}]um
    getcell $cell {*}$orient
}

proc note_corner {cell} {
    global corner
    box 0 0 1um 1um
    set scale [expr {1.0 / [lindex [box values] 2]}]
    select top cell
    set corner($cell) [lmap v [box values] {expr {$v * $scale}}]
}

# a labelled pin of the cell being edited, in um
proc pin_box {name} {
    box 0 0 1um 1um
    set scale [expr {1.0 / [lindex [box values] 2]}]
    findlabel $name
    return [lmap v [box values] {expr {$v * $scale}}]
}

# Magic checks a cell's own paint without its children, so a via landing on a
# child's stub carries its own piece of metal1.
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
}

# via stack from metal lo to metal hi (1 to 4)
proc stack {x y lo hi} {
    set pad {0 0.3 0.3 0.4 0.4}
    set cut {0 0.13 0.16 0.2}
    set metal {0 m1 m2 m3 m4}
    set via {0 via1 via2 via3}
    for {set k $lo} {$k <= $hi} {incr k} {
        set p [lindex $pad $k]
        rect [lindex $metal $k] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        if {$k < $hi} {
            set c [lindex $cut $k]
            rect [lindex $via $k] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
    }
}

proc tap {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect ${type}c [expr {$x1 + 0.15}] [expr {$y1 + 0.08}] [expr {$x2 - 0.15}] [expr {$y2 - 0.08}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.08}] [expr {$x2 - 0.15}] [expr {$y2 - 0.08}]
    rect m1 [expr {$x1 - 0.2}] $y1 [expr {$x2 + 0.2}] $y2
}

# Terminals of a device whose diffusion starts at (x, y): source strip,
# drain strip, gate contact (each x1 x2 y1 y2). The gate span is the part
# that the nfet and the pfet contacts share, the pfet's sitting 0.045 higher.
proc pins {w l x y} {
    set right [expr {$x + $l + 0.58}]
    set mid [expr {$x + $l / 2.0 + 0.29}]
    return [list \
        [list [expr {$x + 0.03}] [expr {$x + 0.26}] $y [expr {$y + $w}]] \
        [list [expr {$right - 0.26}] [expr {$right - 0.03}] $y [expr {$y + $w}]] \
        [list [expr {$mid - $l / 2.0 + 0.02}] [expr {$mid + $l / 2.0 - 0.02}] \
            [expr {$y + $w + 0.21}] [expr {$y + $w + 0.39}]]]
}

# CASCODE UNIT
# Origin at the lower left of the unit place, diffusion from y 1.6 up. The
# gate and drain stubs end at the iref track and the cascode gate stub at
# the vc track. The array carries a stub on to a higher track where its
# role lands it there.
set xb [expr {0.51 + $unit_l / 2.0 + 0.29}]                   ;# bottom device centre
set xc [expr {$xb + ($unit_l + $casc_l) / 2.0 + 1.08}]        ;# cascode centre
array set stub_x [list g $xb c $xc d [expr {$xc + 0.55}] f [expr {$xc - 0.425}]]

# fraction place: the same columns, moved apart by the longer element
set fraction_xb [expr {0.51 + $element_l / 2.0 + 0.29}]
set fraction_xc [expr {$fraction_xb + ($element_l + $casc_l) / 2.0 + 1.08}]
set wide_x [expr {$pitch_x + $fraction_xc - $xc}]
array set fraction_stub_x [list g $fraction_xb c $fraction_xc \
    d [expr {$fraction_xc + 0.55}] f [expr {$fraction_xc - 0.425}]]

proc track_mid {net} {
    global tracks track_y0 track_pitch wire
    return [expr {$track_y0 + $track_pitch * [lsearch $tracks $net] + $wire / 2.0}]
}

array set stub_top [list g [expr {[track_mid iref] + $wire / 2}] c [expr {[track_mid vc] + $wire / 2}]]
set stub_top(d) $stub_top(g)
# Both tails' drain stubs run to the higher tail track, so slow and fast
# units carry the same metal.
set tail_top [expr {max([track_mid tail_s], [track_mid tail_f]) + $wire / 2}]

proc draw_unit {name w l cascode} {
    global xb xc wire casc_w casc_l stub_top
    load $name
    set h [expr {$wire / 2}]
    set x [expr {$xb - $l / 2.0 - 0.29}]
    mos nfet_01v8 ${name}_b $w $l $x 1.6
    lassign [pins $w $l $x 1.6] source drain gate
    rect m1 [lindex $source 0] 0.1 [lindex $source 1] [expr {1.6 + $w / 2.0}]
    rect m1 [expr {$xb - $h}] [lindex $gate 2] [expr {$xb + $h}] $stub_top(g)
    if {$cascode} {
        set x [expr {$xc - $casc_l / 2.0 - 0.29}]
        mos nfet_01v8 ${name}_c $casc_w $casc_l $x 1.6
        lassign [pins $casc_w $casc_l $x 1.6] csource cdrain cgate
        rect m1 [lindex $drain 0] 1.6 [lindex $csource 1] [expr {1.6 + min($w, $casc_w)}]
        rect m1 [expr {$xc - $h}] [lindex $cgate 2] [expr {$xc + $h}] $stub_top(c)
        rect m1 [expr {$xc + 0.39}] 2.0 [expr {$xc + 0.71}] $stub_top(d)
    } else {
        # xb1 has no cascode, its drain runs over to a landing for the exit via
        rect m1 [lindex $drain 0] 1.6 [expr {$xc + 0.71}] [expr {1.6 + $w}]
        rect m1 [expr {$xc + 0.39}] 2.0 [expr {$xc + 0.71}] 3.0
    }
    note_corner $name
}

# FRACTION PLACES
# The elements are stacked in the bottom device's column, the cascode and
# the switch in the cascode's column. Element strips join on metal1 lines
# outside the gate contacts, the cascode gate reaches the vc track on
# metal2 and the switch gate leaves on metal3. A stack of four runs on under
# the lowest tracks, which only metal2 crosses. Returns the metal3 exit.
proc draw_fraction {role} {
    global fraction fraction_prefix fraction_xb fraction_xc wide_x wire stub_top tail_top track_y0
    global element_w element_l element_pitch switch_w switch_l casc_l
    lassign $fraction($role) count series cw gate
    set prefix $fraction_prefix($role)
    set name hopvernier_fraction_$role
    load $name
    set h [expr {$wire / 2}]
    set xb $fraction_xb
    set xc $fraction_xc
    set ex [expr {$xb - $element_l / 2.0 - 0.29}]
    set top_y [expr {1.6 + ($count - 1) * $element_pitch}]

    # ELEMENTS
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {1.6 + $k * $element_pitch}]
        mos nfet_01v8 ${prefix}_[expr {$k + 1}] $element_w $element_l $ex $y
        lassign [pins $element_w $element_l $ex $y] source drain
        set strip(L) $source
        set strip(R) $drain
        set line(L) [list [expr {$ex - 0.34}] [expr {$ex - 0.11}]]
        set line(R) [list [expr {[lindex $drain 1] + 0.14}] [expr {[lindex $drain 1] + 0.37}]]
        foreach side {L R} {
            set xs [concat [lrange $strip($side) 0 1] $line($side)]
            rect m1 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + $element_w}]
        }
    }
    set top_strip $strip(R)
    set y1 [expr {$top_y + $element_w}]
    if {!$series} {
        rect m1 [lindex $line(L) 0] 0.1 [lindex $line(L) 1] $y1
        if {$count > 1} {rect m1 [lindex $line(R) 0] 1.6 [lindex $line(R) 1] $y1}
    } else {
        if {$count % 2} {error "$name: a series chain needs an even count"}
        # joint k joins elements k-1 and k, on the left for odd k
        for {set k 1} {$k < $count} {incr k} {
            set side [expr {$k % 2 ? "L" : "R"}]
            set ya [expr {1.6 + ($k - 1) * $element_pitch}]
            set yb [expr {1.6 + $k * $element_pitch + $element_w}]
            rect m1 [lindex $line($side) 0] $ya [lindex $line($side) 1] $yb
        }
        # The top element's right strip goes to vss: on the vss track above
        # it where the stack reaches that far, because a metal2 drop to the
        # rail would cross the vc track, and otherwise down to the rail.
        set sx [expr {([lindex $top_strip 0] + [lindex $top_strip 1]) / 2.0}]
        set vy [track_mid vss]
        if {$vy - 0.3 >= $top_y && $vy + 0.3 <= $y1} {
            via1 $sx $vy
        } else {
            set sy [expr {$top_y + $element_w / 2.0}]
            set vx [expr {[lindex $line(R) 0] + 0.1}]
            via1 $sx $sy
            rect m2 [expr {$sx - 0.19}] [expr {$sy - $h}] [expr {$vx + $h}] [expr {$sy + $h}]
            rect m2 [expr {$vx - $h}] 0.05 [expr {$vx + $h}] [expr {$sy + $h}]
            via1 $vx 0.35
        }
    }
    rect m1 [expr {$xb - $h}] [expr {1.6 + $element_w + 0.21}] [expr {$xb + $h}] $stub_top(g)

    # CASCODE
    set cx [expr {$xc - $casc_l / 2.0 - 0.29}]
    mos nfet_01v8 ${prefix}c $cw $casc_l $cx 1.6
    lassign [pins $cw $casc_l $cx 1.6] csource cdrain cgate
    set first [pins $element_w $element_l $ex 1.6]
    rect m1 [lindex $first 1 0] 1.6 [lindex $csource 1] [expr {1.6 + min($element_w, $cw)}]
    if {$gate eq {}} {
        rect m1 [expr {$xc - $h}] [lindex $cgate 2] [expr {$xc + $h}] $stub_top(c)
        rect m1 [expr {$xc + 0.39}] 2.0 [expr {$xc + 0.71}] $tail_top
        note_corner $name
        return {}
    }

    # SWITCH
    set ys [expr {1.6 + $cw + 0.78}]
    set sx [expr {$xc - $switch_l / 2.0 - 0.29}]
    mos nfet_01v8 ${prefix}s $switch_w $switch_l $sx $ys
    lassign [pins $switch_w $switch_l $sx $ys] ssource sdrain sgate
    set ytop [expr {$ys + $switch_w}]
    rect m1 [expr {$xc + 0.42}] 1.6 [expr {$xc + 0.65}] $ytop
    rect m1 [lindex $sdrain 0] $ys [expr {$xc + 0.65}] $ytop
    rect m1 [expr {[lindex $ssource 0] - 0.205}] $ys [expr {[lindex $ssource 0] + 0.025}] $tail_top

    # cascode gate to the vc track
    set yg [expr {1.6 + $cw + 0.30}]
    rect m1 [expr {$xc - 0.25}] [expr {$yg - $h}] [expr {$xc + 0.25}] [expr {$yg + $h}]
    rect via1 [expr {$xc - 0.13}] [expr {$yg - 0.13}] [expr {$xc + 0.13}] [expr {$yg + 0.13}]
    set jog [expr {$wide_x - 0.16}]
    rect m2 [expr {$xc - 0.25}] [expr {$yg - $h}] [expr {$jog + 0.32}] [expr {$yg + $h}]
    rect m2 $jog [expr {$yg - $h}] [expr {$jog + 0.32}] [expr {$track_y0 + $h}]

    # switch gate up to its metal3 exit
    set xs [expr {$xc + 0.25}]
    set yx [expr {$ytop + 0.5}]
    rect m1 [expr {$xc - 0.145}] [expr {$ytop + 0.16}] [expr {$xc + 0.145}] $yx
    stack $xs $yx 1 3
    note_corner $name
    return [list $xs $yx]
}

# MIRROR ARRAY
# Returns the bias and cascode gate exits at the bottom edge, the bus x of
# each side (in bus_order), the array's left and right edges and the ratio
# exits at the bottom edge.
proc draw_array {} {
    global grid tracks track_y0 track_pitch bus_order bus_w bus_pitch
    global pitch_x pitch_y wire tail_s_wire stub_x unit_w unit_l b1_w b1_l
    global fraction fraction_stub_x wide_x stub_top tail_top xc
    draw_unit hopvernier_unit $unit_w $unit_l 1
    draw_unit hopvernier_bias_device $b1_w $b1_l 0
    foreach role [array names fraction] {set exit($role) [draw_fraction $role]}
    load hopvernier_mirror_array

    set rows [lreverse $grid]
    set columns [string length [lindex $rows 0]]

    # column origins, and the margin of a unit in a wide column
    set column_x {}
    set column_pad {}
    set width 0
    for {set c 0} {$c < $columns} {incr c} {
        set pitch $pitch_x
        foreach row $rows {
            if {[info exists fraction([string index $row $c])]} {set pitch $wide_x}
        }
        lappend column_x $width
        lappend column_pad [expr {($pitch - $pitch_x) / 2.0}]
        set width [expr {$width + $pitch}]
    }
    set height [expr {[llength $rows] * $pitch_y}]
    set h [expr {$wire / 2}]
    set left [expr {-[llength $bus_order] * $bus_pitch - 0.6}]
    set right [expr {$width - $left}]

    # track of each stub, by role
    array set land {
        M {g iref c vc d iref}
        S {g iref c vc d tail_s}
        F {g iref c vc d tail_f}
        D {g vss c vss d vss}
        B {g iref}
        H {g iref c vc d tail_f}
    }
    foreach role {4 3 2 1 0} {set land($role) {g iref f tail_f}}

    foreach side {-1 1} edge [list 0 $width] {
        set k 0
        foreach net $bus_order {
            set bus($side,$net) [expr {$edge + $side * (0.6 + $bus_pitch * $k + $bus_w / 2)}]
            incr k
        }
    }

    set ratio_exits {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set y0 [expr {$r * $pitch_y}]
        set row [lindex $rows $r]

        # vss rail on a substrate tap
        tap ptap [expr {$left + 0.3}] [expr {$y0 + 0.1}] [expr {$right - 0.3}] [expr {$y0 + 0.6}]

        # tracks, a net landing on its lowest one
        array unset tracky
        set vss_tracks {}
        for {set i 0} {$i < [llength $tracks]} {incr i} {
            set name [lindex $tracks $i]
            set ty [expr {$y0 + $track_y0 + $track_pitch * $i + $h}]
            set th [expr {$name eq "tail_s" ? $tail_s_wire / 2 : $h}]
            rect m2 $left [expr {$ty - $th}] $right [expr {$ty + $th}]
            if {![info exists tracky($name)]} {set tracky($name) $ty}
            if {$name eq "vss"} {lappend vss_tracks $ty}
        }

        for {set c 0} {$c < $columns} {incr c} {
            set role [string index $row $c]
            set x0 [lindex $column_x $c]
            if {![info exists fraction($role)]} {set x0 [expr {$x0 + [lindex $column_pad $c]}]}
            if {$role eq "B"} {
                place hopvernier_bias_device $x0 $y0
                set bias_drain [list [expr {$x0 + $stub_x(d)}] [expr {$y0 + 2.6}]]
            } elseif {[info exists fraction($role)]} {
                place hopvernier_fraction_$role $x0 $y0
            } else {
                place hopvernier_unit $x0 $y0
            }
            foreach {stub net} $land($role) {
                set x [expr {$x0 + $stub_x($stub)}]
                if {[info exists fraction($role)]} {set x [expr {$x0 + $fraction_stub_x($stub)}]}
                set drawn [expr {[info exists fraction($role)] && $stub in {d f} ? $tail_top : $stub_top($stub)}]
                set top [expr {$tracky($net) - $y0 + $h}]
                if {$net in {tail_s tail_f}} {set top $tail_top}
                if {$top > $drawn} {
                    rect m1 [expr {$x - $h}] [expr {$y0 + $drawn - 0.1}] [expr {$x + $h}] [expr {$y0 + $top}]
                }
                via1 $x $tracky($net)
            }

            # ratio gate down to the bottom edge, clear of the places below
            if {[info exists exit($role)] && $exit($role) ne {}} {
                lassign $exit($role) ex ey
                set x [expr {$x0 + $ex}]
                set y [expr {$y0 + $ey}]
                set below 0
                for {set k 0} {$k < $r} {incr k} {
                    set other [string index [lindex $rows $k] $c]
                    if {$other eq "B" || [info exists fraction($other)]} {set below 1}
                }
                if {$below} {
                    set x [expr {$x0 + 6.8}]
                    rect m3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x0 + $ex}] [expr {$y + 0.4}]
                }
                rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
                lappend ratio_exits [lindex $fraction($role) 3] $x
            }
        }

        # row ends onto the side buses
        foreach side {-1 1} tail {tail_s tail_f} {
            foreach net {vc iref} {via2 $bus($side,$net) $tracky($net)}
            via2 $bus($side,tail) $tracky($tail)
            set bx $bus($side,vss)
            set ry [expr {$y0 + 0.35}]
            via1 $bx $ry
            rect m2 [expr {$bx - 0.3}] [expr {$ry - 0.25}] [expr {$bx + 0.3}] [expr {$ry + 0.25}]
            via2 $bx $ry
            foreach ty $vss_tracks {via2 $bx $ty}
        }
    }

    foreach key [array names bus] {
        set bx $bus($key)
        rect m3 [expr {$bx - $bus_w / 2}] 0 [expr {$bx + $bus_w / 2}] $height
    }

    # bias drain and cascode gate leave through the bottom edge
    lassign $bias_drain bx by
    via1 $bx $by
    rect m2 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
    via2 $bx $by
    rect m3 [expr {$bx - 0.3}] 0 [expr {$bx + 0.3}] [expr {$by + 0.3}]
    set vx [expr {$bx + 1.5}]
    set vy [expr {$track_y0 + $h}]
    via2 $vx $vy
    rect m3 [expr {$vx - 0.3}] 0 [expr {$vx + 0.3}] [expr {$vy + 0.3}]

    note_corner hopvernier_mirror_array
    set buses {}
    foreach side {-1 1} {
        foreach net $bus_order {lappend buses $bus($side,$net)}
    }
    return [list $bx $vx $buses $left $right $ratio_exits]
}

# CASCODE BIAS
# xnc on a vss tap, xpb and xpc in one well on a vdd tap. Two tracks above
# (bias, vc) carry the nets to the array's exits. Returns the cell width, the
# track heights, and the vss and vdd rail spans.
proc draw_bias {} {
    global pb_w pb_l pc_w pc_l nc_w nc_l wire
    load hopvernier_bias
    set h [expr {$wire / 2}]
    set top [expr {1.6 + max($pb_w, $pc_w, $nc_w) + 0.39}]
    set bias_y [expr {$top + 0.6 + $h}]
    set vc_y [expr {$bias_y + 0.7}]
    set stub_top [expr {$vc_y + $h}]

    set x_nc 0.5
    set nc_right [expr {$x_nc + $nc_l + 0.58}]
    set well [expr {$nc_right + 1.0}]
    set x_pb [expr {$well + 1.0}]
    set x_pc [expr {$x_pb + $pb_l + 0.58 + 1.5}]
    set width [expr {$x_pc + $pc_l + 0.58 + 1.8}]

    mos nfet_01v8 xnc $nc_w $nc_l $x_nc 1.6
    mos pfet_01v8 xpb $pb_w $pb_l $x_pb 1.6
    mos pfet_01v8 xpc $pc_w $pc_l $x_pc 1.6
    rect nwell $well -0.2 $width [expr {$stub_top + 0.2}]

    tap ptap 0.3 0.1 [expr {$well - 0.6}] 0.6
    tap ntap [expr {$well + 0.5}] 0.1 [expr {$width - 0.5}] 0.6

    foreach {name w l x track} [list xnc $nc_w $nc_l $x_nc $vc_y \
            xpb $pb_w $pb_l $x_pb $bias_y xpc $pc_w $pc_l $x_pc $bias_y] {
        lassign [pins $w $l $x 1.6] source drain gate
        set gx [expr {([lindex $gate 0] + [lindex $gate 1]) / 2}]
        rect m1 [lindex $source 0] 0.1 [lindex $source 1] [expr {1.6 + $w / 2.0}]
        rect m1 [expr {$gx - $h}] [lindex $gate 2] [expr {$gx + $h}] $stub_top
        via1 $gx $track
        if {$name ne "xpc"} {
            # diode: drain strip up to the gate contact
            rect m1 [expr {[lindex $drain 1] - 0.5}] [expr {1.6 + $w / 2.0}] [lindex $drain 1] [lindex $gate 3]
        } else {
            set dx [expr {[lindex $drain 1] + 0.7}]
            rect m1 [lindex $drain 0] 1.8 [expr {$dx + $h}] [expr {1.8 + $wire}]
            rect m1 [expr {$dx - $h}] 1.8 [expr {$dx + $h}] $stub_top
            via1 $dx $vc_y
        }
    }
    rect m2 0 [expr {$bias_y - $h}] $width [expr {$bias_y + $h}]
    rect m2 0 [expr {$vc_y - $h}] $width [expr {$vc_y + $h}]
    note_corner hopvernier_bias
    return [list $width $bias_y $vc_y [list 0.1 [expr {$well - 0.4}]] \
        [list [expr {$well + 0.3}] [expr {$width - 0.3}]]]
}

# ROW BUILDER
# Both cells are one row of pfets over one row of nfets with a channel
# between them. Gate contacts face the channel. A diffusion stripe runs
# straight out to its rail or jogs into a metal1 line in the channel, and a
# metal2 track at a fixed row joins the lines of one net. Rows are assigned
# by hand; row_finish stops on two nets that meet on a row or at one x.

set row_grid 0.005
set row_pitch 0.7        ;# track pitch
set row_pad 0.19         ;# half size of a via1 landing

proc to_um {value} {
    global row_grid
    return [format %.3fum [expr {round($value / $row_grid) * $row_grid}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [to_um $x0] [to_um $y0] [to_um $x1] [to_um $y1]
    paint $layer
}

proc via1_at {x y} {
    global row_pad
    paint_box metal1 [expr {$x - $row_pad}] [expr {$y - $row_pad}] [expr {$x + $row_pad}] [expr {$y + $row_pad}]
    paint_box metal2 [expr {$x - $row_pad}] [expr {$y - $row_pad}] [expr {$x + $row_pad}] [expr {$y + $row_pad}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# rails: {net y0 y1 x0 x1}, rows: {net row ...}
# chtaps: tap strips along both sides of the channel, for devices too tall
# for the rail taps alone (latch-up distance 15 um)
proc row_begin {cell rails rows nmax pmax {chtaps 0}} {
    global builder row_pitch
    load $cell
    array unset builder
    set builder(cell) $cell
    set builder(chtaps) $chtaps
    set builder(rails) $rails
    set builder(rows) $rows
    set builder(across) {}
    set builder(lines) {}
    set builder(pins) {}
    set top 0
    foreach rail $rails {
        lassign $rail net y0 y1
        if {$y1 > $top} {set top $y1}
    }
    set nrows 0
    foreach {net row} $rows {
        if {$row + 1 > $nrows} {set nrows [expr {$row + 1}]}
    }
    set builder(ynt) [expr {$top + 0.6 + $nmax}]
    set builder(ypb) [expr {$builder(ynt) + 2.0 + ($nrows - 1) * $row_pitch}]
    set builder(yvdd) [expr {$builder(ypb) + $pmax + 0.6}]
    lappend builder(rails) [list vdd $builder(yvdd) [expr {$builder(yvdd) + 1.0}]]
}

proc track_y {net} {
    global builder row_pitch
    if {![dict exists $builder(rows) $net]} {error "$builder(cell): net $net has no row"}
    return [expr {$builder(ypb) - 1.0 - [dict get $builder(rows) $net] * $row_pitch}]
}

proc rail_of {net} {
    global builder
    foreach rail $builder(rails) {
        if {[lindex $rail 0] eq $net} {return $rail}
    }
    return {}
}

# a line from the device side (p from above, n from below) to its row
proc add_line {net x side {kind gate}} {
    global builder
    lappend builder(lines) [list $net $x $side $kind [expr {$net in $builder(across)}]]
}

proc add_feed {net x} {
    global builder
    lappend builder(lines) [list $net $x feed stripe 0]
}

# The diffusion edge lies on the channel side; left and right name the nets
# of the two stripes.
proc place_device {side name w l x gate left right} {
    global builder
    set half [expr {$l / 2.0}]
    set stripe [expr {$half + 0.145}]
    if {$side eq "p"} {
        box [to_um [expr {$x - $half - 0.47}]] [to_um [expr {$builder(ypb) - 0.5}]] [to_um [expr {$x - $half - 0.47}]] [to_um [expr {$builder(ypb) - 0.5}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1
        set edge $builder(ypb)
        set far [expr {$builder(ypb) + $w}]
        set sign 1
    } else {
        box [to_um [expr {$x - $half - 0.29}]] [to_um [expr {$builder(ynt) - $w - 0.13}]] [to_um [expr {$x - $half - 0.29}]] [to_um [expr {$builder(ynt) - $w - 0.13}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 1 botc 0
        set edge $builder(ynt)
        set far [expr {$builder(ynt) - $w}]
        set sign -1
    }
    add_line $gate $x $side
    foreach net [list $left $right] dir {-1 1} {
        set xs [expr {$x + $dir * $stripe}]
        set rail [rail_of $net]
        if {$rail ne {}} {
            # straight out to the rail
            set ry [expr {$sign > 0 ? [lindex $rail 1] : [lindex $rail 2]}]
            paint_box metal1 [expr {$xs - 0.115}] [expr {min($far, $ry)}] [expr {$xs + 0.115}] [expr {max($far, $ry)}]
            if {$builder(chtaps) && $w > 5 && $net eq [expr {$sign > 0 ? "vdd" : "vss"}]} {
                # and back to the channel tap
                set xl [expr {$xs + $dir * 0.46}]
                set yt [expr {$edge - $sign * 1.0}]
                set ya [expr {$yt - $sign * 0.2}]
                set yb [expr {$edge + $sign * 0.15}]
                paint_box metal1 [expr {min($xs, $xl) - 0.115}] [expr {min($edge, $edge + $sign * 0.3)}] [expr {max($xs, $xl) + 0.115}] [expr {max($edge, $edge + $sign * 0.3)}]
                paint_box metal1 [expr {$xl - 0.115}] [expr {min($ya, $yb)}] [expr {$xl + 0.115}] [expr {max($ya, $yb)}]
                paint_box viali [expr {$xl - 0.085}] [expr {$yt - 0.085}] [expr {$xl + 0.085}] [expr {$yt + 0.085}]
            }
        } else {
            set xl [expr {$xs + $dir * 0.46}]
            paint_box metal1 [expr {min($xs, $xl) - 0.115}] [expr {min($edge, $edge + $sign * 0.3)}] [expr {max($xs, $xl) + 0.115}] [expr {max($edge, $edge + $sign * 0.3)}]
            add_line $net $xl $side stripe
        }
    }
}

# across: nets whose lines here cross the whole channel
proc place_column {x pdev ndev {across {}}} {
    global builder
    set builder(across) $across
    if {$pdev ne {}} {place_device p {*}[lrange $pdev 0 1] [lindex $pdev 2] $x {*}[lrange $pdev 3 end]}
    if {$ndev ne {}} {place_device n {*}[lrange $ndev 0 1] [lindex $ndev 2] $x {*}[lrange $ndev 3 end]}
    set builder(across) {}
}

proc label_pin {net layer x0 y0 x1 y1} {
    global builder
    box [to_um $x0] [to_um $y0] [to_um $x1] [to_um $y1]
    label $net c $layer
    port make
    lappend builder(pins) [list $net $layer $x0 $y0 $x1 $y1]
}

proc tap_strip {type x0 x1 y0 y1 {mcon 1}} {
    set diff [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set yc [expr {($y0 + $y1) / 2.0}]
    paint_box $diff $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    paint_box locali [expr {$x0 + 0.05}] [expr {$yc - 0.25}] [expr {$x1 - 0.05}] [expr {$yc + 0.25}]
    paint_box $cont [expr {$x0 + 0.13}] [expr {$yc - 0.085}] [expr {$x1 - 0.13}] [expr {$yc + 0.085}]
    if {$mcon} {
        paint_box viali [expr {$x0 + 0.13}] [expr {$yc - 0.085}] [expr {$x1 - 0.13}] [expr {$yc + 0.085}]
    }
}

# spans: {net x0 x1 ...} widens a net's track
proc row_finish {x0 x1 {spans {}}} {
    global builder row_pad
    # CHANNEL LINES
    set segs {}
    foreach line $builder(lines) {
        lassign $line net x side kind across
        set inset [expr {$kind eq "gate" ? -0.3 : 0.3}]
        set ylo [expr {$builder(ynt) - $inset}]
        set yhi [expr {$builder(ypb) + $inset}]
        set yt [track_y $net]
        if {$across} {
            set ya $ylo; set yb $yhi
        } elseif {$side eq "p"} {
            set ya [expr {$yt - $row_pad}]; set yb $yhi
        } elseif {$side eq "n"} {
            set ya $ylo; set yb [expr {$yt + $row_pad}]
        } else {
            set ya [lindex [rail_of $net] 1]; set yb [expr {$yt + $row_pad}]
        }
        foreach other $segs {
            lassign $other onet ox oya oyb
            set dx [expr {abs($ox - $x)}]
            if {$oya >= $yb || $ya >= $oyb || $dx < 0.001 && $onet eq $net} continue
            if {$onet eq $net && $dx >= 0.37 && $dx < 0.52} {
                # same net, landings too close: merge them
                set yt [track_y $net]
                paint_box metal1 [expr {min($x, $ox)}] [expr {$yt - $row_pad}] [expr {max($x, $ox)}] [expr {$yt + $row_pad}]
            } elseif {$dx < 0.52} {
                error "$builder(cell): lines of $net and $onet meet at x $x"
            }
        }
        lappend segs [list $net $x $ya $yb]
        paint_box metal1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb
    }

    # TRACKS
    set extent {}
    foreach seg $segs {
        lassign $seg net x
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] a b
            dict set extent $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    foreach {net a b} $spans {
        lassign [dict get $extent $net] c d
        dict set extent $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    }
    set placed {}
    dict for {net ab} $extent {
        lassign $ab a b
        set a [expr {$a - $row_pad}]
        set b [expr {$b + $row_pad}]
        set row [dict get $builder(rows) $net]
        foreach other $placed {
            lassign $other onet orow oa ob
            if {$orow == $row && $a < $ob + 0.14 && $oa < $b + 0.14} {
                error "$builder(cell): tracks of $net and $onet share row $row"
            }
        }
        lappend placed [list $net $row $a $b]
        set yt [track_y $net]
        paint_box metal2 $a [expr {$yt - $row_pad}] $b [expr {$yt + $row_pad}]
        set builder(track,$net) [list $a [expr {$yt - $row_pad}] $b [expr {$yt + $row_pad}]]
    }
    foreach seg $segs {
        lassign $seg net x
        via1_at $x [track_y $net]
    }

    # RAILS AND TAPS
    foreach rail $builder(rails) {
        lassign $rail net y0 y1 a b
        if {$a eq {}} {set a $x0; set b $x1}
        paint_box metal1 $a $y0 $b $y1
    }
    set vss [rail_of vss]
    tap_strip p [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] [lindex $vss 1] [lindex $vss 2]
    set vdd [rail_of vdd]
    tap_strip n [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] [lindex $vdd 1] [lindex $vdd 2]
    set wellbot [expr {$builder(ypb) - 0.5}]
    if {$builder(chtaps)} {
        tap_strip n [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] [expr {$builder(ypb) - 1.2}] [expr {$builder(ypb) - 0.8}] 0
        tap_strip p [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] [expr {$builder(ynt) + 0.8}] [expr {$builder(ynt) + 1.2}] 0
        set wellbot [expr {$builder(ypb) - 1.5}]
    }
    paint_box nwell $x0 $wellbot $x1 [expr {[lindex $vdd 2] + 0.4}]
    set builder(vdd) [list $x0 [lindex $vdd 1] $x1 [lindex $vdd 2]]
    set builder(vss) [list $x0 [lindex $vss 1] $x1 [lindex $vss 2]]
}

# RING
# The stages are placed in the order 1 5 2 4 3, so that no node spans more
# than two stage pitches. Every node gets the same wiring: a full height
# input line and output line, a track of one common length between vss
# shields, and a tap line down to the n5 row. Two taps feed the output
# buffers and three end in free slots.
set ring_w 13                  ;# ring switch width, sets the node charge

# The output buffer's N0 pulls o1 to vss while n5 is high, so o1 starts
# every rising edge from vss, the first one after a launch included.
set block(buffer) {
    {{}                     {N0 0.42 0.5 N vss A}}
    {{P1 4 0.15 N vdd A}    {N1 4 1 vg vss A}}
    {{}                     {N4 2 1 vg vss A}}
    {{P2 1 0.15 A vdd B}    {N2 0.5 0.15 A vss B}}
    {{P3 2 0.15 B vdd Y}    {N3 1 0.15 B vss Y}}
}
# The late tap keeps its pull-up as n2's load. Its former sinks stay drawn,
# so the columns keep their spacing, but with every terminal on l1 they carry
# no current, and l1 stays high once n2 has fallen.
set block(late) {
    {{P1 4 0.15 N vdd A}    {N1 4 1 A A A}}
    {{}                     {N4 2 1 A A A}}
    {{P2 1 0.15 A vdd B}    {N2 0.5 0.15 A vss B}}
    {{P3 2 0.15 B vdd Y}    {N3 1 0.15 B vss Y}}
}

proc draw_ring {} {
    global builder ring_w
    set rows {en 0 k1 0 n1 2 n2 4 n3 6 n4 8 n5 10 x1 12 tail 12 vg 13
              o1 14 o2 14 out 14 l1 14 l2 14 late 14}
    set feed 0.6
    set pitch 2.8
    set slot 1.36                 ;# free column beside each stage
    set outbuf [block_cols buffer {} {N0 xbd P1 xbp N1 xbn N4 xbm P2 xip2 N2 xin2 P3 xip3 N3 xin3
                                      N n5 A o1 B o2 Y out}]
    set latebuf [block_cols late {} {P1 xlp N1 xln N4 xlm P2 xlp2 N2 xln2 P3 xlp3 N3 xln3
                                       N n2 A l1 B l2 Y late}]
    lassign [pack_columns $outbuf] xs right left
    set inner [expr {$feed + 0.6 + $left + [lindex $xs end] + $right}]
    set c0 [expr {$inner + 0.64}]
    set c1 [expr {$c0 + $slot}]
    foreach i {1 5 2 4 3} k {0 1 2 3 4} {set stage($i) [expr {$c1 + $k * $pitch}]}
    set late [expr {$stage(3) + $pitch}]
    lassign [pack_columns $latebuf] xs right left
    set c6 [expr {$late + [lindex $xs end] + 2.4}]
    set c7 [expr {$c6 + 2.0}]
    set x1 [expr {$c7 + 1.3}]

    set rails [list {vss 0 1.0} [list tail 1.4 2.4 [expr {$c0 - 0.4}] [expr {$stage(3) + $slot + 0.3}]]]
    row_begin hopvernier_ring $rails $rows $ring_w $ring_w 1

    # LAUNCH STAGE
    place_column $c0 {} [list xne $ring_w 0.15 en tail x1]
    place_column $stage(1) [list xpa $ring_w 0.15 n5 vdd n1] [list xna $ring_w 0.15 n5 x1 n1] {n5 n1}
    place_column [expr {$stage(1) + $slot}] {xpe 1 0.15 en n1 vdd} {}

    # INVERTERS
    for {set i 2} {$i <= 5} {incr i} {
        set in n[expr {$i - 1}]
        place_column $stage($i) [list xp$i $ring_w 0.15 $in vdd n$i] [list xn$i $ring_w 0.15 $in tail n$i] [list $in n$i]
    }
    add_feed tail [expr {$stage(3) + $slot}]

    # OUTPUT BUFFERS
    place_cols $outbuf $inner -1
    place_cols $latebuf [expr {$late - 0.805}] 1

    # TAIL KEEPER
    place_column $c6 [list xk1 $ring_w 0.15 en vdd k1] {}
    place_column $c7 [list xk2 $ring_w 0.15 tail k1 tail] {}

    # DUMMY TAPS
    set taps $late
    foreach x [list $stage(5) $stage(4) $stage(2)] net {n1 n3 n4} {
        add_line $net [expr {$x + $slot}] p
        lappend taps [expr {$x + $slot}]
    }
    foreach x $taps {
        paint_box metal1 [expr {$x - 0.115}] [expr {[track_y n5] - 0.19}] [expr {$x + 0.115}] [track_y n1]
    }

    # NODE TRACKS
    # each as long as the longest, centred on its own span
    set span {}
    foreach line $builder(lines) {
        lassign $line net x
        if {![regexp {^n[1-5]$} $net]} continue
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set longest 0
    dict for {net ab} $span {
        lassign $ab a b
        if {$b - $a > $longest} {set longest [expr {$b - $a}]}
    }
    set spans {}
    set shield [list $feed $feed]
    dict for {net ab} $span {
        lassign $ab a b
        set grow [expr {($longest - ($b - $a)) / 2.0}]
        lappend spans $net [expr {$a - $grow}] [expr {$b + $grow}]
        set shield [list $feed [expr {max([lindex $shield 1], $b + $grow)}]]
    }
    lappend spans vg 0.3 $late out 0.3 0.3 late [expr {$x1 - 0.3}] [expr {$x1 - 0.3}] en 0.3 $c0
    row_finish 0 $x1 $spans
    shield_rows {1 3 5 7 9 11} {*}$shield
    ring_pins $x1
}

# vss tracks between the node tracks, fed from the vss rail at x0
proc shield_rows {rows x0 x1} {
    global builder row_pitch
    set top [expr {$builder(ypb) - 1.0 - [lindex $rows 0] * $row_pitch}]
    paint_box metal1 [expr {$x0 - 0.115}] [lindex [rail_of vss] 2] [expr {$x0 + 0.115}] $top
    foreach row $rows {
        set y [expr {$builder(ypb) - 1.0 - $row * $row_pitch}]
        paint_box metal2 [expr {$x0 - 0.19}] [expr {$y - 0.19}] [expr {$x1 + 0.19}] [expr {$y + 0.19}]
        via1_at $x0 $y
    }
    set yt [expr {$builder(ynt) + 1.0}]
    paint_box viali [expr {$x0 - 0.085}] [expr {$yt - 0.085}] [expr {$x0 + 0.085}] [expr {$yt + 0.085}]
}

proc ring_pins {x1} {
    global builder
    label_pin vdd metal1 {*}$builder(vdd)
    label_pin vss metal1 {*}$builder(vss)
    set tail [rail_of tail]
    label_pin tail metal1 [lindex $tail 3] [lindex $tail 1] [lindex $tail 4] [lindex $tail 2]
    foreach net {en vg out late} {label_pin $net metal2 {*}$builder(track,$net)}
}

# LAUNCH
# A block is a list of columns {pfet nfet}. The STOP path is packed left to
# right and the START path is its mirror image.
set block(inbuf) {
    {{xp1 2 0.15 A vdd AB}  {xn1 1 0.15 A vss AB}}
    {{xp2 4 0.15 AB vdd Y}  {xn2 2 0.15 AB vss Y}}
}
set block(latch) {
    {{xmp1 2 0.15 CLK vdd MP}    {xsn1 2 0.15 CLK SX QB}}
    {{xmp2 2 0.15 RST MP M}      {xmn1 1 0.15 RST vss M}}
    {{xmkp 0.42 0.15 M vdd MB}   {xmkn 0.42 0.15 M vss MB}}
    {{xmfp 0.42 2 MB vdd M}      {xmfn 0.42 2 MB vss M}}
    {{xsp1 1 0.15 RSTB vdd QB}   {xsn2 2 0.15 M vss SX}}
    {{xqp 4 0.15 QB vdd Q}       {xqn 2 0.15 QB vss Q}}
    {{xkp 0.42 2 Q vdd QB}       {xkn 0.42 2 Q vss QB}}
}
set block(ao21) {
    {{xpa 4 0.15 A vdd MO}  {xna 2 0.15 A K YB}}
    {{xpb 4 0.15 B vdd MO}  {xnb 2 0.15 B vss K}}
    {{xpc 4 0.15 C MO YB}   {xnc 1 0.15 C vss YB}}
    {{xpo 8 0.15 YB vdd Y}  {xno 4 0.15 YB vss Y}}
}
set block(clear) {
    {{xrp1 3 0.15 clr_b vdd rx}     {xrn1 1 0.15 clr_b vss rstb}}
    {{xrp2 3 0.15 eoc_b rx ry}      {xrn2 1 0.15 eoc_b vss rstb}}
    {{xrp3 3 0.15 done_n ry rstb}   {xrn3 1 0.15 done_n vss rstb}}
    {{xrip 2 0.15 rstb vdd rst}     {xrin 1 0.15 rstb vss rst}}
}
set block(inverter) {
    {{P 1 0.15 A vdd Y}  {N 0.5 0.15 A vss Y}}
}

# reach of a column to one side, to a via landing or a rail stripe
proc column_reach {col side} {
    set most 0
    foreach dev $col {
        if {$dev eq {}} continue
        lassign $dev name w l gate left right
        set net [expr {$side eq "left" ? $left : $right}]
        set r [expr {$l / 2.0 + ($net in {vdd vss} ? 0.305 : 0.795)}]
        if {$r > $most} {set most $r}
    }
    return $most
}

# column offsets, reach past the last column, reach before the first
proc pack_columns {cols} {
    set xs {}
    set x 0
    set prev {}
    foreach col $cols {
        if {$prev ne {}} {set x [expr {$x + [column_reach $prev right] + [column_reach $col left] + 0.26}]}
        lappend xs $x
        set prev $col
    }
    return [list $xs [column_reach $prev right] [column_reach [lindex $cols 0] left]]
}

proc block_cols {kind prefix nets} {
    global block
    set cols {}
    foreach col $block($kind) {
        set devs {}
        foreach dev $col {
            if {$dev eq {}} {lappend devs {}; continue}
            lassign [lmap word $dev {expr {[dict exists $nets $word] ? [dict get $nets $word] : $word}}] \
                name w l gate left right
            if {$prefix ne {}} {set name ${prefix}_$name}
            lappend devs [list $name $w $l $gate $left $right]
        }
        lappend cols $devs
    }
    return $cols
}

# columns from x outwards (dir -1 mirrors them); returns the outer edge
proc place_cols {cols x dir} {
    lassign [pack_columns $cols] xs right left
    set x [expr {$x + $dir * $left}]
    foreach col $cols offset $xs {
        set devs {}
        foreach dev $col {
            if {$dev eq {}} {lappend devs {}; continue}
            lassign $dev name w l gate a b
            if {$dir < 0} {lassign [list $a $b] b a}
            lappend devs [list $name $w $l $gate $a $b]
        }
        place_column [expr {$x + $dir * $offset}] {*}$devs
    }
    return [expr {$x + $dir * ([lindex $xs end] + $right)}]
}

# the same columns seen from the other side
proc mirror_cols {cols} {
    set out {}
    foreach col [lreverse $cols] {
        set devs {}
        foreach dev $col {
            if {$dev eq {}} {lappend devs {}; continue}
            lassign $dev name w l gate a b
            lappend devs [list $name $w $l $gate $b $a]
        }
        lappend out $devs
    }
    return $out
}

proc draw_launch {} {
    global builder
    set rows {start 0 stop 0 cal 0 cal_f 0 clr 0 eoc 0 done 0 mp_s 0 mp_f 0 mb_s 0 mb_f 0
              mo_s 0 mo_f 0 rx 0 ry 0 en_s 0 en_f 0
              start_ab 1 stop_ab 1 cal_ab 1 cal_f_ab 1 clr_ab 1 eoc_ab 1 done_ab 1 startl 1 stopl 1
              start_b 2 stop_b 2 clr_b 2 eoc_b 2 k_s 2 k_f 2
              rstb 3 m_s 4 m_f 4 yb_s 4 yb_f 4 qb_s 5 qb_f 5 done_n 5 sx_s 6 sx_f 6
              rst 7 done_b 8 cal_b 9 cal_f_b 9}
    row_begin hopvernier_launch {{vss 0 1.0}} $rows 4 8

    # SHARED INPUTS AND LATCH CLEAR
    # cal and cal_f sit at the two ends, mirror images of each other
    set middle {}
    foreach net {cal clr} {
        lappend middle {*}[block_cols inbuf xb$net [list A $net AB ${net}_ab Y ${net}_b]]
    }
    lappend middle {*}[block_cols clear {} {}]
    foreach net {eoc done} {
        lappend middle {*}[block_cols inbuf xb$net [list A $net AB ${net}_ab Y ${net}_b]]
    }
    lappend middle {*}[block_cols inverter {} {P xdnp N xdnn A done_b Y done_n}]
    lappend middle {*}[mirror_cols [block_cols inbuf xbcalf {A cal_f AB cal_f_ab Y cal_f_b}]]
    lassign [pack_columns $middle] xs right left
    set half [expr {($left + [lindex $xs end] + $right) / 2.0 + 0.26}]

    # START AND STOP PATHS
    foreach path {start stop} s {s f} c {cal_b cal_f_b} {
        set q [expr {$path eq "start" ? "startl" : "stopl"}]
        set cols($path) [block_cols inbuf xb$path [list A $path AB ${path}_ab Y ${path}_b]]
        lappend cols($path) {*}[block_cols latch xlatch_$s \
            [list CLK ${path}_b RSTB rstb RST rst MP mp_$s MB mb_$s M m_$s SX sx_$s QB qb_$s Q $q]]
        lappend cols($path) {*}[block_cols ao21 xl$s [list A $q B done_b C $c MO mo_$s K k_$s YB yb_$s Y en_$s]]
    }
    lassign [pack_columns $cols(stop)] pxs pright pleft
    set mid [expr {$half + $pleft + [lindex $pxs end] + $pright + 1.15}]
    foreach dir {-1 1} path {start stop} {
        set edge($dir) [place_cols $cols($path) [expr {$mid + $dir * $half}] $dir]
    }
    place_cols $middle [expr {$mid - $half + 0.26}] 1
    row_finish 0 [expr {2 * $mid}]
    launch_pins
}

proc launch_pins {} {
    global builder
    label_pin vdd metal1 {*}$builder(vdd)
    label_pin vss metal1 {*}$builder(vss)
    foreach net {start stop clr eoc cal cal_f done startl stopl en_s en_f} {
        label_pin $net metal2 {*}$builder(track,$net)
    }
}

# TOP ASSEMBLY
# The slow ring sits left of the array and the fast ring is its mirror image
# about the array's axis. Every wire to a ring is drawn for the slow side and
# mirrored. The bias cell and the launch cell sit below the array.
set ring_gap 2.0
set well_gap 1.4                   ;# bias well to launch well

lassign [draw_array] bias_x vc_x buses left right ratio_exits
set axis [expr {($left + $right) / 2.0}]
lassign [draw_bias] bias_width bias_track vc_track bias_vss bias_vdd
draw_ring
note_corner hopvernier_ring
foreach name {vdd vss tail en vg out late} {set ring($name) [pin_box $name]}
draw_launch
note_corner hopvernier_launch
foreach name {vdd vss start stop clr eoc cal cal_f done startl stopl en_s en_f} {
    set launch($name) [pin_box $name]
}

# DECOUPLING CAPACITOR
load hopvernier_decap
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w 20 l 20
note_corner hopvernier_decap

proc mid_y {span} {
    return [expr {([lindex $span 1] + [lindex $span 3]) / 2.0}]
}

# a shape on the slow side and its mirror image
proc both {layer x1 y1 x2 y2} {
    global axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

# the x nearest to hi, inside lo to hi, that keeps a metal3 pad clear of
# the pads at the x values in avoid
proc clear_x {lo hi avoid} {
    for {set x [expr {$hi - 0.6}]} {$x >= $lo + 0.6} {set x [expr {$x - 0.1}]} {
        set ok 1
        foreach a $avoid {
            if {abs($x - $a) < 1.2} {set ok 0}
        }
        if {$ok} {return $x}
    }
    error "no room for a via stack between $lo and $hi"
}

proc both_stack {x y lo hi} {
    global axis
    stack $x $y $lo $hi
    stack [expr {2 * $axis - $x}] $y $lo $hi
}

load hopvernier_core

# PLACEMENT
lassign $corner(hopvernier_ring) rx0 ry0 rx1 ry1
lassign $corner(hopvernier_launch) lx0 ly0 lx1 ly1
lassign $corner(hopvernier_bias) bx0 by0 bx1 by1
set ring_x [expr {$left - $ring_gap - $rx1}]
set ring_y [expr {0.35 - [mid_y $ring(vss)]}]     ;# vss rail on the array's first rail
set ring_vdd [expr {$ring_x + 0.8}]                ;# vdd riser
# The wide fraction columns leave xb1's exits left of the bias cell's
# tracks when it is centred, so the cell moves left under them.
set bias_x0 [expr {min($axis - $bias_width / 2.0, $bias_x - 1.95)}]
set bias_y0 [expr {-$by1 - 1.5}]
set launch_x [expr {$axis - ($lx0 + $lx1) / 2.0}]
set launch_y [expr {$bias_y0 + $by0 - $well_gap - $ly1}]

place hopvernier_mirror_array 0 0
place hopvernier_bias $bias_x0 $bias_y0
place hopvernier_launch $launch_x $launch_y
place hopvernier_ring $ring_x $ring_y
place hopvernier_ring [expr {2 * $axis - $ring_x}] $ring_y h

# DECOUPLING
# xcdi above the slow ring and xcdv, the same cell mirrored, above the fast
# ring. The bottom plate's metal4 strip faces the array and feeds from the
# vss bus; the top plate is fed over the strip from the iref or vc bus.
lassign $corner(hopvernier_decap) cx0 cy0 cx1 cy1
set cap_x [expr {$left - 1.6 - $cx1}]
set cap_y [expr {$ring_y + $ry1 + 2.0}]
place hopvernier_decap $cap_x $cap_y
place hopvernier_decap [expr {2 * $axis - $cap_x}] $cap_y h
set bus [lindex $buses [lsearch $bus_order vss]]
set y [expr {$cap_y + 4.5}]
both m4 [expr {$cap_x + 21.36}] [expr {$y - 0.5}] [expr {$bus + 0.4}] [expr {$y + 0.5}]
both_stack $bus $y 3 4
set y [expr {$cap_y + 21.2}]
both m4 [expr {$cap_x + 14.0}] [expr {$cap_y + 17.0}] [expr {$cap_x + 19.0}] [expr {$y + 0.5}]
foreach net {iref vc} side {-1 1} {
    set bus [lindex $buses [expr {[lsearch $bus_order $net] + ($side > 0 ? [llength $bus_order] : 0)}]]
    if {$side < 0} {
        rect m4 [expr {$cap_x + 14.0}] [expr {$y - 0.5}] [expr {$bus + 0.4}] [expr {$y + 0.5}]
    } else {
        rect m4 [expr {$bus - 0.4}] [expr {$y - 0.5}] [expr {2 * $axis - $cap_x - 14.0}] [expr {$y + 0.5}]
    }
    stack $bus $y 3 4
}

# TAILS
set y [expr {$ring_y + [mid_y $ring(tail)]}]
set x [expr {$ring_x + [lindex $ring(tail) 2] - 1.0}]
set bus [lindex $buses [lsearch $bus_order tail]]
set pads {}
for {set k 0} {$k < 3} {incr k} {
    both_stack [expr {$x - 3.0 * $k}] $y 1 4
    lappend pads [expr {$x - 3.0 * $k}]
}
both m4 [expr {$x - 6.4}] [expr {$y - 0.4}] [expr {$bus + 0.4}] [expr {$y + 0.4}]
both_stack $bus $y 3 4

# GATE LINE TO THE RING BUFFERS
set y [expr {$ring_y + [mid_y $ring(vg)]}]
set x [expr {$ring_x + [lindex $ring(vg) 2] - 0.6}]
set iref_bus [lindex $buses [lsearch $bus_order iref]]
lappend pads $x
both_stack $x $y 2 4
both m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$iref_bus + 0.4}] [expr {$y + 0.4}]
both_stack $iref_bus $y 3 4

# RING VSS
both m1 [expr {$left - $ring_gap - 0.5}] 0.1 [expr {$left + 0.5}] 0.6

# LAUNCH ENABLES
set x [expr {$launch_x + ([lindex $launch(en_s) 0] + [lindex $launch(en_s) 2]) / 2.0}]
set y [expr {$launch_y + [mid_y $launch(en_s)]}]
lappend pads $ring_vdd
set ring_en [clear_x [expr {$ring_x + [lindex $ring(en) 0]}] [expr {$ring_x + [lindex $ring(en) 2]}] $pads]
set ring_en_y [expr {$ring_y + [mid_y $ring(en)]}]
both_stack $x $y 2 4
both m4 [expr {$ring_en - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
both_stack $ring_en $y 3 4
both m3 [expr {$ring_en - 0.4}] $y [expr {$ring_en + 0.4}] $ring_en_y
both_stack $ring_en $ring_en_y 2 3

# BIAS AND CASCODE GATE
foreach x [list $bias_x $vc_x] track [list $bias_track $vc_track] {
    set y [expr {$bias_y0 + $track}]
    rect m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 0.3
    stack $x $y 2 3
}
set avoid [list $bias_x $vc_x]
foreach {net x} $ratio_exits {lappend avoid $x}
set x [clear_x [expr {$bias_x0 + [lindex $bias_vss 0]}] [expr {$bias_x0 + [lindex $bias_vss 1]}] $avoid]
set y [expr {$bias_y0 + 0.35}]
stack $x $y 1 3
rect m3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] 0.35
stack $x 0.35 1 3

# VDD
set vdd_y [expr {$launch_y + [mid_y $launch(vdd)]}]
set x [expr {$bias_x0 + [lindex $bias_vdd 0] + 1.0}]
rect m1 $x $vdd_y [expr {$x + 1.0}] [expr {$bias_y0 + 0.6}]
set y [expr {$ring_y + [mid_y $ring(vdd)]}]
set x $ring_vdd
both_stack $x $y 1 3
both m3 [expr {$x - 0.4}] $vdd_y [expr {$x + 0.4}] $y
both_stack $x $vdd_y 3 4
rect m4 [expr {$x - 0.4}] [expr {$vdd_y - 0.5}] [expr {2 * $axis - $x + 0.4}] [expr {$vdd_y + 0.5}]
for {set x [expr {$launch_x + 3.0}]} {$x < $launch_x + $lx1 - 2.0} {set x [expr {$x + 8.0}]} {
    stack $x $vdd_y 1 4
}

# VSS
set vss_y [expr {$launch_y + [mid_y $launch(vss)]}]
set bus [lindex $buses [lsearch $bus_order vss]]
both m3 [expr {$bus - 0.5}] [expr {$vss_y - 0.4}] [expr {$bus + 0.5}] 0.3
both_stack $bus $vss_y 3 4
rect m4 [expr {$bus - 0.4}] [expr {$vss_y - 0.5}] [expr {2 * $axis - $bus + 0.4}] [expr {$vss_y + 0.5}]
for {set x [expr {$launch_x + 3.0}]} {$x < $launch_x + $lx1 - 2.0} {set x [expr {$x + 8.0}]} {
    stack $x $vss_y 1 4
}

# PORTS
proc port_at {name layer span dx dy {mirror 0}} {
    global axis
    lassign $span x1 y1 x2 y2
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    if {$mirror} {
        lassign [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]] x1 x2
    }
    tag $name $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

foreach name {start stop clr eoc cal cal_f done startl stopl} {
    port_at $name m2 $launch($name) $launch_x $launch_y
}
foreach pin {out late} slow {fs fsd} fast {ff ffd} {
    port_at $slow m2 $ring($pin) $ring_x $ring_y
    port_at $fast m2 $ring($pin) $ring_x $ring_y 1
}
set y [expr {[lindex $corner(hopvernier_mirror_array) 3] / 2.0}]
tag iref m3 [expr {$iref_bus - 0.5}] $y [expr {$iref_bus + 0.5}] [expr {$y + 1.0}]
foreach {net x} $ratio_exits {
    tag $net m3 [expr {$x - 0.2}] -1.0 [expr {$x + 0.2}] 0.3
}
tag vdd m4 $launch_x [expr {$vdd_y - 0.5}] [expr {$launch_x + 1.0}] [expr {$vdd_y + 0.5}]
tag vss m4 $launch_x [expr {$vss_y - 0.5}] [expr {$launch_x + 1.0}] [expr {$vss_y + 0.5}]

gds write build/layout/hopvernier_core.gds
quit -noprompt
