#!/usr/bin/env bash
# ==========================================================================
# decimator_flow.sh    decimator through ORFS, slack and route figures
# ==========================================================================

set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

WORK="$SIGNOFF_DIR/flow"

tclsh flow/run.tcl "$WORK"
.venv/bin/python benches/decimator_flow_post.py "$WORK"
