#!/usr/bin/env bash
# Clock generator through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT

# Check the tools
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "clkgen_flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "clkgen_flow: no stock flow at $FLOW_HOME" >&2; exit 1; }

# Work in a fresh folder
base=${SIGNOFF_DIR:-build/clkgen_flow}
mkdir -p "$base"
work=$(cd "$base" && pwd)/flow
rm -rf "$work"
mkdir -p "$work"

# Run the flow from RTL to the routed GDS
echo "clkgen_flow: stock flow in $work"
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/clkgen/config.mk")
start=$SECONDS
if ! "${flow[@]}" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "clkgen_flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "clkgen_flow: routed in $((SECONDS - start)) s"

# Time the routed block one corner at a time
results=$work/results/sky130hd/clkgen/base
timing=()
for name in slow fast; do
  variable=${name^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
  if [ ! -f "$liberty" ]; then
    echo "clkgen_flow: $variable is not one Liberty file: '$liberty'" >&2
    exit 1
  fi
  report=$work/timing_$name.rpt
  echo "clkgen_flow: timing at $name ($(basename "$liberty" .lib))"
  if ! FLOW_RESULTS=$results CORNER_LIB=$liberty \
       openroad -no_init -exit "$root/flow/clkgen/timing.tcl" > "$report" 2>&1; then
    tail -n 20 "$report" >&2
    echo "clkgen_flow: timing failed at $name" >&2
    exit 1
  fi
  timing+=(--timing "$name=$report")
done

# Run the logic benches on the routed netlist
echo "clkgen_flow: logic benches on the routed netlist"
logic=$(SIGNOFF_DIR=$work bash scripts/clkgen_bench.sh "$results/6_final.v")
routed_failures=$(printf '%s\n' "$logic" | sed -n 's/^bench_failures = \([0-9]*\)$/\1/p')
routed_unknowns=$(printf '%s\n' "$logic" | sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p')
if [ -z "$routed_failures" ] || [ -z "$routed_unknowns" ]; then
  echo "clkgen_flow: the logic benches printed no figures on the routed netlist" >&2
  exit 1
fi

python3 scripts/flow_figures.py \
  --route-metrics "$work/logs/sky130hd/clkgen/base/5_2_route.json" \
  --route-drc "$work/reports/sky130hd/clkgen/base/5_route_drc.rpt" \
  "${timing[@]}"
echo "routed_bench_failures = $((routed_failures + routed_unknowns))"
