#!/usr/bin/env bash
# Block deck runner

set -euo pipefail

usage() {
    echo "usage: scripts/run_block.sh DECK CORNER" >&2
    echo "corners: tt ss ff sf fs ss_hot ff_low tt_wcs tt_bcs" >&2
    exit 2
}

[ $# -eq 2 ] || usage
deck=$1
corner=$2

# resolve corner
passives=typ
case $corner in
    tt)     section=mos_tt; vdd=1.20; temp=27 ;;
    ss)     section=mos_ss; vdd=1.08; temp=-20; passives=wcs ;;
    ff)     section=mos_ff; vdd=1.32; temp=100; passives=bcs ;;
    sf)     section=mos_sf; vdd=1.08; temp=100 ;;
    fs)     section=mos_fs; vdd=1.32; temp=-20 ;;
    ss_hot) section=mos_ss; vdd=1.08; temp=100 ;;
    ff_low) section=mos_ff; vdd=1.08; temp=100 ;;
    tt_wcs) section=mos_tt; vdd=1.20; temp=27; passives=wcs ;;
    tt_bcs) section=mos_tt; vdd=1.20; temp=27; passives=bcs ;;
    *) echo "run_block: unknown corner '$corner'" >&2; usage ;;
esac

[ -f "$deck" ] || { echo "run_block: no deck $deck" >&2; exit 2; }
: "${PDK_ROOT:?run_block: PDK_ROOT is not set}"
export PDK=ihp-sg13g2
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit
[ -f "$spiceinit" ] || { echo "run_block: no $spiceinit" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "run_block: ngspice not found" >&2; exit 2; }

root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)_$corner
out=$root/build/blocks
mkdir -p "$out"
copy=$out/$name.sp
log=$out/$name.log

# refuse a second run of the same deck and corner
# Both would write one log, and the second's truncation leaves the first's late output in it.
command -v flock >/dev/null || { echo "run_block: flock not found" >&2; exit 2; }
exec 9>"$out/$name.lock"
if ! flock -n 9; then
    echo "run_block: $name is already running, log in $log" >&2
    exit 1
fi

# rewrite corner lines
# The copy sits two folders below the root, as the decks do, so their relative includes still resolve.
# A deck that signoff also runs has no .temp line of its own (signoff sets the temperature), so
# the temperature goes in under the supply line.
for pattern in '^\.lib cornerMOSlv\.lib mos_' '^\.param vdd=' '^\.temp '; do
    count=$(grep -c "$pattern" "$deck" || true)
    if [ "$count" != 1 ] && ! { [ "$pattern" = '^\.temp ' ] && [ "$count" = 0 ]; }; then
        echo "run_block: $deck has $count lines matching '$pattern', needs exactly 1" >&2
        exit 1
    fi
done
sed -e "s/^\.lib cornerMOSlv\.lib mos_[a-z_]*/.lib cornerMOSlv.lib $section/" \
    -e "s/^\.param vdd=.*/.param vdd=$vdd/" \
    -e "s/^\.temp .*/.temp $temp/" \
    "$deck" > "$copy"
grep -q '^\.temp ' "$copy" || sed -i "/^\.param vdd=/a .temp $temp" "$copy"

# set the passive corners
# The sense core's bias cell holds a kit resistor, so every deck gets both sections, added under the
# MOS line where the deck has none; ss and ff take the lock's wcs and bcs.
for kind in RES:res CAP:cap; do
    library=corner${kind%%:*}.lib
    line=".lib $library ${kind#*:}_$passives"
    count=$(grep -c "^\.lib $library " "$copy" || true)
    case $count in
        0) sed -i "/^\.lib cornerMOSlv\.lib /a $line" "$copy" ;;
        1) sed -i "s/^\.lib $library .*/$line/" "$copy" ;;
        *) echo "run_block: $deck has $count $library lines, needs at most 1" >&2; exit 1 ;;
    esac
done

# run ngspice beside the kit's spiceinit
echo "run_block: $deck at $corner ($section, passives $passives, $vdd V, $temp C)"
cmp -s "$spiceinit" "$out/.spiceinit" || cp "$spiceinit" "$out/.spiceinit"
status=0
(cd "$out" && ngspice -b "$name.sp") > "$log" 2>&1 || status=$?

# judge the log
# A failed measure leaves its vector undefined, so the lines that use it report an error.
if [ $status -ne 0 ]; then
    echo "run_block: ngspice exited with $status, see $log" >&2
    exit 1
fi
if grep -Eiq 'error|failed|no such vector|not found|timestep too small|singular' "$log"; then
    grep -Ei 'error|failed|no such vector|not found|timestep too small|singular' "$log" | head -20 >&2
    echo "run_block: errors in $log" >&2
    exit 1
fi
figures=$(grep -E '^[a-z][a-z0-9_]* = ' "$log" || true)
if [ -z "$figures" ]; then
    echo "run_block: no figures in $log" >&2
    exit 1
fi
garbled=$(echo "$figures" | grep -Ev '^[a-z][a-z0-9_]* = [-+]?[0-9][0-9.]*([eE][-+]?[0-9]+)?$' || true)
if [ -n "$garbled" ]; then
    echo "$garbled" >&2
    echo "run_block: figures that are not numbers in $log" >&2
    exit 1
fi
echo "$figures"
echo "run_block: $name passed, log in $log"
