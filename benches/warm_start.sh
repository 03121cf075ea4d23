#!/bin/sh
set -eu

# The reset operating point at 0 C finds no DC solution from scratch, while at 27 C it
# converges at once. So the deck first solves flat.sp at 27 C (warm.sp) and then at its
# own temperature with the warm solution as nodesets (reset.sp).
mode=${1:?usage: warm_start.sh warm|seed}
fail() {
    echo "warm_start: $1" >&2
    exit 1
}
[ -s flat.sp ] || fail "no flat.sp"
grep -q '^\.temp ' flat.sp || fail "no .temp line in flat.sp"

case $mode in
warm)
    rm -f reset.sp
    # Newton from scratch never converged here; straight to gmin stepping.
    sed -e 's/^\.temp .*/.temp 27/' -e '/^\.end$/i .option noopiter' flat.sp > warm.sp
    echo "warm_start: warm.sp at 27 C"
    ;;
seed)
    trap '[ $? -eq 0 ] || rm -f reset.sp' EXIT
    [ -s warm_op.txt ] || fail "no warm_op.txt"
    grep '^\.ic ' warm_op.txt \
        | grep -v -e '(vdd)' -e '_d)' -e '\.1) ' \
        | sed 's/^\.ic /.nodeset /' > warm_op.inc
    # 13 to 17 iterations where Newton converges; same slow solution at 500 as 5000.
    sed -e '/^\.end$/i .include warm_op.inc' -e '/^\.end$/i .option itl1=500' flat.sp > reset.sp
    echo "warm_start: reset.sp, $(grep -c '' warm_op.inc) nodesets from 27 C"
    ;;
*)
    fail "unknown mode $mode"
    ;;
esac
