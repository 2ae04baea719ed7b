#!/usr/bin/env bash
# ============================================================================
# convert.sh  back-to-back conversions of a stepped input
# ============================================================================
set -euo pipefail

source benches/common/command_deck.sh

# ---- levels (codes), in three parts -------------------------------------------
# 0 V to 0.988 V and back, code 15 followed by 0 V, and a set of levels
# whose codes catch any swap of two bit weights but b1/b0.
sequence 146 15 0 / 0 253 0 / 37 219 74 110
