#!/bin/sh
set -eu

# Any failure removes the listing, so that the deck's source command fails and voids
# the run instead of simulating an unreleased circuit.
trap '[ $? -eq 0 ] || rm -f released.sp' EXIT
fail() {
    echo "release_op: $1" >&2
    exit 1
}

[ -s reset_op.txt ] || fail "no reset_op.txt"
[ -s released.sp ] || fail "no released.sp"

supply=$(awk '$1 == "vdd" && $2 == "vdd" { print $4; exit }' released.sp)
[ -n "$supply" ] || fail "no vdd source in released.sp"
grep -q '^vrst rst_d 0 ' released.sp || fail "no vrst source in released.sp"

# The listing drops .temp, so it is taken from the deck that signoff wrote.
temperature=$(grep -h '^\.temp ' run.sp 2>/dev/null | head -n 1)
[ -n "$temperature" ] || fail "no .temp line in run.sp"

# NODESETS FROM THE RESET SOLUTION
grep '^\.ic ' reset_op.txt \
    | grep -v -e 'rst' -e 'set' -e '(vdd)' -e '_d)' -e '\.1) ' \
    | sed 's/^\.ic /.nodeset /' > reset_op.inc

# RELEASE
# The kit's cap_cmim puts 55 mOhm in series with each unit, which stamps 18 S a unit on
# its node's diagonal and leaves a pseudo-resistor's 0.3 pS below double precision, so
# Newton fails with RST_N high. At 1 kOhm the DC solution is the same and each unit's
# pole stays above 1 GHz.
sed -i \
    -e "s/^vrst rst_d 0 .*/vrst rst_d 0 $supply/" \
    -e 's/^\(r\.\S*\.r1 .*\) r=55m /\1 r=1k /' \
    -e "/^\\.end\$/i $temperature" \
    -e '/^\.end$/i .include reset_op.inc' \
    released.sp

echo "released operating point: RST_N at $supply V, $temperature, $(grep -c '' reset_op.inc) nodesets, $(grep -c ' r=1k ' released.sp) capacitor series resistors raised"
