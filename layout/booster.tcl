source [file join [file dirname [info script]] mim_array.tcl]
source [file join [file dirname [info script]] mos_row.tcl]

load booster
set mim::unit [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11 doports 0]
load booster
units microns

# DEVICES
# Each series stack is one diffusion with its inner strips left open. Tail A is
# split into an upper and a lower stack, and so is tail B. Narrow devices get a
# gate contact of half the gate length, because the full one comes within
# 0.18 um of their widened strip contacts (M1.b). MB sits in a p-well of its own
# on SBN.
set diode [mos::device sg13_lv_pmos 0.5 6 2 1]
set load [mos::device sg13_lv_pmos 8.2 10 22 1]
set load_cascode [mos::device sg13_lv_pmos 2.5 10 1 1]
set switch_p [mos::device sg13_lv_pmos 0.5 0.13 1 1 viagate 0 set_y_to_guard 0.8]
set servo [mos::device sg13_hv_pmos 10 10 1 1]
set mirror [mos::device sg13_hv_pmos 1 1 2 1]
set switch_n [mos::device sg13_lv_nmos 0.5 0.13 1 0 viagate 0 set_y_to_guard 0.8]
set pair_b [mos::isolated [mos::device sg13_lv_nmos 0.4 10 4 1]]
set pair_a [mos::device sg13_lv_nmos 0.4 10 1 0 polycov 50 viagate 50]
set sink [mos::device sg13_lv_nmos 0.6 6 2 1]
set damping_pair [mos::device sg13_hv_nmos 1 1 2 1]
set damping_tail [mos::device sg13_hv_nmos 3 10 2 1]
set tail_cascode [mos::device sg13_lv_nmos 0.5 2 1 1]
set tail_upper_a [mos::device sg13_lv_nmos 1.9 10 7 1]
set tail_upper_b [mos::device sg13_lv_nmos 0.6 10 2 1]
set tail_lower_a [mos::device sg13_lv_nmos 1.9 10 6 0]
set tail_lower_b [mos::device sg13_lv_nmos 0.6 10 2 0]

proc height {args} {
    set tallest 0
    foreach device $args {
        lassign [dict get $device outline] - y1 - y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
    }
    return $tallest
}
proc width {device} {lassign [dict get $device outline] x1 - x2 -; return [expr {$x2 - $x1}]}

# Centre of a device placed gap to the right of another one.
proc beside {left x_left right gap} {
    return [expr {$x_left + [width $left] / 2 + $gap + [width $right] / 2}]
}

# Strips of the narrow devices carry less Metal1 than M1.d asks, and open
# strips less Metal2 than M2.d, so each gets a patch on its stub side.
proc widen {device x y up open} {
    set middle [expr {$y + [dict get $device middle]}]
    set y1 [expr {$up ? $middle - 0.3 : $middle - 0.05}]
    set y2 [expr {$up ? $middle + 0.05 : $middle + 0.3}]
    foreach at [dict get $device strips] net $open {
        set xs [expr {$x + $at}]
        mim::rect m1 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
        if {$net eq ""} {mim::rect m2 [expr {$xs - 0.15}] [expr {$y1 - 0.05}] [expr {$xs + 0.15}] [expr {$y2 + 0.05}]}
    }
}

# The gate pad of a 0.13 um switch has no via of its own, because its Metal2
# would crowd the strips. A Metal1 riser takes the gate 0.45 um further out to
# a via, and the stub starts there.
proc riser {device x y up} {
    set pad [expr {$y + [dict get $device pad]}]
    set end [expr {$pad + ($up ? 0.45 : -0.45)}]
    mim::rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$end + ($up ? 0.15 : -0.15)}]
    mim::rect via1 [expr {$x - 0.15}] [expr {$end - 0.15}] [expr {$x + 0.15}] [expr {$end + 0.15}]
    return [dict replace $device pad [expr {$end - $y}]]
}


# ROWS
# The load and the servo at the top, the converter in the middle and the
# tails at the bottom. Each channel holds the tracks of the row above first and
# of the row below last. X and G run only in the two channels around the servo
# row, with a spare pitch between them.
set h1 [height $diode $load $load_cascode]
set h2 [height $switch_p $servo $mirror]
set h3 [height $switch_n $pair_b $pair_a $sink $damping_pair $damping_tail]
set h5 [height $tail_cascode $tail_upper_a $tail_upper_b]
set h6 [height $tail_lower_a $tail_lower_b]

