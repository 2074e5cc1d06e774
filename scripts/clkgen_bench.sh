#!/usr/bin/env bash
# Clock generator logic benches
set -euo pipefail
cd "$(dirname "$0")/.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=${1:-build/clkgen/clkgen.v}
views=(rtl gates)
if [ $# -gt 0 ]; then
  views=(gates)
fi

# Check the tools and the sources
for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "clkgen_bench: $tool is not on PATH" >&2; exit 1; }
done
for file in rtl/clkgen.sv "$gates" "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "clkgen_bench: $file is missing" >&2; exit 1; }
done

base=${SIGNOFF_DIR:-build/clkgen_bench}
mkdir -p "$base"
work=$(cd "$base" && pwd)/logic
rm -rf "$work"
mkdir -p "$work"

# Read one figure line from a log
figure() {
  local name=$1 log=$2 value
  value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
    echo "clkgen_bench: $log has no single '$name = N' line" >&2
    exit 1
  fi
  echo "$value"
}

# Compile and run one bench on one view
run() {
  local bench=$1 view=$2 name=$3
  local binary=$work/${bench}_$view.vvp log=$work/${bench}_$view.log
  local sources=(benches/$bench.sv rtl/clkgen.sv)
  local defines=()
  if [ "$view" = gates ]; then
    sources=(benches/$bench.sv "$gates" "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v")
    defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
  fi
  echo "clkgen_bench: $bench on the $view" >&2
  if ! iverilog -g2012 "${defines[@]}" -o "$binary" "${sources[@]}" > "$log.compile" 2>&1; then
    cat "$log.compile" >&2
    echo "clkgen_bench: $bench did not compile on the $view" >&2
    exit 1
  fi
  if ! timeout 120 vvp -n "$binary" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "clkgen_bench: $bench failed to run on the $view" >&2
    exit 1
  fi
  grep -E '^(mismatch|unknown|coverage)' "$log" | head -n 10 >&2 || true
  figure "$name" "$log"
}

echo "clkgen_bench: gate netlist $gates with the kit's cell models" >&2
failures=0
unknowns=0
for view in "${views[@]}"; do
  count=$(run clkgen_tb "$view" bench_failures)
  echo "clkgen_bench: $count failures on the $view" >&2
  failures=$((failures + count))
  count=$(run clkgen_reset_tb "$view" reset_unknowns)
  echo "clkgen_bench: $count unknown outputs after reset on the $view" >&2
  unknowns=$((unknowns + count))
done

echo "bench_failures = $failures"
echo "reset_unknowns = $unknowns"
