#!/bin/sh
set -eu

# The pseudo-resistor leaf alone at one corner: its resistance at 10 mV, the settle
# switch's on-resistance at the node voltages of its uses and its off leakage into
# the teraohm side. Plain ngspice with the kit's corner libraries, no signoff.

corner=${1:-tt}
case $corner in
    tt)   process=tt; vdd=1.2;  temp=27 ;;
    slow) process=ss; vdd=1.08; temp=0 ;;
    fast) process=ff; vdd=1.32; temp=70 ;;
    *) echo "settle_switch: unknown corner $corner" >&2; exit 1 ;;
esac
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
root=$(pwd)
folder=build/review/settle_switch/$corner
for cell in pseudo_res bias; do
    [ -s build/xschem/$cell.spice ] || { echo "settle_switch: run make netlists first" >&2; exit 1; }
done
rm -rf "$folder"
mkdir -p "$folder"

# DECK
cat > "$folder/run.sp" <<DECK
* settle switch at $corner, $vdd V, $temp C
.lib $kit/models/cornerMOShv.lib mos_$process
.lib $kit/models/cornerMOSlv.lib mos_$process
.temp $temp
.param vdd=$vdd
.option gmin=1e-15 pivtol=1e-21 pivrel=1e-5 itl1=500
.include $root/build/xschem/pseudo_res.spice
.include $root/build/xschem/bias.spice
.include $root/benches/review/settle_switch.cir
DECK
{
    echo "set num_threads=1"
    for model in psp103 psp103_nqs; do echo "osdi $kit/osdi/$model.osdi"; done
} > "$folder/.spiceinit"

# RUN
( cd "$folder" && SPICE_USERINIT_DIR=$(pwd) ngspice -b run.sp > run.log 2>&1 ) \
    || { echo "settle_switch: ngspice failed, see $folder/run.log" >&2; exit 1; }
# Gmin and source stepping may fail at some sweep points before the transient
# operating point takes over, so only errors and aborted analyses void the run.
if grep -qi "error\|aborted" "$folder/run.log"; then
    echo "settle_switch: a measure or the sweep failed, see $folder/run.log" >&2
    exit 1
fi

# FIGURES
# fA times TOhm is mV: the offset that the leak puts across the pseudo-resistor.
awk -v corner="$corner" '
    $2 == "=" && $1 ~ /^(ron|leak|pair|cap|res|replica|vbp)/ {
        name = $1
        gsub(/\./, "p", name)
        value[name] = $3
        printf "%s %s = %.4g\n", corner, name, $3
    }
    END {
        split("0p15 0p6 0p95", nodes)
        split("015 060 095", chains)
        for (i = 1; i <= 3; i++) {
            node = nodes[i]
            resistance = value["res_tohm_" chains[i]]
            printf "%s offset_mv_%s = %.3g\n", corner, node, value["leak_fa_" node] * resistance
            printf "%s offset_first_mv_%s = %.3g\n", corner, node, value["leak_first_fa_" node] * resistance
        }
    }' "$folder/run.log"