set channel_0 [mos::channel 0 {VBPBC VBPB Y}]
set y1 [expr {[mos::bottom $channel_0] - $h1 / 2}]
set channel_1 [mos::channel [expr {$y1 - $h1 / 2}] {VDD XL2 Y X 0.8 G EN_B GD}]
set y2 [expr {[mos::bottom $channel_1] - $h2 / 2}]
set channel_2 [mos::channel [expr {$y2 - $h2 / 2}] {VDD SB SBN G 0.8 X SA VBNY GD VPR}]
set y3 [expr {[mos::bottom $channel_2] - $h3 / 2}]
set channel_3 [mos::channel [expr {$y3 - $h3 / 2}] {EN Y SBN VSS VBNBC VBNB X GT GD}]
set y5 [expr {[mos::bottom $channel_3] - $h5 / 2}]
set channel_5 [mos::channel [expr {$y5 - $h5 / 2}] {SA TA2 TB2 SBN TA1B TB1B VSS}]
set y6 [expr {[mos::bottom $channel_5] - $h6 / 2}]
set channel_6 [mos::channel [expr {$y6 - $h6 / 2}] {VBNB}]

# Columns are set so that the stubs of X, G, SB and SBN from the servo row and
# from the converter row meet on the same x.
set x_switch 1.2
set x_pair_a 20.72
set x_servo [expr {$x_pair_a + [lindex [dict get $pair_a strips] 0] - [lindex [dict get $servo strips] 1]}]
set x_mirror [beside $servo $x_servo $mirror 3.0]
set x_sink 35.57
set x_damping_pair [beside $sink $x_sink $damping_pair 3.0]
set x_damping_tail [beside $damping_pair $x_damping_pair $damping_tail 1.5]
set x_pair_b [beside $damping_tail $x_damping_tail $pair_b 1.5]
set x_diode 7.16
set x_load_cascode 29.69
set x_load [beside $load_cascode $x_load_cascode $load 2.0]
set x_cascode_a 13.14
set x_upper_a [beside $tail_cascode $x_cascode_a $tail_upper_a 2.0]
set x_upper_b [beside $tail_upper_a $x_upper_a $tail_upper_b 2.0]
set x_cascode_b [beside $tail_upper_b $x_upper_b $tail_cascode 2.0]
set x_lower_b [expr {1.0 + [width $tail_lower_b] / 2}]
set x_lower_a [beside $tail_lower_b $x_lower_b $tail_lower_a 2.0]

set switch_p [riser $switch_p $x_switch $y2 1]
set switch_n [riser $switch_n $x_switch $y3 0]

set load_strips [concat XL2 [lrepeat 21 {}] VDD]
set upper_a_strips [concat TA2 [lrepeat 6 {}] TA1B]
set lower_a_strips [concat VSS [lrepeat 5 {}] TA1B]

mos::row $diode $x_diode $y1 {Y {} VDD} {Y Y} $channel_1 $channel_0
mos::row $load_cascode $x_load_cascode $y1 {X XL2} {VBPBC} $channel_1 $channel_0
mos::row $load $x_load $y1 $load_strips [lrepeat 22 VBPB] $channel_1 $channel_0

mos::row $switch_p $x_switch $y2 {SB SBN} {EN_B} $channel_2 $channel_1 1
mos::row $servo $x_servo $y2 {VDD X} {G} $channel_2 $channel_1
mos::row $mirror $x_mirror $y2 {GD VDD X} {GD GD} $channel_2 $channel_1

mos::row $switch_n $x_switch $y3 {SB SBN} {EN} $channel_2 $channel_3 1
mos::row $pair_b $x_pair_b $y3 {Y {} {} {} SBN} {X X X X} $channel_3 $channel_2
mos::well $pair_b $x_pair_b $y3 4 VDD [expr {$x_pair_b - 6.0}] $channel_2
mos::row $pair_a $x_pair_a $y3 {X SA} {Y} $channel_2 $channel_3
mos::row $sink $x_sink $y3 {Y {} VSS} {VBNY VBNY} $channel_3 $channel_2
mos::row $damping_pair $x_damping_pair $y3 {X GT GD} {X G} $channel_3 $channel_2
mos::row $damping_tail $x_damping_tail $y3 {GT {} VSS} {VPR VPR} $channel_3 $channel_2

