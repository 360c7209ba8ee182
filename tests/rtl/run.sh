#!/usr/bin/env bash
# Search logic: self-checking bench and reset test in Icarus; non-zero exit on any failure
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
out=build/rtl
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/tb_search.vvp" rtl/jiarect_search.sv tests/rtl/tb_search.sv
iverilog -g2012 -Wall -o "$out/tb_search_reset.vvp" rtl/jiarect_search.sv tests/rtl/tb_search_reset.sv

vvp -n "$out/tb_search.vvp" | tee "$out/tb_search.log"
vvp -n "$out/tb_search_reset.vvp" | tee "$out/tb_search_reset.log"

# A missing figure counts as a failure.
failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/tb_search.log")"
unknowns="$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/tb_search_reset.log")"
if [[ -z "$failures" || -z "$unknowns" ]]; then
  echo "run.sh: a figure is missing from the logs" >&2
  exit 1
fi
if (( failures != 0 || unknowns != 0 )); then
  echo "run.sh: failures = $failures, reset_unknowns = $unknowns" >&2
  exit 1
fi
