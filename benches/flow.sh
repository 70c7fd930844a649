#!/bin/bash
# Sequencer through the stock flow: violations, slack, and the testbench on its netlists
set -euo pipefail

out=${SIGNOFF_DIR:-build/flow}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
results=$out/results/ihp-sg13g2/lomda_sequencer/base
mkdir -p "$out"

start=$SECONDS
bash flow/run.sh "$out"
echo "flow: finished in $((SECONDS - start)) s" >&2

build/venv/bin/python flow/reports.py "$out"

# testbench on the synthesised and on the final netlist
# The final one is the routed block's own netlist, so the port buffers, the
# clock tree and the hold buffers that the flow added are simulated too. The
# figures are the sums over both.
status=0
declare -A total=([failures]=0 [unknown_outputs]=0)
for stage in synth final; do
  netlist=$results/$([ $stage = synth ] && echo 1_2_yosys || echo 6_final).v
  if [ ! -s "$netlist" ]; then
    echo "flow: no netlist $netlist" >&2
    exit 1
  fi

  iverilog -g2012 -o "$out/gate_$stage.vvp" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    "$netlist" rtl/lomda_sequencer_tb.sv > "$out/gate_$stage.build.log" 2>&1 || {
    cat "$out/gate_$stage.build.log" >&2
    echo "flow: gate-level build of $stage failed" >&2
    exit 1
  }

  vvp -n "$out/gate_$stage.vvp" > "$out/gate_$stage.log" 2>&1 || {
    cat "$out/gate_$stage.log" >&2
    echo "flow: gate-level simulation of $stage failed" >&2
    exit 1
  }

  grep '^FAIL' "$out/gate_$stage.log" >&2 || true
  for name in failures unknown_outputs; do
    lines=$(grep -E "^$name = [0-9]+$" "$out/gate_$stage.log" || true)
    if [ -z "$lines" ] || [ "$(wc -l <<< "$lines")" -ne 1 ]; then
      echo "flow: not exactly one '$name' line in $out/gate_$stage.log" >&2
      status=1
    else
      echo "${stage}_$lines"
      total[$name]=$((total[$name] + ${lines##* }))
    fi
  done
done

[ $status -eq 0 ] || exit 1
echo "gate_failures = ${total[failures]}"
echo "gate_unknown_outputs = ${total[unknown_outputs]}"
