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

# The outer make's -j and jobserver must not reach ORFS's own make, whose stage rules are
# written for one job at a time (its floorplan stage lost its .sdc under `make -j8`).
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$(pwd)/block/config.mk" \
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

    # Signoff's early tap rule has no bar on ihp-sg13g2, whose own cells are self-tied, so
    # the tapless bit cells' reach to rfs_tap_edge is measured here on the placed rows.
    if [ "$stage" = place ]; then
        printf 'read_db %s\nwrite_def %s\n' "$out/3_place.odb" "$out/3_place.def" > "$out/write_def.tcl"
        openroad -exit -no_splash "$out/write_def.tcl" > "$out/logs/write_def.txt" 2>&1 ||
            { echo "block: 3_place.def not written; log $out/logs/write_def.txt" >&2; exit 1; }
        "${PYTHON:-python3}" -m rfslices.block taps "$out/3_place.def" | tee "$out/taps.txt" || exit 1
    fi
done