mos::row $tail_cascode $x_cascode_a $y5 {SA TA2} {VBNBC} $channel_5 $channel_3
mos::row $tail_upper_a $x_upper_a $y5 $upper_a_strips [lrepeat 7 VBNB] $channel_5 $channel_3
mos::row $tail_upper_b $x_upper_b $y5 {TB1B {} TB2} {VBNB VBNB} $channel_5 $channel_3
mos::row $tail_cascode $x_cascode_b $y5 {TB2 SBN} {VBNBC} $channel_5 $channel_3
mos::row $tail_lower_b $x_lower_b $y6 {TB1B {} VSS} {VBNB VBNB} $channel_5 $channel_6
mos::row $tail_lower_a $x_lower_a $y6 $lower_a_strips [lrepeat 6 VBNB] $channel_5 $channel_6

widen $diode $x_diode $y1 1 {Y {} VDD}
widen $load_cascode $x_load_cascode $y1 1 {X XL2}
widen $load $x_load $y1 1 $load_strips
widen $pair_a $x_pair_a $y3 0 {X SA}
widen $pair_b $x_pair_b $y3 1 {Y {} {} {} SBN}
widen $sink $x_sink $y3 1 {Y {} VSS}
widen $tail_upper_a $x_upper_a $y5 1 $upper_a_strips
widen $tail_upper_b $x_upper_b $y5 1 {A {} B}
widen $tail_lower_a $x_lower_a $y6 0 $lower_a_strips
widen $tail_lower_b $x_lower_b $y6 0 {A {} B}

# FILTER ARRAY
# CS is 25 columns of eight units above the core, as wide as the load row, both
# plates leaving at the bottom. The VDD bus lies next to the array and the G bus below it, next to the
# core, so that only the quiet load row faces G.
set columns [lrepeat 25 {{8 CS}}]
set x_array [expr {-6.5 + $mim::plate}]
set y_array [expr {8.0 + $mim::plate}]
mim::draw $x_array $y_array $columns {CS {G VDD s s}} {n {} s {{VDD m4} {G m5}}} {n w s w} {G}
set y_vdd_bus [expr {$y_array - $mim::plate - 2.0}]
set y_g_bus [expr {$y_array - $mim::plate - 6.0}]

# SPINES
# X, SA and G get short straps beside their devices instead of spines at the
# left edge.
set x_x 21.9
set x_sa 25.94
set x_g 37.5
set x_gd [expr {$x_mirror - 2.0}]
set spines [list VDD -1.0 VSS -2.2 Y -3.4 SBN -4.6 VBNB -5.8 X $x_x SA $x_sa G $x_g GD $x_gd]
lappend mos::span(VDD) $y_vdd_bus
lappend mos::span(G) $y_g_bus
mim::rect via4 [expr {$x_g - 0.3}] [expr {$y_g_bus - 0.7}] [expr {$x_g + 0.3}] [expr {$y_g_bus + 0.7}]

# RINGS
mos::tie VDD $diode $x_diode $y1 -1.0
mos::bridge $diode $x_diode $load_cascode $x_load_cascode $y1
mos::bridge $load_cascode $x_load_cascode $load $x_load $y1
mos::tie VDD $switch_p $x_switch $y2 -1.0
mos::bridge $switch_p $x_switch $servo $x_servo $y2
mos::bridge $servo $x_servo $mirror $x_mirror $y2
mos::tie VSS $switch_n $x_switch $y3 -2.2
mos::bridge $switch_n $x_switch $pair_a $x_pair_a $y3
mos::bridge $pair_a $x_pair_a $sink $x_sink $y3
mos::bridge $sink $x_sink $damping_pair $x_damping_pair $y3
mos::bridge $damping_pair $x_damping_pair $damping_tail $x_damping_tail $y3
mos::tie VSS $tail_cascode $x_cascode_a $y5 -2.2
mos::bridge $tail_cascode $x_cascode_a $tail_upper_a $x_upper_a $y5
mos::bridge $tail_upper_a $x_upper_a $tail_upper_b $x_upper_b $y5
mos::bridge $tail_upper_b $x_upper_b $tail_cascode $x_cascode_b $y5
mos::tie VSS $tail_lower_b $x_lower_b $y6 -2.2
mos::bridge $tail_lower_b $x_lower_b $tail_lower_a $x_lower_a $y6
mos::wire $spines

# PINS
# The array labels VDD on its bus.
foreach net {X SA SB EN EN_B G VBNB VBNBC VBPB VBPBC VBNY VPR VSS} {mos::pin $net $spines}

select top cell
lassign [box size] width height
puts "booster: [box values] um, area [format %.0f [expr {$width * $height}]] um2"
writeall force booster $mim::unit {*}[lsort -unique $mos::cells]
gds write booster.gds
quit -noprompt
