#!/usr/bin/env bash
set -euo pipefail

if [[ $# -ne 2 ]]; then
  echo "usage: $0 BENCH FIGURE" >&2
  exit 2
fi
bench=$1
figure=$2
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "$tool not found" >&2
    exit 1
  fi
done

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi
cd "$work"

# COMPILE
iverilog -g2012 -o "$bench.vvp" -s "$bench" "$root/benches/$bench.sv" "$root/rtl/ludpulse_seq.sv" \
  2>&1 | tee "$bench.compile.log"

# Icarus can skip a construct it does not support with only a 'sorry' message.
if grep -q "sorry" "$bench.compile.log"; then
  echo "iverilog left out part of $bench" >&2
  exit 1
fi

# RUN
vvp -n "$bench.vvp" | tee "$bench.log"

lines=$(grep -cE "^$figure = [0-9]+$" "$bench.log" || true)
if [[ $lines -ne 1 ]]; then
  echo "$bench printed $lines lines of $figure" >&2
  exit 1
fi
