# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/arrays.tcl
# ARRAY_OUT names the output folder (default build/layout).

set out build/layout
if {[info exists env(ARRAY_OUT)]} {
    set out $env(ARRAY_OUT)
}
file mkdir $out

# GRID
set pitch 18.0                  ;# TopMetal1 strap with 1.64 um space either side fits the gap
set unit 13.4
set small 2.325
set half_plate 7.3              ;# Metal5 plate, 0.6 um beyond the MIM
set half_top 6.5                ;# TopMetal1 over the MIM contact, 0.2 um inside the MIM
set reach 8.7                   ;# plates stretched along the column to cover the tracks
set track_pitch 1.0
set track_width 0.4
set strap_width 1.7
set bus_pitch 1.4
set bus_width 0.6

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

# A port with an area, so that the GDS carries it on the pin layer too.
proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.2}]] \
        [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
    label $name c $layer
    port make
}

# One instance of a generated unit, centred at (x, y).
proc place {cell x y} {
    global half_plate
    box values [format %.3fum [expr {$x - $half_plate}]] [format %.3fum [expr {$y - $half_plate}]] \
        [format %.3fum [expr {$x - $half_plate}]] [format %.3fum [expr {$y - $half_plate}]]
    getcell $cell
}

# Dummy top plate tied to its own bottom plate through TopVia1, just outside
# the plate edge on the side given as an outward unit vector.
proc tie_dummy {x y dx dy} {
    global half_plate half_top
    foreach {layer along1 across1 along2 across2} [list \
            m5 [expr {$half_plate - 0.1}] -0.31 [expr {$half_plate + 0.7}] 0.31 \
            m6 [expr {$half_top - 0.1}] -0.85 [expr {$half_plate + 1.02}] 0.85 \
            via5 [expr {$half_plate + 0.08}] -0.31 [expr {$half_plate + 0.7}] 0.31] {
        rect $layer [expr {$x + $dx*$along1 - $dy*$across1}] [expr {$y + $dy*$along1 + $dx*$across1}] \
            [expr {$x + $dx*$along2 - $dy*$across2}] [expr {$y + $dy*$along2 + $dx*$across2}]
    }
}

# CENTROID ORDER
# A half-site is (row from the centre, column from the centre, side). Its index
# takes those bits finest first, in the order given, and the number of trailing
# zeros of the index picks the group, so every group is spread over the array
# and each unit has a partner mirrored through the centre. Index 0 is the site
# next to the centre, whose mirror holds the spare.
proc trailing_zeros {k bits} {
    if {$k == 0} {return $bits}
    set t 0
    while {($k & 1) == 0} {incr t; set k [expr {$k >> 1}]}
    return $t
}

proc assign {rows cols order groups spare} {
    set bits [llength $order]
    set sites {}
    for {set ri 0} {$ri < $rows / 2} {incr ri} {
        for {set ci 0} {$ci < $cols / 2} {incr ci} {
            foreach side {0 1} {
                set value [dict create r $ri c $ci s $side]
                set k 0
                set position 0
                foreach name $order {
                    set field [string index $name 0]
                    set bit [string index $name 1]
                    set k [expr {$k | ((([dict get $value $field] >> $bit) & 1) << $position)}]
                    incr position
                }
                set i [expr {$rows / 2 - 1 - $ri}]
                set j [expr {$side ? $cols / 2 - 1 - $ci : $cols / 2 + $ci}]
                set net [lindex $groups [trailing_zeros $k $bits]]
                dict set sites $i,$j $net
                set mirror [expr {$k == 0 ? $spare : $net}]
                dict set sites [expr {$rows - 1 - $i}],[expr {$cols - 1 - $j}] $mirror
            }
        }
    }
    return $sites
}

