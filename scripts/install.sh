#!/usr/bin/env bash
# Install what the build and the tests use
set -euo pipefail

# Debian packages for commands that are missing
declare -A package=(
    [make]=make
    [tclsh]=tcl
    [ngspice]=ngspice
    [xschem]=xschem
    [patch]=patch
    [iverilog]=iverilog
    [vvp]=iverilog
)
missing=()
for command in "${!package[@]}"; do
    if ! command -v "$command" >/dev/null 2>&1; then
        missing+=("${package[$command]}")
    fi
done

# tcltest comes with tcllib
if command -v tclsh >/dev/null 2>&1 && ! echo 'package require tcltest' | tclsh >/dev/null 2>&1; then
    missing+=(tcllib)
fi

if [ ${#missing[@]} -gt 0 ]; then
    echo "install: apt packages ${missing[*]}"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
else
    echo "install: make, tclsh, tcltest, ngspice, xschem, patch and iverilog are present"
fi

# The process kit and the sign-off tool come with the machine
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "install: the IHP SG13G2 kit is missing under \$PDK_ROOT" >&2
    exit 1
fi
if ! command -v signoff >/dev/null 2>&1; then
    echo "install: the signoff command is missing" >&2
    exit 1
fi

# Magic draws the layouts; Debian's archive here has no package for it, so
# it must come with the machine, as signoff's LVS needs it too
if ! command -v magic >/dev/null 2>&1; then
    echo "install: the magic command is missing" >&2
    exit 1
fi

# The layout scripts and the layout plot read GDS with KLayout's Python module
python=${PYTHON_EXE:-python3}
if ! "$python" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "install: the Python package klayout for $python"
    "$python" -m pip install -q klayout
fi
"$python" -c 'import klayout.db'
echo "install: magic and the klayout module for $python are present"
