#!/bin/bash
# cpu_s from the output of bash's times: the second line holds the user and
# system time of the shell's children
awk 'NR == 2 {
  for (field = 1; field <= NF; field++) {
    split($field, part, /[ms]/)
    total += part[1] * 60 + part[2]
  }
  found = 1
  printf "cpu_s = %.1f\n", total
}
END { if (!found) exit 1 }' "$1"
