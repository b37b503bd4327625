#!/usr/bin/env bash
# Installs the Debian packages that the build and tests use, where missing.
set -euo pipefail

packages=(tcl tcllib make rsync gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# tools of the machine image, which no registry serves
for tool in ngspice xschem iverilog vvp magic netgen signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
test -f /usr/local/lib/ngspice/ivlng.so || { echo "setup: ngspice has no ivlng for d_cosim" >&2; exit 1; }
test -d "${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
test -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: no OpenROAD flow scripts under FLOW_HOME" >&2; exit 1; }
mkdir -p "$HOME/.xschem"
