#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"

# vvp image for d_cosim, which the decks load as $ROOT/build/sh_ctrl.vvp
iverilog -g2012 -o "$root/build/sh_ctrl.vvp" "$root/rtl/sh_ctrl.sv"
