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
[ -s flat.sp ] || fail "no flat.sp"
cp flat.sp released.sp

supply=$(awk '$1 == "vdd" && $2 == "vdd" { print $4; exit }' released.sp)
[ -n "$supply" ] || fail "no vdd source in released.sp"
grep -q '^vrst rst_d 0 ' released.sp || fail "no vrst source in released.sp"

# NODESETS FROM THE RESET SOLUTION
grep '^\.ic ' reset_op.txt \
    | grep -v -e 'rst' -e 'set' -e '(vdd)' -e '_d)' -e '\.1) ' \
    | sed 's/^\.ic /.nodeset /' > reset_op.inc

# RELEASE
# flat.sp is the deck as flatten_caps.sh left it, with RST_N low.
# At most 500 Newton iterations: 15 to 68 at tt, slow and fast, over 200 in some
# fast mismatch samples. The decks turn gmin, source stepping and the transient
# fallback off (design note "Released operating point at 0 C").
grep -q '^\.temp ' released.sp || fail "no .temp line in flat.sp"
sed -i \
    -e "s/^vrst rst_d 0 .*/vrst rst_d 0 $supply/" \
    -e '/^\.end$/i .include reset_op.inc' \
    -e '/^\.end$/i .option itl1=500' \
    released.sp

echo "released operating point: RST_N at $supply V, $(grep -c '' reset_op.inc) nodesets"
