#!/usr/bin/env bash
set -euo pipefail

# system packages
if command -v apt-get >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make patch git >/dev/null
fi

# python packages
python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# tools the flow needs from the machine
missing=0
for tool in ngspice iverilog vvp verilator magic netgen klayout openroad yosys signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool not found on PATH" >&2
    missing=1
  fi
done
if [ ! -d "${FLOW_HOME:-}/platforms/sky130hd" ]; then
  echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts with the platform sky130hd" >&2
  missing=1
fi
exit $missing
