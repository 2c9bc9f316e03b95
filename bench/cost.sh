#!/usr/bin/env bash
# Solver cost benchmark
#
# Runs make (the library, the checks and the statistics) from an empty cache
# in a build folder of its own, then make library-qa when QA=1, and prints the
# cost table of every stage. Set ROLEAK_JOBS for the worker count.
set -euo pipefail
cd "$(dirname "$0")/.."

folder=build/bench/cost
rm -rf "$folder"
mkdir -p "$folder"
export ROLEAK_BUILD=$PWD/$folder
export OMP_NUM_THREADS=1
start=$(date +%s)

# Run the flow with every session started afresh
echo "bench: make from an empty cache in $folder"
make > "$folder/make.txt" 2>&1 || { tail -20 "$folder/make.txt"; exit 1; }
if [ "${QA:-0}" = 1 ]; then
    echo "bench: make library-qa"
    # library-qa exits non-zero when a cell is refused, which the cost table still counts
    make library-qa > "$folder/library-qa.txt" 2>&1 || tail -3 "$folder/library-qa.txt"
fi

# Print the table of every stage that ran
tclsh bin/roleak cost > "$folder/cost.txt" || { cat "$folder/cost.txt"; exit 1; }
# Ask nproc without OMP_NUM_THREADS, which GNU nproc takes as its answer
echo "bench: $(( $(date +%s) - start )) s wall with ${ROLEAK_JOBS:-$(env -u OMP_NUM_THREADS nproc)} workers at commit $(git rev-parse --short HEAD)"
cat "$folder/cost.txt"
