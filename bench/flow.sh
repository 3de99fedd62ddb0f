#!/bin/bash
# whiga_ctrl through the stock OpenROAD flow; prints violations, slack at both corners and cpu_s
set -euo pipefail
out=${SIGNOFF_DIR:-build/flow}
bash flow/run.sh "$out"
python3 -m whiga.flow "$out"

# user and system time of every process of the flow, from the shell's own children
times > "$out/times.txt"
bash bench/children_cpu.sh "$out/times.txt"
