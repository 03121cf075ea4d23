# Rows of kit transistors with straight Metal2 stubs to Metal3 tracks, sourced
# by the ota and cmfb scripts after mim_array.tcl (for mim::rect and mim::pin).
#
# A row is one generated device with a guard ring. Its strips and gates are
# given nets one by one, so several transistors share one diffusion. Gates and
# strips leave on opposite sides: gates up when up is 1, else down. Every stub
# ends on the Metal3 track of its net.

namespace eval mos {
    variable stub 0.3       ;# Metal2 stub width
    variable track 0.4      ;# Metal3 track width
    variable pitch 0.8      ;# track pitch
    variable spine 0.6      ;# Metal4 spine width
    variable reach          ;# stub ends per net and track
    array set reach {}
    variable span           ;# heights reached per spine
    array set span {}
    variable cells {}       ;# generated devices, written with the cell
    variable stubs {}       ;# net, x and span of every stub so far
}

# Refuses a stub that would touch or crowd another one.
proc mos::claim {net x y1 y2} {
    variable stubs
    variable stub
    set lo [expr {min($y1, $y2) - 0.3}]
    set hi [expr {max($y1, $y2) + 0.3}]
    foreach other $stubs {
        lassign $other net2 x2 lo2 hi2
        if {$hi < $lo2 || $hi2 < $lo} continue
        set gap [expr {abs($x - $x2)}]
        if {$gap < 1e-3 && $net eq $net2} continue
        if {$gap < $stub + 0.21} {error "stub of $net at $x meets $net2 at $x2"}
    }
    lappend stubs [list $net $x $lo $hi]
}

proc mos::kind {type} {
    return [dict get {
        sg13_lv_nmos {ndiffc psubdiffcont}
        sg13_lv_pmos {pdiffc nsubdiffcont}
        sg13_hv_nmos {hvndiffc hvpsubdiffcont}
        sg13_hv_pmos {hvpdiffc hvnsubdiffcont}
    } $type]
}

# DEVICE
# Generates the device and returns its outline, strip and gate centres and the
# ring's centre lines, all relative to the device centre. Further generator
# parameters replace the defaults.
proc mos::device {type w l nf up args} {
    variable cells
    lassign [kind $type] diffc tap
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        guard 1 topc $up botc [expr {1 - $up}] doports 0 set_y_to_guard 0.42 {*}$args]
    lappend cells $cell
    set here [cellname list self]
    load $cell
    select top cell
    set outline [box values]
    select area $diffc
    lassign [select bbox] x1 y1 x2 y2
    select top cell
    select area $tap
    lassign [select bbox] r1 s1 r2 s2
    select top cell
    select area polycont
    lassign [select bbox] - p1 - p2
    load $here
    set step [expr {($x2 - $x1 - 0.16) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$x1 + 0.08 + $i * $step}]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$x1 + 0.08 + ($i + 0.5) * $step}]}
    return [dict create cell $cell outline $outline strips $strips gates $gates \
        middle [expr {($y1 + $y2) / 2}] pad [expr {($p1 + $p2) / 2}] \
        ring [list [expr {$r1 + 0.08}] [expr {$s1 + 0.08}] [expr {$r2 - 0.08}] [expr {$s2 - 0.08}]]]
}

# ISOLATED P-WELL
# Widens a device's outline by an n-well ring with its tap over nBuLay, whose
# inner edge clears the device's own guard ring by 0.45 um (nmosi.c, 0.39) and
# whose nBuLay encloses that guard ring by 2 um (nmosi.b, 1.24).
proc mos::isolated {device} {
    lassign [dict get $device outline] x1 y1 x2 y2
    set grow 1.22
    set hx [expr {($x2 - $x1) / 2 + $grow}]
    set hy [expr {($y2 - $y1) / 2 + $grow}]
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set edge 0.77
    dict set device well [list $cx $cy $hx $hy]
    dict set device outline [list [expr {$cx - $hx - $edge}] [expr {$cy - $hy - $edge}] \
        [expr {$cx + $hx + $edge}] [expr {$cy + $hy + $edge}]]
    return $device
}

# Draws the ring and the nBuLay of an isolated device placed at x y, ties the
# device's guard ring to the strip numbered strip, and takes the n-well ring up
# to the track of net at x_tap on Metal2.
proc mos::well {device x y strip net x_tap tracks} {
    lassign [dict get $device well] cx cy hx hy
    set xc [expr {$x + $cx}]
    set yc [expr {$y + $cy}]
    # The kit's ring fills its whole area with sub_type last, so that is dnwell
    # here, which covers the area anyway.
    box values [mim::um $xc] [mim::um $yc] [mim::um $xc] [mim::um $yc]
    sg13g2::guard_ring [expr {2 * $hx}] [expr {2 * $hy}] [dict merge $sg13g2::ruleset \
        {plus_diff_type nsd plus_contact_type nsc sub_type dnwell guard_sub_type nwell guard_sub_surround 0.62}]
    lassign [dict get $device outline] x1 y1 x2 y2
    mim::rect dnwell [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]

    # P-WELL TIE
    set xs [expr {$x + [lindex [dict get $device strips] $strip]}]
    lassign [dict get $device ring] r1 - r2 -
    set xr [expr {$x + ($xs > $x ? $r2 : $r1)}]
    set ym [expr {$y + [dict get $device middle]}]
    mim::rect m1 [expr {min($xs, $xr) - 0.1}] [expr {$ym - 0.15}] [expr {max($xs, $xr) + 0.1}] [expr {$ym + 0.15}]

    # N-WELL TAP
    set yt [expr {$yc + $hy}]
    mim::rect m1 [expr {$x_tap - 0.3}] [expr {$yt - 0.3}] [expr {$x_tap + 0.3}] [expr {$yt + 0.3}]
    mim::rect via1 [expr {$x_tap - 0.15}] [expr {$yt - 0.15}] [expr {$x_tap + 0.15}] [expr {$yt + 0.15}]
    stub $net $x_tap [expr {$yt - 0.3}] [dict get $tracks $net]
}

