#!/bin/bash
# whiga_ctrl self-checking testbench around the model's stages in Icarus;
# prints failures and reset_unknowns
set -euo pipefail
out=${SIGNOFF_DIR:-build}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_whiga_ctrl.vvp" -s tb_whiga_ctrl \
  model/whiga_model_pkg.sv model/whiga_stage_model.sv rtl/whiga_ctrl.sv tests/tb_whiga_ctrl.sv
vvp -n "$out/tb_whiga_ctrl.vvp" +params=tests/cases/model_ideal.params
times > "$out/times.txt"
bash bench/children_cpu.sh "$out/times.txt"
