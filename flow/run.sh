#!/usr/bin/env bash
# petrel_tx and petrel_rx through the asap7 platform of OpenROAD-flow-scripts, side by side,
# then each timed alone at the slow and the fast corner
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
out="$(mkdir -p "$out" && cd "$out" && pwd)"
cores="${FLOW_CORES:-2}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp
started=$(date +%s)

blocks="petrel_tx petrel_rx"
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/$1.mk" PETREL_ROOT="$root" \
        WORK_HOME="$out/$1" NUM_CORES="$cores" OR_SEED=7 "${@:2}"
}

both() {
    local pids="" failed=0 block pid
    for block in $blocks; do
        flow "$block" "$@" >> "$out/$block.log" 2>&1 &
        pids="$pids $!"
    done
    for pid in $pids; do
        wait "$pid" || failed=1
    done
    if [ "$failed" -ne 0 ]; then
        for block in $blocks; do
            echo "--- $block"
            tail -n 30 "$out/$block.log"
        done
        echo "flow failed" >&2
        exit 1
    fi
}

# one corner alone: timing BLOCK CORNER ODB [SPEF]
timing() {
    local libs platform
    libs="$(flow "$1" print-${2}_NLDM_LIB_FILES | sed -n "s/^${2}_NLDM_LIB_FILES: //p")"
    platform="$(flow "$1" print-PLATFORM_DIR | sed -n 's/^PLATFORM_DIR: //p')"
    FLOW_ODB="$out/$1/results/asap7/$1/base/$3" FLOW_SPEF="${4:+$out/$1/results/asap7/$1/base/$4}" \
        FLOW_CORNER_LIBS="$libs" FLOW_SDC="$root/flow/$1.sdc" PLATFORM_DIR="$platform" \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$out/${1}_$2.timing" 2>&1 \
        || { tail -n 30 "$out/${1}_$2.timing"; echo "timing failed: $1 $2" >&2; exit 1; }
}

# a register with no clock is found on the floorplan, before placement and routing; its
# count is the figure, and slack and violations of such a layout are not printed
for block in $blocks; do
    rm -f "$out/$block.log"
done
both floorplan
for block in $blocks; do
    timing "$block" WC 2_floorplan.odb
    unclocked="$(sed -n 's/^timing unclocked \([0-9][0-9]*\)$/\1/p' "$out/${block}_WC.timing")"
    [ -n "$unclocked" ] || { echo "timing: no count of unclocked registers for $block" >&2; exit 1; }
    if [ "$unclocked" -ne 0 ]; then
        echo "$block: $unclocked registers without a clock in its constraints" >&2
        echo "unclocked_registers = $unclocked"
        exit 0
    fi
done

both
for block in $blocks; do
    for corner in WC BC; do
        timing "$block" "$corner" 6_final.odb 6_final.spef
    done
done

python3 "$root/flow/figures.py" "$out" $blocks

# cost of the flow and its timing runs, all of them waited-for children of this script
times > "$out/flow.times"
sed -n 2p "$out/flow.times" | awk -v wall=$(( $(date +%s) - started )) '{
    cpu = 0
    for (i = 1; i <= 2; i++) { split($i, part, "m"); cpu += part[1] * 60 + part[2] }
    printf "cpu_seconds = %.1f\nwall_seconds = %d\n", cpu, wall }'
