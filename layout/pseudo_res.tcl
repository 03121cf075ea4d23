source [file join [file dirname [info script]] mim_array.tcl]
source [file join [file dirname [info script]] mos_row.tcl]

units microns
load pseudo_res

# DEVICES
# The chain is two diffusions of series fingers, seven and five, joined at C7.
# Inner strips are left open, so each diffusion is its own string of devices.
# Gate contacts of the long devices are cut to a fifth of the gate, so that
# strip stubs can pass them. The generator leaves the gate contact of MNS
# 0.17 um from its strips in Metal1, so it is moved 0.03 um further out.
set short {polycov 20 viagate 20}
set switch_n [mos::device sg13_hv_nmos 0.3 0.45 1 0 gate_to_polycont 0.25]
set switch_p [mos::device sg13_hv_pmos 0.6 0.45 1 0]
set chain_1 [mos::device sg13_hv_pmos 0.3 10 7 0 {*}$short]
set sink [mos::device sg13_hv_nmos 0.3 10 2 1 {*}$short]
set replica [mos::device sg13_hv_pmos 2 2 1 1 polycov 50 viagate 50]
set chain_2 [mos::device sg13_hv_pmos 0.3 10 5 1 {*}$short]

proc height {device} {lassign [dict get $device outline] - y1 - y2; return [expr {$y2 - $y1}]}
proc left {device} {return [lindex [dict get $device outline] 0]}
proc right {device} {return [lindex [dict get $device outline] 2]}
proc strip {device index} {return [lindex [dict get $device strips] $index]}
proc ring {device index} {return [lindex [dict get $device ring] $index]}
proc middle {device y} {return [expr {$y + [dict get $device middle]}]}

# Tracks from the top of a channel down, one level a pitch. Nets on one level
# share its height and get separate tracks.
proc channel {top levels} {
    set tracks {}
    set y [expr {$top - 0.6}]
    foreach nets $levels {
        foreach net $nets {dict set tracks $net $y}
        set y [expr {$y - $mos::pitch}]
    }
    return $tracks
}

# ROWS
# Top row: the switch and the A end of the chain, gates down. Bottom row: sink,
# replica and the B end, gates up. A leaves upwards to a channel of its own,
# and every gate meets in the channel between the rows.
set channel_0 [channel 0 {A}]
set h_1 [tcl::mathfunc::max [height $switch_n] [height $switch_p] [height $chain_1]]
set y_1 [expr {[mos::bottom $channel_0] - $h_1 / 2}]
set channel_1 [channel [expr {$y_1 - $h_1 / 2}] {{SET SET_B G} VPR}]
set h_2 [tcl::mathfunc::max [height $sink] [height $replica] [height $chain_2]]
set y_2 [expr {[mos::bottom $channel_1] - $h_2 / 2}]

# Rings are at least 1.0 um apart. The replica's gate stub and the second gate
# stub of the upper chain share one x, because two stubs of G closer than a
# stub pitch would leave a notch. The two C7 strips share one x as well.
set x_sink [expr {-[left $sink]}]
set x_replica [expr {$x_sink + [right $sink] + 1.0 - [left $replica]}]
set x_chain_1 [expr {$x_replica - [lindex [dict get $chain_1 gates] 1]}]
set x_chain_2 [expr {$x_chain_1 + [strip $chain_1 end] - [strip $chain_2 end]}]
set x_switch_p [expr {$x_chain_1 + [left $chain_1] - 1.0 - [right $switch_p]}]
set x_switch_n [expr {$x_switch_p + [left $switch_p] - 1.0 - [right $switch_n]}]
if {$x_chain_2 + [left $chain_2] < $x_replica + [right $replica] + 1.0} {error "lower chain meets the replica"}
if {$x_switch_n + [left $switch_n] < 0} {error "top row wider than the bottom row"}

# The switch gates lie 0.415 um from their strips, closer than mos::claim
# allows for stubs that leave on opposite sides. Only the part of a gate stub
# below the device is claimed, the rest is the generator's own metal.
proc switch_gate {device x y net tracks} {
    set end [dict get $tracks $net]
    set pad [expr {$y + [dict get $device pad]}]
    set edge [expr {$y + [lindex [dict get $device outline] 1]}]
    mos::claim $net $x $edge $end
    mim::rect m2 [expr {$x - $mos::stub / 2}] $pad [expr {$x + $mos::stub / 2}] $end
    mos::via2 $x $end
    lappend mos::reach($net,$end) $x
}

