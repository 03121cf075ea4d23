#!/bin/sh
set -eu

# The kit's cap_cmim puts 55 mOhm in series with each unit. At that value every unit
# stamps 18 S on its node's diagonal, which hides a pseudo-resistor's 0.3 pS below
# double precision: in .op a teraohm node lands tens of millivolts off, and in .tran
# it drifts by about 0.1 pA a unit. The listing written by the deck gets each unit's
# resistor dropped and its capacitor joined to PLUS, which leaves out 55 mOhm against
# the unit's 160 kOhm reactance at 10 MHz.
listing=${1:?usage: flatten_caps.sh LISTING}

trap '[ $? -eq 0 ] || rm -f "$listing"' EXIT
[ -s "$listing" ] || { echo "flatten_caps: no $listing" >&2; exit 1; }

awk '
    $1 ~ /^r\..*\.r1$/ && $4 == "r=55m" { inner[$3] = $2; dropped++; next }
    $1 ~ /^c\..*\.c1$/ && ($2 in inner) { $2 = inner[$2] }
    { print }
    END { print dropped + 0 > "/dev/stderr" }
' "$listing" > "$listing.tmp" 2> "$listing.count"
mv "$listing.tmp" "$listing"
dropped=$(cat "$listing.count")
rm -f "$listing.count"
[ "$dropped" -gt 0 ] || { echo "flatten_caps: no capacitor series resistor in $listing" >&2; exit 1; }

# The listing drops .temp, so it is taken from the deck that signoff wrote.
temperature=$(grep -h '^\.temp ' run.sp 2>/dev/null | head -n 1)
[ -n "$temperature" ] || { echo "flatten_caps: no .temp line in run.sp" >&2; exit 1; }
sed -i "/^\\.end\$/i $temperature" "$listing"

echo "flatten_caps: $listing, $temperature, $dropped capacitor series resistors dropped"
