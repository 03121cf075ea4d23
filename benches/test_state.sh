#!/bin/sh
set -eu

# stab's test-state channel in one state: flat.sp and warm_op.txt for warm_start.sh seed.
# 0 INP on, 1 INN on, 2 INP off, 3 INN off (booster).
state=${1:?usage: test_state.sh 0|1|2|3}
fail() {
    echo "test_state: $1" >&2
    exit 1
}
[ -s both.sp ] || fail "no both.sp"
[ -s reset_both.txt ] || fail "no reset_both.txt"
cp both.sp flat.sp
cp reset_both.txt warm_op.txt
sed -i -e /loop/d -e /icm_/d -e /ota_/d flat.sp warm_op.txt

supply=$(awk '$1 == "vdd" && $2 == "vdd" { print $4; exit }' flat.sp)
[ -n "$supply" ] || fail "no vdd source in flat.sp"
case $state in
0) bst=$supply inj_p=$supply inj_n=0 hold_p=0 hold_n=$supply ;;
1) bst=$supply inj_p=0 inj_n=$supply hold_p=$supply hold_n=0 ;;
2) bst=0 inj_p=$supply inj_n=0 hold_p=0 hold_n=$supply ;;
3) bst=0 inj_p=0 inj_n=$supply hold_p=$supply hold_n=0 ;;
*) fail "unknown state $state" ;;
esac
for control in "bst_en $bst" "inj_p $inj_p" "inj_n $inj_n" "hold_p $hold_p" "hold_n $hold_n"; do
    set -- $control
    grep -q "^v$1_state $1_state_d 0 " flat.sp || fail "no v$1_state source in flat.sp"
    sed -i "s/^v$1_state $1_state_d 0 .*/v$1_state $1_state_d 0 $2/" flat.sp
done

# No nodesets on logic: state 0's levels would fight this state's.
sed -i -e '/xstate\.en_/d' -e '/xstate\.xtest_inject\./d' \
    -e '/state_bst_en/d' -e '/state_inj_/d' -e '/state_hold_/d' warm_op.txt
echo "test_state: state $state, BST_EN $bst, INJ_P $inj_p, INJ_N $inj_n, HOLD_P $hold_p, HOLD_N $hold_n"
