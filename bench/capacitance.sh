#!/usr/bin/env bash
# Capacitance stage benchmark
#
# Runs the stage from an empty cache in a build folder of its own and prints
# its wall time, the number of ngspice sessions and the largest session's peak
# memory. Set CORNER or CELLS as for make.
set -euo pipefail
cd "$(dirname "$0")/.."

corner=${CORNER:-tt_025C_1v80}
read -r -a cells <<< "${CELLS:-}"
folder=build/bench/capacitance
rm -rf "$folder"
mkdir -p "$folder"
export ROLEAK_BUILD=$PWD/$folder
export OMP_NUM_THREADS=1

# Build the stage's inputs
echo "bench: views, models and netlists in $folder"
for stage in views models netlists; do
    tclsh bin/roleak "$stage" -corner "$corner" "${cells[@]}" > "$folder/$stage.txt"
done

# Time the stage alone; time -v gives the peak of the largest process it waited for
echo "bench: capacitance at $corner"
/usr/bin/time -v -o "$folder/time.txt" tclsh bin/roleak capacitance -corner "$corner" "${cells[@]}" \
    | tee "$folder/capacitance.txt" | grep -v '^ngspice:'

wall=$(sed -n 's/^.*Elapsed (wall clock) time (h:mm:ss or m:ss): //p' "$folder/time.txt")
peak=$(sed -n 's/^.*Maximum resident set size (kbytes): //p' "$folder/time.txt")
sessions=$(sed -n 's/^capacitance .*, \([0-9]*\) ngspice sessions run$/\1/p' "$folder/capacitance.txt")
if [ -z "$wall" ] || [ -z "$peak" ] || [ -z "$sessions" ]; then
    echo "bench: could not read the stage's time, peak memory or session count" >&2
    exit 1
fi
echo "bench: wall time $wall, $sessions ngspice sessions, largest peak $((peak / 1024)) MiB"
