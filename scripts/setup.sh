#!/bin/sh
# Installs what Kentri's build and tests use, where it is missing.
set -e

missing=""
for tool in ngspice iverilog vvp yosys make patch; do
  command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  apt-get update -qq
  apt-get install -y -qq ngspice iverilog yosys make patch
fi
command -v signoff >/dev/null 2>&1 || { echo "setup: the signoff command is not installed on this machine"; exit 1; }

python3 -c "import numpy, scipy, control, pytest" 2>/dev/null || python3 -m pip install -q numpy scipy control pytest
