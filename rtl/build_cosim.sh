#!/bin/sh
# ============================================================================
# build_cosim.sh
# Builds the sequencer library that d_cosim loads
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/rtl"
library=haboc_seq_cosim.so

mkdir -p "$out"
cd "$out"
rm -rf _obj_dir .so "$library"

# vlnggen names its library after the first source ending in .v, so with
# SystemVerilog sources it writes ".so", which is renamed here.
ngspice vlnggen -- --top-module haboc_seq_cosim -Wall \
    "$root/rtl/haboc_seq.sv" "$root/rtl/haboc_seq_cosim.sv"

if [ ! -f .so ]; then
    echo "build_cosim.sh: vlnggen made no library" >&2
    exit 1
fi
mv .so "$library"
echo "built $out/$library"
