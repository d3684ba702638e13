#!/usr/bin/env bash
# ==============================================================
# setup.sh   Tools and Python environment of a fresh machine
# ==============================================================
set -euo pipefail

cd "$(dirname "$0")/.."
VENV=build/venv
PACKAGES="pytest numpy matplotlib gdstk"

# --------------------------------------------------------------
# Tools
# --------------------------------------------------------------

missing=()
for tool in ngspice iverilog signoff python3 make; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    if command -v apt-get >/dev/null 2>&1; then
        apt-get update -qq
        for tool in "${missing[@]}"; do
            case "$tool" in
                signoff) ;;
                python3) apt-get install -y -qq python3 python3-venv ;;
                *)       apt-get install -y -qq "$tool" ;;
            esac
        done
    fi
    for tool in "${missing[@]}"; do
        command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing and could not be installed" >&2; exit 1; }
    done
fi

# --------------------------------------------------------------
# Python packages
# --------------------------------------------------------------

# A local environment, so that an empty HOME is enough. The stamp holds
# the package list, so a changed list builds it again.
if [ "$(cat "$VENV/.packages" 2>/dev/null)" != "$PACKAGES" ]; then
    rm -rf "$VENV"
    python3 -m venv "$VENV"
    # shellcheck disable=SC2086
    "$VENV/bin/python" -m pip install --quiet --disable-pip-version-check $PACKAGES
    echo "$PACKAGES" > "$VENV/.packages"
fi