proc mos::via2 {x y} {
    variable stub
    variable track
    mim::rect via2 [expr {$x - $stub / 2}] [expr {$y - $track / 2}] [expr {$x + $stub / 2}] [expr {$y + $track / 2}]
}

# ROW
# Places the device centred at x y and draws a stub from every strip and gate
# to the track of its net, given as net and height in two lists. A strip or
# gate whose net is empty gets no stub. The gate of a short single-finger
# device lies closer to its strips than the check allows, so its stub can be
# left unchecked with near 1.
proc mos::row {device x y strips gates strip_tracks gate_tracks {near 0}} {
    box values [mim::um $x] [mim::um $y] [mim::um $x] [mim::um $y]
    getcell [dict get $device cell] child 0 0
    set middle [expr {$y + [dict get $device middle]}]
    set pad [expr {$y + [dict get $device pad]}]
    foreach net $strips at [dict get $device strips] {
        if {$net eq ""} continue
        stub $net [expr {$x + $at}] $middle [dict get $strip_tracks $net]
    }
    foreach net $gates at [dict get $device gates] {
        if {$net eq ""} continue
        stub $net [expr {$x + $at}] $pad [dict get $gate_tracks $net] [expr {!$near}]
    }
}

# A Metal2 stub at x from height from to the track of net at height end.
proc mos::stub {net x from end {check 1}} {
    variable stub
    variable reach
    if {$check} {claim $net $x $from $end}
    mim::rect m2 [expr {$x - $stub / 2}] $from [expr {$x + $stub / 2}] $end
    via2 $x $end
    lappend reach($net,$end) $x
}

# TRACKS AND SPINES
# Each track runs from its spine, if its net has one, to its last stub.
# spines: net and x of each Metal4 spine.
proc mos::wire {spines} {
    variable reach
    variable span
    variable track
    variable spine
    foreach key [array names reach] {
        lassign [split $key ,] net y
        set xs $reach($key)
        if {[dict exists $spines $net]} {
            set x [dict get $spines $net]
            lappend xs $x
            mim::rect via3 [expr {$x - $spine / 2}] [expr {$y - $track / 2}] [expr {$x + $spine / 2}] [expr {$y + $track / 2}]
            lappend span($net) $y
        }
        set xs [lsort -real $xs]
        mim::rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $track / 2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $track / 2}]
    }
    dict for {net x} $spines {
        set ys [lsort -real $span($net)]
        mim::rect m4 [expr {$x - $spine / 2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + $spine / 2}] [expr {[lindex $ys end] + 0.4}]
    }
}

# PINS
# On the top end of the spine, or else on the left end of the net's first track.
proc mos::pin {net spines} {
    variable reach
    variable span
    variable track
    variable spine
    if {[dict exists $spines $net]} {
        set x [dict get $spines $net]
        set y [lindex [lsort -real $span($net)] end]
        mim::pin $net m4 [expr {$x - $spine / 2}] [expr {$y - 0.4}] [expr {$x + $spine / 2}] [expr {$y + 0.4}]
        return
    }
    set key [lindex [lsort [array names reach $net,*]] 0]
    set y [lindex [split $key ,] 1]
    set x [expr {[lindex [lsort -real $reach($key)] 0] - 0.3}]
    mim::pin $net m3 $x [expr {$y - $track / 2}] [expr {$x + $track}] [expr {$y + $track / 2}]
}

# RING TIE
# A Metal1 strap from the ring's left side at the ring's height to a via stack
# on the spine at x.
proc mos::tie {net device x0 y0 x} {
    variable span
    lassign [dict get $device ring] r1 - - -
    set y [expr {$y0 + [dict get $device middle]}]
    mim::rect m1 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x0 + $r1 + 0.1}] [expr {$y + 0.3}]
    foreach layer {m2 m3} {mim::rect $layer [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]}
    foreach layer {via1 via2 via3} {mim::rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
    lappend span($net) $y
}

# A Metal1 strap between the facing ring sides of two devices in one row.
proc mos::bridge {left x1 right x2 y0} {
    lassign [dict get $left ring] - - r2 -
    lassign [dict get $right ring] r1 - - -
    set y [expr {$y0 + [dict get $left middle]}]
    mim::rect m1 [expr {$x1 + $r2 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + $r1 + 0.1}] [expr {$y + 0.3}]
}

# CHANNEL
# Tracks from the top of a channel down, one pitch apart. A number in nets is
# extra space.
proc mos::channel {top nets} {
    variable pitch
    set tracks {}
    set y [expr {$top - 0.6}]
    foreach net $nets {
        if {[string is double $net]} {
            set y [expr {$y - $net}]
            continue
        }
        dict set tracks $net $y
        set y [expr {$y - $pitch}]
    }
    return $tracks
}

proc mos::bottom {tracks} {return [expr {[lindex [lsort -real [dict values $tracks]] 0] - 0.6}]}
