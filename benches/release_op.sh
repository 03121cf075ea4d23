#!/bin/sh
# Writes the released circuit for the operating-point benches.
#
# The deck is read with RST_N low, where every pseudo-resistor is shorted and ngspice
# finds the operating point at once. Its solution (reset_op.txt) and its listing
# (released.sp) are taken here: RST_N goes to the supply and every node except the
# control path is seeded with its reset value as a nodeset.
#
# The kit's cap_cmim holds a 55 mOhm series resistor. A node that carries many of
# them sums 18 S a unit on its diagonal, so a pseudo-resistor's 0.3 pS drops below
# double precision there and Newton fails with RST_N high. The listing raises that
# resistor to 1 kOhm, which leaves the DC solution unchanged and puts the pole of
# each unit above 1 GHz.
set -eu

[ -s reset_op.txt ] || { echo "release_op: no reset_op.txt" >&2; exit 1; }
[ -s released.sp ] || { echo "release_op: no released.sp" >&2; exit 1; }

supply=$(awk '$1 == "vdd" && $2 == "vdd" { print $4; exit }' released.sp)
[ -n "$supply" ] || { echo "release_op: no vdd source in released.sp" >&2; exit 1; }
grep -q '^vrst rst_d 0 ' released.sp || { echo "release_op: no vrst source in released.sp" >&2; exit 1; }

# NODESETS
grep '^\.ic ' reset_op.txt \
    | grep -v -e 'rst' -e 'set' -e '(vdd)' -e '_d)' -e '\.1) ' \
    | sed 's/^\.ic /.nodeset /' > reset_op.inc

# RELEASE
sed -i \
    -e "s/^vrst rst_d 0 .*/vrst rst_d 0 $supply/" \
    -e 's/^\(r\.\S*\.r1 .*\) r=55m /\1 r=1k /' \
    -e '/^\.end$/i .include reset_op.inc' \
    released.sp

echo "released operating point: RST_N at $supply V, $(grep -c '' reset_op.inc) nodesets, $(grep -c ' r=1k ' released.sp) capacitor series resistors raised"
