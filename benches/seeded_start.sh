#!/bin/sh
set -eu

# Solves the operating point of flat.sp at reltol 1e-3 in a separate ngspice run and
# writes started.sp: flat.sp with every node of that point as a nodeset, so that the
# transient's own operating point at the deck's reltol starts from it. A separate run
# keeps the deck's own process to one more source, since a third load of the d_cosim
# model leaves the controller unconnected.
fail() {
    echo "seeded_start: $1" >&2
    exit 1
}
[ -s flat.sp ] || fail "no flat.sp"
rm -f start_op.txt started.sp
sed -e '/^\.end$/i .option reltol=1e-3' \
    -e '/^\.end$/i .control\nop\nwrnodev start_op.txt\n.endc' flat.sp > seed.sp
ngspice -b seed.sp > seed.log 2>&1 || fail "the seed operating point failed (seed.log)"
[ -s start_op.txt ] || fail "no start_op.txt (seed.log)"
grep '^\.ic ' start_op.txt | grep -v -e '_d)' -e '\.1) ' | sed 's/^\.ic /.nodeset /' > start_op.inc
[ -s start_op.inc ] || fail "no node in start_op.txt"
sed '/^\.end$/i .include start_op.inc' flat.sp > started.sp
echo "seeded_start: started.sp, $(grep -c '' start_op.inc) nodesets"
