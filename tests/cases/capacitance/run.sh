#!/bin/sh
# Select pin capacitance of cfgmux4_1
#
# Run from the repository root after make extract:
#   sh tests/cases/capacitance/run.sh
# Scratch files go to build/capacitance.
set -eu

deck=tests/cases/capacitance/cfgmux4_1_select.sp
netlist=build/extracted/cfgmux4_1.spice
scratch=build/capacitance
: "${PDK_ROOT:?PDK_ROOT is not set, so the kit models can't be found}"

# Check the extracted netlist
if [ ! -f "$netlist" ]; then
    echo "capacitance: $netlist is missing, run make extract first" >&2
    exit 1
fi
mkdir -p "$scratch"

# Load the kit's compact models, one thread per run
echo "capacitance: writing $scratch/.spiceinit"
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for model in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi $model"
    done
} > "$scratch/.spiceinit"

# Run the 16 data states
echo "capacitance: running $deck at typ"
start=$(date +%s)
SPICE_USERINIT_DIR=$scratch ngspice -b "$deck" > "$scratch/cfgmux4_1_select.log" 2>&1
echo "capacitance: ngspice took $(( $(date +%s) - start )) s, log in $scratch/cfgmux4_1_select.log"

# Reject errors and failed measures
if grep -Eiq "error|failed" "$scratch/cfgmux4_1_select.log"; then
    grep -Ei "error|failed" "$scratch/cfgmux4_1_select.log" >&2
    exit 1
fi
grep -E "^(cap|window check)" "$scratch/cfgmux4_1_select.log" | tee "$scratch/cfgmux4_1_select.txt"
