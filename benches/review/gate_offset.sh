#!/bin/sh
set -eu

# With the DC loop closed through Rf, 1 mV in series with one NMOS gate moves the
# differential output by about 1 mV, not by the OTA's open-loop gain times it.

corner=${1:-tt}
folder=build/review/gate_offset
rm -rf "$folder"
signoff sim signoff/vilbiofront.toml ac --corner "$corner" --out "$folder" > "$folder.log" 2>&1 || true
run="$folder/spec/ac/$corner"
[ -s "$run/figures.txt" ] || { echo "gate_offset: the ac bench printed no figures, see $run/run.log" >&2; exit 1; }

# OFFSET COPY
cp -r "$run" "$run.offset"
sed -i -e '/^\.subckt ota /,/^\.ends/ s/^XMN1 DN1 INP_S TN /XMN1 DN1 INP_G TN /' \
       -e '/^\.subckt ota /,/^\.ends/ s/^\.ends/vgate_offset INP_G INP_S 1m\n.ends/' "$run.offset/cells.spice"
grep -q '^vgate_offset INP_G INP_S 1m' "$run.offset/cells.spice" || { echo "gate_offset: no ota in cells.spice" >&2; exit 1; }
rm -f "$run.offset/figures.txt"
( cd "$run.offset" && SPICE_USERINIT_DIR="$(cd ../../../spice && pwd)" ngspice -b run.sp > run.log 2>&1 ) || true

for case in "$run" "$run.offset"; do
    /usr/bin/python3 benches/opfigures.py "$case" > "$case/checked.txt" \
        || { echo "gate_offset: $case did not reach a checked operating point" >&2; exit 1; }
done
printf '%s, schematic: vod_mv as built %s, with 1 mV on one gate %s\n' "$corner" \
    "$(awk '$1 == "vod_mv" { print $3 }' "$run/checked.txt")" \
    "$(awk '$1 == "vod_mv" { print $3 }' "$run.offset/checked.txt")"
