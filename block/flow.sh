#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh              the block through ORFS, one stage at a time
# ----------------------------------------------------------------------------
# Usage: block/flow.sh [NUM_CORES]. Runs from the project's root into build/block/; a
# failed stage stops the run with its log's path and last error lines.
set -uo pipefail
cd "$(dirname "$0")/.."

cores=${1:-$(nproc)}
out=$(pwd)/build/block
: "${FLOW_HOME:?FLOW_HOME is not set: the ORFS flow folder}"
# Every run starts from an empty folder, because ORFS's own rules do not see a change
# to the block's scripts.
rm -rf "$out"
mkdir -p "$out/logs"
times=$out/stage-times.tsv
printf 'stage\tseconds\tcores\n' > "$times"

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$(pwd)/block/config.mk" \
        NUM_CORES="$cores" WORK_HOME="$out" RESULTS_DIR="$out" LOG_DIR="$out/logs" \
        REPORTS_DIR="$out/reports" OBJECTS_DIR="$out/objects" "$@"
}

# stages, in order
for stage in synth floorplan place cts route finish; do
    t0=$SECONDS
    if ! orfs "$stage" > "$out/logs/make-$stage.txt" 2>&1; then
        log=$(ls -t "$out"/logs/*.log 2>/dev/null | head -n 1)
        echo "block: stage $stage failed; log ${log:-$out/logs/make-$stage.txt}" >&2
        grep -hE '\[ERROR|^Error|ERROR:|error:|\*\*\*' "${log:-/dev/null}" "$out/logs/make-$stage.txt" | tail -n 8 >&2
        exit 1
    fi
    printf '%s\t%d\t%s\n' "$stage" $((SECONDS - t0)) "$cores" >> "$times"
    echo "block: $stage $((SECONDS - t0)) s"
done
