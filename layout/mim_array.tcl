# Unit cap_cmim arrays on a 10 um grid, sourced by the cap_* scripts.
#
# A column is a list of segments from the bottom row up, each {count capacitor}.
# A capacitor is {top bottom top_exit bottom_exit}, an exit being n, s, w or e.
# Top plates leave on TopMetal2, bottom plates on Metal4, so both pass over and
# under the grounded dummies and cross the buses of other nets. Every slot that
# is no capacitor is a dummy, and every dummy is tied to the substrate.

namespace eval mim {
    variable pitch 10.0
    variable plate 4.655    ;# Metal5 bottom plate, half width
    variable mim 4.055      ;# MIM, half width
    variable half 1.0       ;# half width of strips, tabs and buses
    variable bus_pitch 4.0
    variable unit ""
}

proc mim::um {value} {
    return [format %.3fum $value]
}

proc mim::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc mim::pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc mim::start {cell} {
    variable unit
    load $cell
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11 doports 0]
    load $cell
    box values 0 0 0 0
}

proc mim::finish {cell gds} {
    variable unit
    select top cell
    set size [box size]
    puts "$cell: [box values] um, area [format %.0f [expr {[lindex $size 0] * [lindex $size 1]}]] um2"
    writeall force $cell $unit
    gds write $gds
}

