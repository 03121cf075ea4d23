source [file join [file dirname [info script]] mim_array.tcl]
source [file join [file dirname [info script]] mos_row.tcl]

units microns
load cmfb

# DEVICES
# The sense quad is one diffusion, D1 MA1 SA MA2 D2 MB2 SB MB1 D1, so the two
# devices on D1 and the two on D2 share one centroid.
set loads [mos::device sg13_lv_pmos 1 2 2 1]
set mirror [mos::device sg13_lv_pmos 1 2 1 1]
set quad [mos::device sg13_lv_nmos 1 2 4 0]
set tails [mos::device sg13_lv_nmos 1 4 2 1]
set diode [mos::device sg13_lv_nmos 1 4 1 1]

proc height {device} {lassign [dict get $device outline] - y1 - y2; return [expr {$y2 - $y1}]}
proc width {device} {lassign [dict get $device outline] x1 - x2 -; return [expr {$x2 - $x1}]}


# ROWS
# Top to bottom: loads and mirror, sense quad, tails and diode. Each channel
# holds the tracks of the row above first and of the row below last.
set gates_p [mos::channel 0 {D2 D1}]
set y_p [expr {[mos::bottom $gates_p] - [height $loads] / 2}]
set channel_1 [mos::channel [expr {$y_p - [height $loads] / 2}] {VDD VCMFB D1 D2 SA SB}]
set y_q [expr {[mos::bottom $channel_1] - [height $quad] / 2}]
set channel_2 [mos::channel [expr {$y_q - [height $quad] / 2}] {OUTP VCM OUTN VBNC VCMFB}]
set y_t [expr {[mos::bottom $channel_2] - [height $tails] / 2}]
set channel_3 [mos::channel [expr {$y_t - [height $tails] / 2}] {SA VSS SB VCMFB}]

set x_loads [expr {[width $loads] / 2}]
set x_mirror [expr {[width $loads] + 1.0 + [width $mirror] / 2}]
set x_quad [expr {[width $quad] / 2 + 1.19}]
set x_tails [expr {[width $tails] / 2}]
set x_diode [expr {[width $tails] + 1.0 + [width $diode] / 2}]

mos::row $loads $x_loads $y_p {D2 VDD D1} {D2 D1} $channel_1 $gates_p
mos::row $mirror $x_mirror $y_p {VDD VCMFB} {D1} $channel_1 $gates_p
mos::row $quad $x_quad $y_q {D1 SA D2 SB D1} {OUTP VCM VCM OUTN} $channel_1 $channel_2
mos::row $tails $x_tails $y_t {SA VSS SB} {VBNC VBNC} $channel_3 $channel_2
mos::row $diode $x_diode $y_t {VSS VCMFB} {VCMFB} $channel_3 $channel_2

# SPINES AND RINGS
set spines {VDD -1.0 D1 -2.2 D2 -3.4 VCMFB -4.6 SA -5.8 SB -7.0 VSS -8.2}
mos::tie VDD $loads $x_loads $y_p -1.0
mos::tie VSS $quad $x_quad $y_q -8.2
mos::tie VSS $tails $x_tails $y_t -8.2
mos::bridge $loads $x_loads $mirror $x_mirror $y_p
mos::bridge $tails $x_tails $diode $x_diode $y_t
mos::wire $spines

# PINS
foreach net {OUTP OUTN VCM VCMFB VBNC VDD VSS} {mos::pin $net $spines}

select top cell
lassign [box size] width height
puts "cmfb: [box values] um, area [format %.0f [expr {$width * $height}]] um2"
writeall force cmfb {*}[lsort -unique $mos::cells]
gds write cmfb.gds
quit -noprompt
