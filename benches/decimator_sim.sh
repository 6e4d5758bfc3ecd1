#!/usr/bin/env bash
# ==========================================================================
# decimator_sim.sh    sinc3 decimator bench around the model in Icarus
# ==========================================================================

set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

SOURCES=(tb/sinc3_decimator_tb.sv rtl/sinc3_decimator.sv model/modulator_model.sv)
FIGURES=(failures checked unknown_outputs)
LOG="$SIGNOFF_DIR/decimator_sim.log"

# --------------------------------------------------------------------------
# Compile and run
# --------------------------------------------------------------------------
iverilog -g2012 -s sinc3_decimator_tb -o "$SIGNOFF_DIR/decimator_sim.vvp" "${SOURCES[@]}"
vvp -n "$SIGNOFF_DIR/decimator_sim.vvp" > "$LOG"

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
for name in "${FIGURES[@]}"; do
  line=$(grep -E "^$name = [0-9]+$" "$LOG" | tail -1 || true)
  if [ -z "$line" ]; then
    echo "decimator_sim: no $name in $LOG" >&2
    exit 1
  fi
  echo "$line"
done