# SUBSTRATE TIE
# Metal1 to Metal5 stack on a pSD tap under the gap next to a ring corner, and
# TopVia1 on top, so that both plates of every dummy are on the substrate.
proc mim::tie {x y} {
    foreach layer {m1 m2 m3 m4} {rect $layer [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]}
    rect psd [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    foreach layer {psc via1 via2 via3 via4} {rect $layer [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]}
    rect via5 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
}

# ARRAY
# Draws one array with its dummy ring at x0 y0 (centre of the lower left ring
# unit) and its buses, and labels each bus at the end named in ends, except
# the buses of inner nets.
# buses: {n {{NET layer} ...} s {...}}, nearest bus first.
proc mim::draw {x0 y0 columns capacitors buses ends {inner {}}} {
    variable pitch
    variable plate
    variable mim
    variable half
    variable bus_pitch
    variable unit

    # GRID
    set ncol [expr {[llength $columns] + 2}]
    set rows 0
    foreach segment [lindex $columns 0] {incr rows [lindex $segment 0]}
    set nrow [expr {$rows + 2}]
    for {set c 0} {$c < $ncol} {incr c} {
        for {set r 0} {$r < $nrow} {incr r} {set slot($c,$r) dummy}
    }
    set c 1
    foreach column $columns {
        set r 1
        foreach segment $column {
            lassign $segment count name
            for {set i 0} {$i < $count} {incr i} {set slot($c,$r) $name; incr r}
        }
        if {$r != $nrow - 1} {error "column $c holds [expr {$r - 1}] units, not $rows"}
        incr c
    }

    # UNITS
    for {set c 0} {$c < $ncol} {incr c} {
        for {set r 0} {$r < $nrow} {incr r} {
            set x [expr {$x0 + $c * $pitch}]
            set y [expr {$y0 + $r * $pitch}]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell $unit child 0 0
        }
    }

    # PLATE CHAINS
    # Units of one capacitor are joined up their column, dummies in both directions.
    for {set c 0} {$c < $ncol} {incr c} {
        for {set r 0} {$r < $nrow} {incr r} {
            set x [expr {$x0 + $c * $pitch}]
            set y [expr {$y0 + $r * $pitch}]
            if {$r + 1 < $nrow && $slot($c,$r) eq $slot($c,[expr {$r + 1}])} {
                foreach layer {m5 m6} {rect $layer [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $pitch}]}
            }
            if {$c + 1 < $ncol && $slot($c,$r) eq "dummy" && $slot([expr {$c + 1}],$r) eq "dummy"} {
                foreach layer {m5 m6} {rect $layer $x [expr {$y - $half}] [expr {$x + $pitch}] [expr {$y + $half}]}
            }
        }
    }

    # RING TIES
    set left [expr {$x0 - $plate}]
    set right [expr {$x0 + ($ncol - 1) * $pitch + $plate}]
    set bottom [expr {$y0 - $plate}]
    set top [expr {$y0 + ($nrow - 1) * $pitch + $plate}]
    foreach c [list 0 [expr {$ncol - 2}]] {
        foreach r [list 0 [expr {$nrow - 1}]] {
            tie [expr {$x0 + ($c + 0.5) * $pitch}] [expr {$y0 + $r * $pitch}]
        }
    }

    # BUS PLACES
    foreach edge {n s} {
        set i 0
        foreach entry [dict get $buses $edge] {
            lassign $entry net layer
            if {$edge eq "n"} {
                set y1 [expr {$top + 1.0 + $i * $bus_pitch}]
            } else {
                set y1 [expr {$bottom - 1.0 - $i * $bus_pitch - 2 * $half}]
            }
            set bus($net) [list $edge $layer $y1 [expr {$y1 + 2 * $half}]]
            set reach($net) {}
            incr i
        }
    }

    # EXITS
    # Each capacitor leaves its column from the unit at the named end, over or
    # under dummies only.
    for {set c 1} {$c < $ncol - 1} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        set names {}
        for {set r 0} {$r < $nrow} {incr r} {lappend names $slot($c,$r)}
        foreach name [lsort -unique $names] {
            if {$name eq "dummy"} continue
            lassign [dict get $capacitors $name] top_net bottom_net top_exit bottom_exit
            set used {}
            for {set r 0} {$r < $nrow} {incr r} {if {$slot($c,$r) eq $name} {lappend used $r}}
            foreach plate_net [list $top_net $bottom_net] exit [list $top_exit $bottom_exit] strip {m7 m4} {
                if {$exit in {w e}} {
                    set r [lindex $used 0]
                    set y [expr {$y0 + $r * $pitch}]
                    set end [expr {$exit eq "w" ? $left : $right}]
                    set step [expr {$exit eq "w" ? -1 : 1}]
                    for {set k [expr {$c + $step}]} {$k > 0 && $k < $ncol - 1} {incr k $step} {
                        if {$slot($k,$r) ne "dummy"} {error "$name leaves $exit across $slot($k,$r)"}
                    }
                    rect via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                    rect m7 $x [expr {$y - $half}] $end [expr {$y + $half}]
                    set from [expr {$exit eq "w" ? $end : $end - 2 * $half}]
                    pin $plate_net m7 $from [expr {$y - $half}] [expr {$from + 2 * $half}] [expr {$y + $half}]
                    continue
                }
                set r [expr {$exit eq "n" ? [lindex $used end] : [lindex $used 0]}]
                set step [expr {$exit eq "n" ? 1 : -1}]
                for {set k [expr {$r + $step}]} {$k >= 0 && $k < $nrow} {incr k $step} {
                    if {$slot($c,$k) ne "dummy"} {error "$name leaves $exit across $slot($c,$k)"}
                }
                set y [expr {$y0 + $r * $pitch}]
                lassign $bus($plate_net) edge layer y1 y2
                if {$edge ne $exit} {error "$plate_net has no bus on edge $exit"}
                set far [expr {$exit eq "n" ? $y2 : $y1}]
                if {$strip eq "m7"} {
                    rect via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                    rect m7 [expr {$x - $half}] $y [expr {$x + $half}] $far
                } else {
                    set edge_y [expr {$y + $step * $plate}]
                    rect via4 [expr {$x - $half}] [expr {$edge_y - $step * 0.1}] [expr {$x + $half}] [expr {$edge_y - $step * 0.5}]
                    rect m4 [expr {$x - $half}] [expr {$edge_y - $step * 0.5}] [expr {$x + $half}] $far
                }
                switch $strip,$layer {
                    m7,m6 {rect via6 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
                    m7,m5 {
                        rect via6 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
                        rect via5 [expr {$x - 0.5}] [expr {$y1 + 0.5}] [expr {$x + 0.5}] [expr {$y2 - 0.5}]
                    }
                    m4,m5 {rect via4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
                    m4,m4 {}
                    default {error "no landing from $strip on $layer"}
                }
                lappend reach($plate_net) $x
            }
        }
    }

    # BUSES
    foreach net [::array names bus] {
        lassign $bus($net) edge layer y1 y2
        if {$reach($net) eq {}} continue
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - $half}]
        set x2 [expr {[lindex $xs end] + $half}]
        if {[dict get $ends $edge] eq "w"} {
            set x1 $left
            set from $left
        } else {
            set x2 $right
            set from [expr {$right - 2 * $half}]
        }
        rect $layer $x1 $y1 $x2 $y2
        if {$net in $inner} continue
        pin $net $layer $from $y1 [expr {$from + 2 * $half}] $y2
    }
}
