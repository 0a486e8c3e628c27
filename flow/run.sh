#!/bin/sh
# Clock generator through the stock flow
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
threads=${FLOW_THREADS:-1}

orfs() {
  make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

setting() {
  orfs "print-$1" | sed -n "s|^$1: *||p" | sed "s| *$||"
}

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work/timing"
start=$(date +%s)

# Place and route
echo "flow: place and route into $work"
orfs finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }
results=$(setting RESULTS_DIR)
test -s "$results/6_final.gds"

# Check the cells: the RTL's, one for one, besides taps and fillers
grep -o 'sky130_fd_sc_hd__[a-z0-9_]* [a-z_]* (' "$root/rtl/clkgen.sv" | sort > "$work/cells.rtl"
awk '/^COMPONENTS/,/^END COMPONENTS/' "$results/6_final.def" \
  | sed -n 's/^ *- \([^ ]*\) \(sky130_fd_sc_hd__[a-z0-9_]*\) .*/\2 \1 (/p' \
  | grep -v '__tapvpwrvgnd_1 \|__fill_[0-9]* ' | sort > "$work/cells.routed"
diff "$work/cells.rtl" "$work/cells.routed" \
  || { echo "flow: the routed cells differ from rtl/clkgen.sv"; exit 1; }
echo "flow: $(wc -l < "$work/cells.routed") cells, as in rtl/clkgen.sv"

# Time each corner alone, one clk edge at a time
for corner in slow fast; do
  liberty=$(setting "$(echo $corner | tr a-z A-Z)_LIB_FILES")
  for edge in hold track; do
    echo "flow: timing at $corner, $edge edge"
    FLOW_RESULTS=$results FLOW_EDGE=$edge FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/clkgen.sdc \
      sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/timing/$corner-$edge.log" 2>&1 \
      || { tail -20 "$work/timing/$corner-$edge.log"; exit 1; }
  done
done

# Write the typical SDF: each edge's half, then the merge
liberty=$(setting LIB_FILES)
for edge in hold track; do
  echo "flow: SDF at tt, $edge edge"
  FLOW_RESULTS=$results FLOW_EDGE=$edge FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/clkgen.sdc \
    FLOW_NO_DERATE=1 FLOW_SDF=$work/timing/tt-$edge.sdf \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/timing/tt-$edge.log" 2>&1 \
    || { tail -20 "$work/timing/tt-$edge.log"; exit 1; }
done
# The hold half misses p2_delayed's load on track_gate/B; the track half has it.
python3 "$root/flow/merge_sdf.py" "$work/timing/tt-hold.sdf" "$work/timing/tt-track.sdf" \
  --cells track_gate back_short --pins track_gate/B --output "$work/clkgen_tt.sdf"

echo "flow: done in $(( $(date +%s) - start )) s; layout $results/6_final.gds"
