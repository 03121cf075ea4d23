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
# flat.sp is the deck as flatten_caps.sh left it, with RST_N low. The released
# operating point is Newton's from the reset solution, at the deck's tolerances.
# Where that fails, gmin and source stepping are not tried: in the runs of the
# design note "Released operating point at 0 C" they ended on a state with both
# outputs at VSS, which a 300 s transient from the reset solution did not reach.
# opfigures.py rejects the transient fallback that follows. Where Newton converges it
# takes 15 to 68 iterations (fast, tt, slow), so its limit here is 500 instead of the
# sign-off options' 5000, and a run that has no released point fails in seconds.
grep -q '^\.temp ' released.sp || fail "no .temp line in flat.sp"
sed -i \
    -e "s/^vrst rst_d 0 .*/vrst rst_d 0 $supply/" \
    -e '/^\.end$/i .include reset_op.inc' \
    -e '/^\.end$/i .option gminsteps=0 srcsteps=0 itl1=500' \
    released.sp

echo "released operating point: RST_N at $supply V, $(grep -c '' reset_op.inc) nodesets"
