#!/bin/bash
# whiga_ctrl through the stock OpenROAD flow; prints violations, slack at both corners and cpu_s
set -euo pipefail
out=${SIGNOFF_DIR:-build/flow}
bash flow/run.sh "$out"
python3 -m whiga.flow "$out"

# user and system time of every process of the flow, from the shell's own children
times > "$out/times.txt"
awk 'NR == 2 {
  for (field = 1; field <= NF; field++) {
    split($field, part, /[ms]/)
    total += part[1] * 60 + part[2]
  }
  printf "cpu_s = %.1f\n", total
}' "$out/times.txt"
