#!/usr/bin/env bash
# Pass-gate high level, hand and simulated

set -u

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-/tmp/vth_hand}
python=${PYTHON:-python3}
export OMP_NUM_THREADS=1

# Find the kit's model library
if [ -z "${PDK_ROOT:-}" ]; then
    echo "vth hand: PDK_ROOT is not set. Set it to the folder that holds ${PDK:-sky130A}." >&2
    exit 1
fi
library="${PDK_ROOT}/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$library" ]; then
    echo "vth hand: no model library at $library. Check PDK_ROOT and PDK." >&2
    exit 1
fi

# The path goes into sed's replacement, where \, | and & are special.
library_sed=$(printf '%s' "$library" | sed 's/[\\|&]/\\&/g')
mkdir -p "$work" || exit 1

# Work out the level from the model card
echo "run  vth_hand.py tt"
if ! "$python" "$here/vth_hand.py" --corner tt --device sky130_fd_pr__nfet_01v8_lvt > "$work/vth_hand.log" 2>&1; then
    cat "$work/vth_hand.log"
    echo "FAIL vth_hand.py exited non-zero, see $work/vth_hand.log"
    exit 1
fi
hand=$(sed -n 's/^hand_high_v = \([0-9.]*\)$/\1/p' "$work/vth_hand.log" | tail -n 1)

# Simulate the same device at tt
sed -e "s|^\.lib .*/sky130\.lib\.spice .*|.lib $library_sed tt|" "$here/pass_level.sp" > "$work/pass_level.sp"
if ! grep -qxF ".lib $library tt" "$work/pass_level.sp"; then
    echo "FAIL pass_level: kit not set in deck"
    exit 1
fi
echo "run  pass_level.sp tt"
if ! (cd "$work" && ngspice -b pass_level.sp > ngspice.log 2>&1) || grep -q "^Error" "$work/ngspice.log"; then
    echo "FAIL pass_level: ngspice failed, see $work/ngspice.log"
    exit 1
fi
figure() {
    grep -E "^$1 = [-+0-9.eE]+\$" "$work/ngspice.log" | tail -n 1 | awk '{print $3}'
}
simulated_2ns=$(figure sim_high_2ns)
simulated_6ns=$(figure sim_high_6ns)

# Compare
if [ -z "$hand" ] || [ -z "$simulated_2ns" ] || [ -z "$simulated_6ns" ]; then
    echo "FAIL a figure is missing: hand_high_v '${hand}', sim_high_2ns '${simulated_2ns}', sim_high_6ns '${simulated_6ns}'"
    exit 1
fi
awk -v hand="$hand" -v early="$simulated_2ns" -v late="$simulated_6ns" 'BEGIN {
    printf "hand_high_v = %.3f\n", hand
    printf "sim_high_2ns = %.3f\n", early
    printf "sim_high_6ns = %.3f\n", late
    printf "difference_2ns = %+.3f\n", early - hand
    printf "difference_6ns = %+.3f\n", late - hand
}'
# A factor of 2, or a swapped sense, puts the ratio far outside this band
if ! awk -v hand="$hand" -v early="$simulated_2ns" 'BEGIN { ratio = early / hand; exit !(ratio > 0.7 && ratio < 1.4) }'; then
    echo "FAIL simulated level at 2 ns is not within 0.7 to 1.4 times the hand level"
    exit 1
fi
echo "vth hand: logs in $work"
