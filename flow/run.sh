#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold ihp-sg13g2}"
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# the flow does not track its own settings, so every run starts afresh
work=$root/build/flow
results=$work/results/ihp-sg13g2/fesca_seq/base
rm -rf "$work"
mkdir -p "$work"
cores=${NUM_CORES:-$(nproc)}
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      FESCA_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores")

# route
# TIMEFORMAT covers the children too, so the CPU time is the whole flow's
TIMEFORMAT='wall_s = %R
cpu_s = %U user + %S system'
{ time "${flow[@]}" >"$work/flow.log" 2>&1; } 2>"$work/time.txt" || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in build/flow/flow.log" >&2
  exit 1
}

# netlist
# write_cdl takes the kit's CDL masters, whose pin order equals that of the kit's SPICE file.
# Each net gets its extracted capacitance as one lumped load.
"${flow[@]}" "$results/6_final.cdl" >>"$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "write_cdl failed, log in build/flow/flow.log" >&2
  exit 1
}
python3 flow/netlist.py "$results/6_final.cdl" "$results/6_final.spef" "$work/fesca_seq.sp"

# summary
python3 - "$work/logs/ihp-sg13g2/fesca_seq/base/6_report.json" >"$work/summary.txt" <<'END'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"cells = {metrics['finish__design__instance__count__stdcell']}")
print(f"core_area_um2 = {metrics['finish__design__core__area']:.1f}")
print(f"die_area_um2 = {metrics['finish__design__die__area']:.1f}")
END
cat "$work/time.txt" >>"$work/summary.txt"
cat "$work/summary.txt"
