#!/usr/bin/env bash
# ==============================================================
# flow.sh   Sequencer through the stock OpenROAD flow
# ==============================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}

# --------------------------------------------------------------
# Tools and kit
# --------------------------------------------------------------

for name in FLOW_HOME PDK_ROOT; do
    [ -n "${!name:-}" ] || { echo "flow: $name is not set" >&2; exit 1; }
done
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

# --------------------------------------------------------------
# Stock flow, synthesis to the routed and reported design
# --------------------------------------------------------------

# The stock lvs target fails as installed, so the flow stops at finish.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" finish \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
        YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" \
        OPENSTA_EXE="$(command -v sta)" > "$work/flow.log" 2>&1; then
    echo "flow: the stock flow failed; see $work/flow.log" >&2
    exit 1
fi

# --------------------------------------------------------------
# Figures of the routed design
# --------------------------------------------------------------

python3 "$root/flow/figures.py" "$work/logs/sky130hd/sequencer/base"
