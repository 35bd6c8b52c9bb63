#!/usr/bin/env bash
# snesense sequencer: the self-checking bench around the channel's behavioural model, and the reset test, in Icarus
set -euo pipefail
dir=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$dir"

iverilog -g2012 -Wall -o "$dir/sequencer_tb.vvp" rtl/sequencer.sv tb/channel_model.sv tb/sequencer_tb.sv
iverilog -g2012 -Wall -o "$dir/sequencer_reset_tb.vvp" rtl/sequencer.sv tb/sequencer_reset_tb.sv

# each bench must end and print its figure once, or there is no figure
for run in sequencer_tb:failures sequencer_reset_tb:reset_unknowns; do
  tb=${run%%:*}
  figure=${run#*:}
  vvp -N "$dir/$tb.vvp" > "$dir/$tb.log"
  cat "$dir/$tb.log"
  if [ "$(grep -cE "^$figure = [0-9]+$" "$dir/$tb.log")" != 1 ]; then
    echo "sequencer: $tb printed no single '$figure = N' line" >&2
    exit 1
  fi
done
