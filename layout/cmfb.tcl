source [file join [file dirname [info script]] mim_array.tcl]
source [file join [file dirname [info script]] mos_row.tcl]

load cmfb
set mim::unit [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11 doports 0]
load cmfb
units microns

# DEVICES
# Every finger is a device of the schematic, so a series stack is a run of
# fingers whose inner strips stay unconnected.
set mirror_2 [mos::device sg13_lv_pmos 1 2 3 1]
set load [mos::device sg13_lv_pmos 1 2 5 1]
set sense_down [mos::device sg13_lv_nmos 0.25 10 8 0]
set sense_up [mos::device sg13_lv_nmos 0.25 10 8 1]
set tails_up [mos::device sg13_lv_nmos 1 4 9 1]
set tails_down [mos::device sg13_lv_nmos 1 4 9 0]
set diode [mos::device sg13_lv_nmos 1 4 6 1]

proc height {device} {lassign [dict get $device outline] - y1 - y2; return [expr {$y2 - $y1}]}
proc width {device} {lassign [dict get $device outline] x1 - x2 -; return [expr {$x2 - $x1}]}
proc below {tracks device} {return [expr {[mos::bottom $tracks] - [height $device] / 2}]}
proc under {y device} {return [expr {$y - [height $device] / 2}]}

# The strip contacts of a 0.25 um finger carry less Metal1 and Metal2 than the
# minimum area. Every strip of a sense stack gets a Metal1 patch reaching away
# from the gate contacts, and each inner strip, which has no stub, a Metal2 patch.
proc patch {device x y} {
    set side [expr {[dict get $device pad] < [dict get $device middle] ? 1 : -1}]
    set strips [dict get $device strips]
    foreach at $strips {
        set x0 [expr {$x + $at}]
        mim::rect m1 [expr {$x0 - 0.15}] [expr {$y - $side * 0.01}] [expr {$x0 + 0.15}] [expr {$y + $side * 0.34}]
        if {$at == [lindex $strips 0] || $at == [lindex $strips end]} continue
        mim::rect m2 [expr {$x0 - 0.1}] [expr {$y - $side * 0.05}] [expr {$x0 + 0.1}] [expr {$y + $side * 0.7}]
    }
}

# Strips of a finger row: the given nets with count unconnected strips between each two.
proc stack {count args} {
    set strips [list [lindex $args 0]]
    foreach net [lrange $args 1 end] {
        lappend strips {*}[lrepeat $count ""] $net
    }
    return $strips
}

# ROWS
# Top to bottom, below the capacitors: PMOS loads and mirrors, the four sense
# stacks, two rows of tail stacks, then the output diode and mirror. The sense
# stacks run MA1 MB2 MA2 MB1, so the two on D1 and the two on D2 share a
# centroid, and the tail stacks run ABB over BAA.
set channel_0 [mos::channel 0 {D2 D1}]
set y_p [below $channel_0 $load]
set channel_1 [mos::channel [under $y_p $load] {VDD N3 VCMFB D2 D1 SA}]
set y_1 [below $channel_1 $sense_down]
set channel_2 [mos::channel [under $y_1 $sense_down] {OUTP VCM}]
set y_2 [below $channel_2 $sense_up]
set channel_3 [mos::channel [under $y_2 $sense_up] {D2 SB SA}]
set y_3 [below $channel_3 $sense_down]
set channel_4 [mos::channel [under $y_3 $sense_down] {VCM OUTN}]
set y_4 [below $channel_4 $sense_up]
set channel_5 [mos::channel [under $y_4 $sense_up] {SB D1 SA VSS}]
set y_5 [below $channel_5 $tails_down]
set channel_6 [mos::channel [under $y_5 $tails_down] {VBNC}]
set y_6 [below $channel_6 $tails_up]
set channel_7 [mos::channel [under $y_6 $tails_up] {SA SB VSS N3 VCMFB}]
set y_7 [below $channel_7 $diode]
set channel_8 [mos::channel [under $y_7 $diode] {N3 VSS VCMFB}]

set gap 1.0
set x_mm2 [expr {[width $mirror_2] / 2 + 1.3}]
set x_ml2 [expr {$x_mm2 + [width $mirror_2] / 2 + $gap + [width $load] / 2}]
set x_ml1 [expr {$x_ml2 + [width $load] + $gap}]
set x_mm [expr {$x_ml1 + [width $load] + $gap}]
set x_sense [expr {[width $sense_down] / 2 + 0.5}]
set x_tails [expr {[width $tails_down] / 2 + 0.5}]
set x_diode [expr {[width $diode] / 2 + 0.5}]