# ARRAY
# The active units sit inside one ring of dummies. Every column has one Metal4
# track for each bottom-plate net under its plates, so each unit's own
# connection is the same via on the same track whatever its group. Top plates
# join through TopMetal1 straps in the column gaps, with a stub from each unit
# to the strap on its left, and meet a TopMetal1 bus above the array. Bottom
# plate tracks run down to Metal3 buses below it, so no TopMetal1 crosses them.
proc array {name top nets rows cols order groups spare dummy} {
    global pitch unit half_plate half_top reach track_pitch track_width strap_width bus_pitch bus_width

    load ${name}_build
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim unit_proto w $unit l $unit
    set cell [lindex [cellname list children ${name}_build] 0]
    select cell unit_proto
    delete
    select clear

    set sites [assign $rows $cols $order $groups $spare]
    set n_rows [expr {$rows + 2}]
    set n_cols [expr {$cols + 2}]
    set tracks [llength $nets]
    set top_row_y [expr {($n_rows - 1) * $pitch}]

    # units and dummies
    for {set r 0} {$r < $n_rows} {incr r} {
        for {set c 0} {$c < $n_cols} {incr c} {
            set x [expr {$c * $pitch}]
            set y [expr {$r * $pitch}]
            place $cell $x $y
            rect m5 [expr {$x - $half_plate}] [expr {$y - $reach}] [expr {$x + $half_plate}] [expr {$y + $reach}]
            set inner [expr {$r > 0 && $r < $n_rows - 1 && $c > 0 && $c < $n_cols - 1}]
            if {$inner} {
                set net [dict get $sites [expr {$r - 1}],[expr {$c - 1}]]
            } else {
                set net dummy
            }
            if {$net eq "dummy"} {
                if {$c == 0} {
                    tie_dummy $x $y -1 0
                } elseif {$c == $n_cols - 1} {
                    tie_dummy $x $y 1 0
                } elseif {$r == 0} {
                    tie_dummy $x $y 0 -1
                } elseif {$r == $n_rows - 1} {
                    tie_dummy $x $y 0 1
                } else {
                    tie_dummy $x $y 0 -1
                }
                set net $dummy
            } else {
                rect m6 [expr {$x - $pitch / 2.0}] [expr {$y - 2.0}] [expr {$x - $half_top + 0.1}] [expr {$y + 2.0}]
            }
            set t [lsearch -exact $nets $net]
            set tx [expr {$x + ($t - ($tracks - 1) / 2.0) * $track_pitch}]
            rect via4 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]
        }
    }

    # bottom-plate tracks and buses
    set bus_top [expr {-$half_plate - 1.7}]
    set x_first [expr {-($tracks - 1) / 2.0 * $track_pitch - 0.5}]
    set x_last [expr {($n_cols - 1) * $pitch + ($tracks - 1) / 2.0 * $track_pitch + 0.5}]
    set pins {}
    for {set t 0} {$t < $tracks} {incr t} {
        set yb [expr {$bus_top - $t * $bus_pitch}]
        rect m3 $x_first [expr {$yb - $bus_width / 2}] $x_last [expr {$yb + $bus_width / 2}]
        lappend pins [lindex $nets $t] m3 [expr {$x_first + 0.3}] $yb
        for {set c 0} {$c < $n_cols} {incr c} {
            set tx [expr {$c * $pitch + ($t - ($tracks - 1) / 2.0) * $track_pitch}]
            rect m4 [expr {$tx - $track_width / 2}] [expr {$yb - 0.3}] [expr {$tx + $track_width / 2}] [expr {$top_row_y + 0.3}]
            rect via3 [expr {$tx - 0.2}] [expr {$yb - 0.2}] [expr {$tx + 0.2}] [expr {$yb + 0.2}]
        }
    }

    # top-plate straps and bus
    set bus_low [expr {$top_row_y + $half_plate + 6.0}]
    set bus_high [expr {$bus_low + 2.0}]
    for {set c 1} {$c < $n_cols} {incr c} {
        set sx [expr {$c * $pitch - $pitch / 2.0}]
        rect m6 [expr {$sx - $strap_width / 2}] 0 [expr {$sx + $strap_width / 2}] $bus_high
    }
    set bus_left [expr {$pitch / 2.0 - $strap_width / 2}]
    set bus_right [expr {($n_cols - 1) * $pitch - $pitch / 2.0 + $strap_width / 2}]
    rect m6 $bus_left $bus_low $bus_right $bus_high
    lappend pins $top m6 [expr {$bus_left + 1.0}] [expr {($bus_low + $bus_high) / 2}]
    return [list $pins [expr {($n_cols - 1) * $pitch / 2.0}] $bus_high]
}

# The generated cells are flattened away, so the GDS holds one cell whose
# only labels are its ports.
proc finish {name ports pins out} {
    set children [cellname list children ${name}_build]
    flatten -nolabels $name
    load $name
    cellname delete ${name}_build
    foreach child $children {
        cellname delete $child
    }
    foreach port $ports {
        foreach {net layer x y} $pins {
            if {$net eq $port} {
                pin $net $layer $x $y
            }
        }
    }
    set here [pwd]
    cd $out
    save $name
    gds write $name
    cd $here
}

# SEGMENT ARRAY
# The spare beside CX1 is one more dummy. CXH sits above the top-plate bus,
# with its pin on a Metal5 tab on the far side from TOP.
lassign [array seg_caps TOP {B128 B32 B8 B2 B1 B4 B16 B64} 16 16 {c0 r0 c1 r1 c2 r2 s0} \
    {B128 B64 B32 B16 B8 B4 B2 B1} dummy B128] pins x bus_high

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim cxh w $small l $small
set y [expr {$bus_high + 2.0 + $small / 2.0 + 0.6}]
select cell cxh
move to [format %.3fum [expr {$x - $small / 2.0 - 0.6}]] [format %.3fum [expr {$y - $small / 2.0 - 0.6}]]
select clear
rect m6 [expr {$x - 0.85}] [expr {$bus_high - 0.1}] [expr {$x + 0.85}] $y
rect m5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + $small / 2.0 + 2.6}]
lappend pins BH m5 $x [expr {$y + $small / 2.0 + 2.3}]
finish seg_caps {TOP B1 B2 B4 B8 B16 B32 B64 B128 BH} $pins $out

# STEP ARRAY
# CF shares the array with the CY groups so that their ratio holds. The spare
# beside CY1 is CYT, and the dummies sit on BYT, which the block ties to VCM.
lassign [array step_caps SUM {BUFO BY8 BY2 BY1 BY4 BYT} 4 8 {c0 r0 c1 s0} \
    {BUFO BY8 BY4 BY2 BY1} BYT BYT] pins
finish step_caps {SUM BY1 BY2 BY4 BY8 BYT BUFO} $pins $out

quit -noprompt
