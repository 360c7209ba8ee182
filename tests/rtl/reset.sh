#!/usr/bin/env bash
# Search logic reset test in Icarus: prints reset_unknowns
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/rtl"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_search_reset.vvp" "$root/rtl/jiarect_search.sv" "$root/tests/rtl/tb_search_reset.sv"
vvp -n "$out/tb_search_reset.vvp" | grep "^reset_unknowns = "