mos::row $mirror_2 $x_mm2 $y_p {VDD N3 VDD N3} {D2 D2 D2} $channel_1 $channel_0
mos::row $load $x_ml2 $y_p {D2 VDD D2 VDD D2 VDD} [lrepeat 5 D2] $channel_1 $channel_0
mos::row $load $x_ml1 $y_p {VDD D1 VDD D1 VDD D1} [lrepeat 5 D1] $channel_1 $channel_0
mos::row $load $x_mm $y_p {VCMFB VDD VCMFB VDD VCMFB VDD} [lrepeat 5 D1] $channel_1 $channel_0
mos::row $sense_down $x_sense $y_1 [stack 7 D1 SA] [lrepeat 8 OUTP] $channel_1 $channel_2
mos::row $sense_up $x_sense $y_2 [stack 7 D2 SB] [lrepeat 8 VCM] $channel_3 $channel_2
mos::row $sense_down $x_sense $y_3 [stack 7 D2 SA] [lrepeat 8 VCM] $channel_3 $channel_4
mos::row $sense_up $x_sense $y_4 [stack 7 D1 SB] [lrepeat 8 OUTN] $channel_5 $channel_4
foreach {device y} [list $sense_down $y_1 $sense_up $y_2 $sense_down $y_3 $sense_up $y_4] {patch $device $x_sense $y}
mos::row $tails_down $x_tails $y_5 [stack 2 SA VSS SB VSS] [lrepeat 9 VBNC] $channel_5 $channel_6
mos::row $tails_up $x_tails $y_6 [stack 2 SB VSS SA VSS] [lrepeat 9 VBNC] $channel_7 $channel_6
mos::row $diode $x_diode $y_7 [concat {N3 VSS} [stack 3 VCMFB VSS]] {N3 N3 VCMFB VCMFB VCMFB VCMFB} $channel_8 $channel_7

# FEEDFORWARD CAPACITORS
# One unit a column, ABBAAB, CFP on A, above the PMOS row so that the D2 spine
# stays short. Top plates leave south to the D2 bus, bottom plates north.
set columns [list {{1 CFP}} {{1 CFN}} {{1 CFN}} {{1 CFP}} {{1 CFP}} {{1 CFN}}]
set x_array -10.345
set y_array [expr {$mim::plate + 4.0}]
mim::draw $x_array $y_array $columns {
    CFP {D2 OUTP s n}
    CFN {D2 OUTN s n}
} {s {{D2 m5}} n {{OUTP m5} {OUTN m5}}} {n w s w} {D2}

# SPINES AND RINGS
set spines {VDD -1.0 D1 -2.2 D2 -3.4 N3 -4.6 VCMFB -5.8 SA -7.0 SB -8.2 VCM -9.4 OUTP -10.6 OUTN -11.8 VSS -13.0}
set top_bus [expr {$y_array + 2 * $mim::pitch + $mim::plate + 1.0}]
set bottom_bus [expr {$y_array - $mim::plate - 1.0 - 2 * $mim::half}]
foreach {net y} [list D2 $bottom_bus OUTP $top_bus OUTN [expr {$top_bus + $mim::bus_pitch}]] {
    set x [dict get $spines $net]
    mim::rect via4 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 1.7}]
    lappend mos::span($net) [expr {$y + 1.0}]
}
mos::tie VDD $mirror_2 $x_mm2 $y_p -1.0
mos::bridge $mirror_2 $x_mm2 $load $x_ml2 $y_p
mos::bridge $load $x_ml2 $load $x_ml1 $y_p
mos::bridge $load $x_ml1 $load $x_mm $y_p
foreach {device y} [list $sense_down $y_1 $sense_up $y_2 $sense_down $y_3 $sense_up $y_4] {mos::tie VSS $device $x_sense $y -13.0}
mos::tie VSS $tails_down $x_tails $y_5 -13.0
mos::tie VSS $tails_up $x_tails $y_6 -13.0
mos::tie VSS $diode $x_diode $y_7 -13.0
mos::wire $spines

# PINS
# The array labels OUTP and OUTN on its buses.
foreach net {VCM VBNC VCMFB VDD VSS} {mos::pin $net $spines}

select top cell
lassign [box size] width height
puts "cmfb: [box values] um, area [format %.0f [expr {$width * $height}]] um2"
writeall force cmfb $mim::unit {*}[lsort -unique $mos::cells]
gds write cmfb.gds
quit -noprompt
