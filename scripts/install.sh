#!/usr/bin/env bash
# Packages the checks use; the EDA tools and the kit come with the machine image.
set -euo pipefail

if ! command -v make >/dev/null || ! command -v patch >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make patch
fi
python3 -m pip install -q pytest matplotlib

missing=0
for tool in ngspice yosys iverilog vvp openroad magic netgen signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "install: $tool is not on PATH" >&2
    missing=1
  fi
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "install: no sky130A under PDK_ROOT" >&2; missing=1; }
[ -d "${FLOW_HOME:-}/platforms/sky130hd" ] || { echo "install: no sky130hd platform under FLOW_HOME" >&2; missing=1; }
exit $missing
