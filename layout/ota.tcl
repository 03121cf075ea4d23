source [file join [file dirname [info script]] mim_array.tcl]
source [file join [file dirname [info script]] mos_row.tcl]

load ota
set mim::unit [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11 doports 0]
load ota
units microns

# DEVICES
# A unit is two fingers around one drain. Pairs repeat ABBA by unit, the tail
# devices run ABAABBAABA (12 and 8 fingers), and the PMOS cascodes are split
# ABBA by finger into three diffusions.
set pmos_pair [mos::device sg13_hv_pmos 4 4 20 1]
set cascode_1 [mos::device sg13_lv_pmos 8 1 1 0]
set cascode_2 [mos::device sg13_lv_pmos 8 1 2 0]
set nmos_cascode [mos::device sg13_lv_nmos 4 1 1 1]
set pair_upper [mos::device sg13_hv_nmos 10 2.5 40 0]
set pair_lower [mos::device sg13_hv_nmos 10 2.5 40 1]
set tail [mos::device sg13_lv_nmos 1 4 20 0]

proc height {device} {lassign [dict get $device outline] - y1 - y2; return [expr {$y2 - $y1}]}
proc width {device} {lassign [dict get $device outline] x1 - x2 -; return [expr {$x2 - $x1}]}

proc below {tracks device} {return [expr {[mos::bottom $tracks] - [height $device] / 2}]}
proc under {y device} {return [expr {$y - [height $device] / 2}]}

# Strips and gates of a row of two-finger units: sources on every even strip.
proc fingers {pattern source drains gates} {
    set strips [list $source]
    set fingers {}
    foreach unit [split $pattern ""] {
        lappend strips [dict get $drains $unit] $source
        lappend fingers [dict get $gates $unit] [dict get $gates $unit]
    }
    return [list $strips $fingers]
}

# ROWS
# Top to bottom along the current path. Each channel holds the tracks of the
# row above first and of the row below last, and the summing-node tracks keep
# 3.2 um between them.
set channel_0 [mos::channel 0 {GPP GPN}]
set y_a [below $channel_0 $pmos_pair]
set channel_1 [mos::channel [under $y_a $pmos_pair] {VDD DP1 DP2 OUTN OUTP}]
set y_b [below $channel_1 $cascode_2]
set channel_2 [mos::channel [under $y_b $cascode_2] {VCP VCN}]
set y_c [below $channel_2 $nmos_cascode]
set channel_3 [mos::channel [under $y_c $nmos_cascode] {OUTN OUTP DN1 DN2 TN}]
set y_d1 [below $channel_3 $pair_upper]
set channel_4 [mos::channel [under $y_d1 $pair_upper] {INP_S 2.4 INN_S}]
set y_d2 [below $channel_4 $pair_lower]
set channel_5 [mos::channel [under $y_d2 $pair_lower] {DN1 DN2 TN VSS}]
set y_e [below $channel_5 $tail]
set channel_6 [mos::channel [under $y_e $tail] {VBNT VCMFB}]

set middle [expr {[width $pair_upper] / 2}]
# Devices beside a wide row sit between its strips, so that stubs into a shared
# channel keep their distance.
set x_c1 [expr {$middle - 6.57}]
set x_c2 [expr {$middle + 6.57}]
set x_n1 [expr {$middle - 4.32}]
set x_n2 [expr {$middle + 4.32}]

lassign [fingers ABBAABBAAB VDD {A DP1 B DP2} {A GPP B GPN}] strips gates
mos::row $pmos_pair $middle $y_a $strips $gates $channel_1 $channel_0
mos::row $cascode_1 $x_c1 $y_b {DP1 OUTN} {VCP} $channel_1 $channel_2
mos::row $cascode_2 $middle $y_b {DP2 OUTP DP2} {VCP VCP} $channel_1 $channel_2
mos::row $cascode_1 $x_c2 $y_b {OUTN DP1} {VCP} $channel_1 $channel_2
mos::row $nmos_cascode $x_n1 $y_c {DN1 OUTN} {VCN} $channel_3 $channel_2
mos::row $nmos_cascode $x_n2 $y_c {OUTP DN2} {VCN} $channel_3 $channel_2
lassign [fingers [string repeat ABBA 5] TN {A DN1 B DN2} {A INP_S B INN_S}] strips gates
mos::row $pair_upper $middle $y_d1 $strips $gates $channel_3 $channel_4
mos::row $pair_lower $middle $y_d2 $strips $gates $channel_5 $channel_4
lassign [fingers ABAABBAABA VSS {A TN B TN} {A VBNT B VCMFB}] strips gates
mos::row $tail $middle $y_e $strips $gates $channel_5 $channel_6

# OUTPUT CAPACITORS
# Twelve columns below the core, ABBA by column, COP on A. The two columns of
# five units of each side sit at the centre.
set six_a {{6 COP}}
set six_b {{6 CON}}
set five_a {{5 COP} {1 dummy}}
set five_b {{5 CON} {1 dummy}}
set columns [list $six_a $six_b $six_b $six_a $five_a $five_b $five_b $five_a $six_a $six_b $six_b $six_a]
set x_array -7.345
set y_array [expr {[mos::bottom $channel_6] - 12.0 - 7 * $mim::pitch - $mim::plate}]
mim::draw $x_array $y_array $columns {
    COP {OUTP VSS n s}
    CON {OUTN VSS n s}
} {n {{OUTP m5} {OUTN m5}} s {{VSS m4}}} {n w s w}

# SPINES AND RINGS
set spines {VDD -1.0 OUTN -2.2 OUTP -3.4 DN1 -4.6 DN2 -5.8 TN -7.0 VSS -8.2}
set top_bus [expr {$y_array + 7 * $mim::pitch + $mim::plate + 1.0}]
foreach {net y} [list OUTP $top_bus OUTN [expr {$top_bus + $mim::bus_pitch}]] {
    set x [dict get $spines $net]
    mim::rect via4 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 1.7}]
    lappend mos::span($net) [expr {$y + 1.0}]
}
lappend mos::span(VSS) [expr {$y_array - $mim::plate - 2.0}]
mos::tie VDD $pmos_pair $middle $y_a -1.0
mos::tie VDD $cascode_1 $x_c1 $y_b -1.0
mos::bridge $cascode_1 $x_c1 $cascode_2 $middle $y_b
mos::bridge $cascode_2 $middle $cascode_1 $x_c2 $y_b
mos::tie VSS $nmos_cascode $x_n1 $y_c -8.2
mos::bridge $nmos_cascode $x_n1 $nmos_cascode $x_n2 $y_c
mos::tie VSS $pair_upper $middle $y_d1 -8.2
mos::tie VSS $pair_lower $middle $y_d2 -8.2
mos::tie VSS $tail $middle $y_e -8.2
mos::wire $spines

# PINS
# The array labels OUTP, OUTN and VSS on its buses. VBPT is not used here and
# gets a pin of its own.
foreach net {GPP GPN VCP VCN INP_S INN_S VBNT VCMFB TN VDD} {mos::pin $net $spines}
mim::rect m3 -12.0 0.0 -11.6 0.4
mim::pin VBPT m3 -12.0 0.0 -11.6 0.4

select top cell
lassign [box size] width height
puts "ota: [box values] um, area [format %.0f [expr {$width * $height}]] um2"
writeall force ota $mim::unit {*}[lsort -unique $mos::cells]
gds write ota.gds
quit -noprompt