# Strips on B and VSS and the chain's inner strips get no stub.
set strips_n {A ""}
set strips_p {"" A}
set strips_1 [list A {*}[lrepeat 7 ""]]
set strips_sink {"" "" G}
set strips_replica {G ""}
set strips_2 [lrepeat 6 ""]
mos::row $switch_n $x_switch_n $y_1 $strips_n {""} $channel_0 $channel_1
mos::row $switch_p $x_switch_p $y_1 $strips_p {""} $channel_0 $channel_1
switch_gate $switch_n $x_switch_n $y_1 SET $channel_1
switch_gate $switch_p $x_switch_p $y_1 SET_B $channel_1
mos::row $chain_1 $x_chain_1 $y_1 $strips_1 [lrepeat 7 G] $channel_0 $channel_1
mos::row $sink $x_sink $y_2 $strips_sink {VPR VPR} $channel_1 $channel_1
mos::row $replica $x_replica $y_2 $strips_replica {G} $channel_1 $channel_1
mos::row $chain_2 $x_chain_2 $y_2 $strips_2 [lrepeat 5 G] $channel_1 $channel_1

# STRIP AREAS
# A strip of a 0.3 um device holds less Metal1 than M1.d allows, and an open
# strip less Metal2 than M2.d allows. Both are extended away from the gates.
proc fill_strips {device x y nets up} {
    set middle [middle $device $y]
    set away [expr {$up ? -1 : 1}]
    foreach net $nets at [dict get $device strips] {
        set x_strip [expr {$x + $at}]
        mim::rect m1 [expr {$x_strip - 0.15}] [expr {$middle - 0.105 * $away}] \
            [expr {$x_strip + 0.15}] [expr {$middle + 0.205 * $away}]
        if {$net ne ""} continue
        mim::rect m2 [expr {$x_strip - 0.15}] $middle [expr {$x_strip + 0.15}] [expr {$middle + 0.5 * $away}]
    }
}
fill_strips $switch_n $x_switch_n $y_1 $strips_n 0
fill_strips $switch_p $x_switch_p $y_1 $strips_p 0
fill_strips $chain_1 $x_chain_1 $y_1 $strips_1 0
fill_strips $sink $x_sink $y_2 $strips_sink 1
fill_strips $chain_2 $x_chain_2 $y_2 $strips_2 1

# C7
set x_c7 [expr {$x_chain_1 + [strip $chain_1 end]}]
mos::claim C7 $x_c7 [middle $chain_1 $y_1] [middle $chain_2 $y_2]
mim::rect m2 [expr {$x_c7 - $mos::stub / 2}] [middle $chain_1 $y_1] \
    [expr {$x_c7 + $mos::stub / 2}] [middle $chain_2 $y_2]

# B AND VSS
# B needs no track. Metal2 joins the B strips of MNS and MPS across their rings,
# Metal1 joins the B strips of MPS, the replica and the lower chain to their
# rings, and the rings of both chains meet at the right. The sink's VSS strip
# is strapped to its ring, and both NMOS rings go to the VSS spine.
proc strap {layer x1 x2 y} {mim::rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}
strap m2 [expr {$x_switch_n + [strip $switch_n 1]}] [expr {$x_switch_p + [strip $switch_p 0]}] \
    [middle $switch_p $y_1]
strap m1 [expr {$x_switch_p + [ring $switch_p 0]}] [expr {$x_switch_p + [strip $switch_p 0]}] \
    [middle $switch_p $y_1]
mos::bridge $switch_p $x_switch_p $chain_1 $x_chain_1 $y_1
strap m1 [expr {$x_replica + [strip $replica 1]}] [expr {$x_chain_2 + [strip $chain_2 0]}] \
    [middle $replica $y_2]
set x_ring [expr {$x_chain_1 + [ring $chain_1 2]}]
set y_ring_1 [expr {$y_1 + [ring $chain_1 1]}]
set y_ring_2 [expr {$y_2 + [ring $chain_2 3]}]
mim::rect m1 [expr {$x_ring - 0.15}] $y_ring_1 [expr {$x_ring + 0.15}] $y_ring_2
strap m1 [expr {$x_sink + [ring $sink 0]}] [expr {$x_sink + [strip $sink 0]}] [middle $sink $y_2]
mos::tie VSS $switch_n $x_switch_n $y_1 -1.0
mos::tie VSS $sink $x_sink $y_2 -1.0
set spines {VSS -1.0}
mos::wire $spines

# PINS
# B is labelled on the strap between the chain rings, at the far end from A.
foreach net {A SET SET_B VPR VSS} {mos::pin $net $spines}
set y_pin [expr {($y_ring_1 + $y_ring_2) / 2}]
mim::pin B m1 [expr {$x_ring - 0.15}] [expr {$y_pin - 0.4}] [expr {$x_ring + 0.15}] [expr {$y_pin + 0.4}]

select top cell
lassign [box size] width height
puts "pseudo_res: [box values] um, area [format %.0f [expr {$width * $height}]] um2"
writeall force pseudo_res {*}[lsort -unique $mos::cells]
gds write pseudo_res.gds
quit -noprompt
