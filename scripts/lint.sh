#!/bin/sh
# Verilator lint of the logic; any warning fails
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
command -v verilator >/dev/null 2>&1 || { echo "lint: verilator not found" >&2; exit 2; }

log=$(verilator --lint-only -Wall --top-module rx_digital "$root"/rtl/*.sv 2>&1)
status=$?
if [ $status -ne 0 ] || printf '%s' "$log" | grep -q '%Warning\|%Error'; then
  printf '%s\n' "$log" | grep -v '^- ' >&2
  echo "lint: failed" >&2
  exit 1
fi
echo "lint: clean"
