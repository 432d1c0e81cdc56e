#!/usr/bin/env bash
# Review case benches

set -u

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-/tmp/review_sims}
export OMP_NUM_THREADS=1

# Find the kit's model library
if [ -z "${PDK_ROOT:-}" ]; then
    echo "review benches: PDK_ROOT is not set. Set it to the folder that holds ${PDK:-sky130A}." >&2
    exit 1
fi
library="${PDK_ROOT}/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$library" ]; then
    echo "review benches: no model library at $library. Check PDK_ROOT and PDK." >&2
    exit 1
fi

# The path goes into sed's replacement, where \, | and & are special.
library_sed=$(printf '%s' "$library" | sed 's/[\\|&]/\\&/g')

mkdir -p "$work" || exit 1
figures_file="$work/figures.txt"
: > "$figures_file"
failures=0

# Figures each deck must print
declare -A figures=(
    [swing_nfet]="passed_high passed_high_late switch_level margin margin_late"
    [swing_pfet]="passed_low passed_low_late switch_level margin margin_late margin_above_level"
    [keeper]="pulled_low pulled_fraction switch_level margin"
    [mux_driver]="inner_delay_ideal inner_delay_driven inner_ratio delay_ideal delay_driven ratio"
    [drive]="nfet_current pfet_current"
)

# Corners as "section supply temperature"
swing_corners=("tt 1.80 25" "ss 1.60 -40" "ss 1.60 100" "sf 1.60 -40" "fs 1.60 -40" "ff 1.95 -40")
keeper_corners=("ff 1.95 -40" "sf 1.60 -40" "ss 1.60 -40" "fs 1.60 -40")
mux_corners=("tt 1.80 25")
drive_corners=("tt 1.80 25" "ss 1.80 25" "sf 1.80 25" "fs 1.80 25" "ff 1.80 25")

corner_name() {
    local section=$1 supply=$2 temperature=$3
    local temp_label=${temperature/-/n}
    echo "${section}_${temp_label}C_${supply/./v}"
}

run_deck() {
    local deck=$1 section=$2 supply=$3 temperature=$4
    local name folder
    name=$(corner_name "$section" "$supply" "$temperature")
    folder="$work/$deck/$name"
    mkdir -p "$folder"

    # Set the kit and the corner in a copy of the deck
    sed -e "s/^\.param supply=.*/.param supply=$supply/" \
        -e "s/^\.temp .*/.temp $temperature/" \
        -e "s|^\.lib .*/sky130\.lib\.spice .*|.lib $library_sed $section|" \
        "$here/$deck.spice" > "$folder/$deck.spice"
    if ! grep -qx "\.param supply=$supply" "$folder/$deck.spice" ||
       ! grep -qx "\.temp $temperature" "$folder/$deck.spice" ||
       ! grep -qxF ".lib $library $section" "$folder/$deck.spice"; then
        echo "FAIL $deck $name: corner not set in deck"
        failures=$((failures + 1))
        return
    fi

    echo "run  $deck $name"
    if ! (cd "$folder" && ngspice -b "$deck.spice" > ngspice.log 2>&1); then
        echo "FAIL $deck $name: ngspice exited non-zero, see $folder/ngspice.log"
        failures=$((failures + 1))
    fi
    if grep -q "^Error" "$folder/ngspice.log"; then
        echo "FAIL $deck $name: ngspice reported an error, see $folder/ngspice.log"
        failures=$((failures + 1))
    fi

    # Collect the figures
    local figure line
    for figure in ${figures[$deck]}; do
        line=$(grep -E "^$figure = [-+0-9.eE]+\$" "$folder/ngspice.log" | tail -n 1)
        if [ -z "$line" ]; then
            echo "FAIL $deck $name: figure $figure missing"
            failures=$((failures + 1))
        else
            echo "$deck $name $line" | tee -a "$figures_file"
        fi
    done
}

for corner in "${swing_corners[@]}"; do
    run_deck swing_nfet $corner
    run_deck swing_pfet $corner
done
for corner in "${keeper_corners[@]}"; do
    run_deck keeper $corner
done
for corner in "${mux_corners[@]}"; do
    run_deck mux_driver $corner
done
for corner in "${drive_corners[@]}"; do
    run_deck drive $corner
done

if [ "$failures" -ne 0 ]; then
    echo "review benches: $failures failures"
    exit 1
fi
echo "review benches: all figures written to $figures_file"
