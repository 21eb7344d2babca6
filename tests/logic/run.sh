#!/usr/bin/env bash
# Logic bench: rotation against its integer model, and the reset test in Icarus
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR"
else
  work="$(mktemp -d)"
  trap 'rm -rf "$work"' EXIT
fi

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "error: $tool not found" >&2; exit 2; }
done

# figure lines from one simulation, or a failure when it does not print them
run() {
  local bench="$1" figure="$2" log="$work/$1.log"
  iverilog -g2012 -o "$work/$bench.vvp" "$root/tests/logic/$bench.sv" "$root/rtl/rotation.sv" > "$log" 2>&1 \
    || { cat "$log" >&2; echo "error: $bench does not compile" >&2; exit 1; }
  vvp -n "$work/$bench.vvp" >> "$log" 2>&1 \
    || { cat "$log" >&2; echo "error: $bench did not run" >&2; exit 1; }
  grep -Eq "^$figure = [0-9]+$" "$log" \
    || { cat "$log" >&2; echo "error: $bench printed no $figure" >&2; exit 1; }
  grep -v '\$finish called' "$log"
}

run rotation_tb failures
run reset_tb unknown_outputs
