#!/usr/bin/env bash
# Sequencer benches in Icarus: the self-checking channel bench and the reset test
set -euo pipefail
folder=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$folder"

iverilog -g2012 -Wall -o "$folder/channel_tb" rtl/sequencer.sv model/channel_model.sv tests/channel_tb.sv
iverilog -g2012 -Wall -o "$folder/sequencer_tb" rtl/sequencer.sv tests/sequencer_tb.sv

# The held check runs at the specification's noise limit of 120 e- rms
vvp -n "$folder/channel_tb" +noise_e=120 | tee "$folder/channel_tb.log"

vvp -n "$folder/sequencer_tb" | tee "$folder/sequencer_tb.log"

# Failed checks are counts for the rows to judge, so each bench must only have run to the end
check_end() {
    if ! grep -Eq "$2" "$folder/$1.log"; then
        echo "$1 did not run to the end: no line matches '$2'" >&2
        exit 1
    fi
}
check_end channel_tb "^failures = [0-9]+$"
check_end sequencer_tb "^unknown_outputs = [0-9]+$"
check_end sequencer_tb "^sequencer: [0-9]+ passed, [0-9]+ failed$"
sed -nE 's/^sequencer: [0-9]+ passed, ([0-9]+) failed$/reset_test_failures = \1/p' "$folder/sequencer_tb.log"
