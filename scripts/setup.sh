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
# Layout tools for the drawn front end and its sign-off
missing=""
for tool in magic klayout netgen; do
  command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  apt-get update -qq
  apt-get install -y -qq magic klayout netgen-lvs || true
  for tool in $missing; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing and could not be installed"; exit 1; }
  done
fi
command -v signoff >/dev/null 2>&1 || { echo "setup: the signoff command is not installed on this machine"; exit 1; }

# OpenROAD, OpenSTA and the stock flow scripts for the logic's flow and power benches. None of them
# is a Debian package, so they must come with the machine.
for tool in openroad sta; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not installed on this machine"; exit 1; }
done
test -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: no OpenROAD flow scripts in ${FLOW_HOME:-/opt/orfs/flow}"; exit 1; }

# Python packages
# An externally managed interpreter (Debian's own python3) refuses pip, so the packages then go into a
# virtual environment in the build folder, which the Makefile puts first on PATH for every bench.
packages="numpy scipy control pytest cocotb==2.1.0"
modules="numpy, scipy, control, pytest, cocotb"
venv=build/venv

if [ -x "$venv/bin/python3" ]; then
  "$venv/bin/python3" -c "import $modules" 2>/dev/null || "$venv/bin/python3" -m pip install -q --disable-pip-version-check $packages
  exit 0
fi
python3 -c "import $modules" 2>/dev/null && exit 0

managed=$(python3 -c 'import os, sysconfig; print(int(os.path.exists(os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED"))))')
if [ "$managed" = 0 ]; then
  python3 -m pip install -q --disable-pip-version-check $packages
else
  echo "setup: $(command -v python3) is externally managed, so the Python packages go into $venv"
  if ! python3 -m venv "$venv" 2>/dev/null; then
    rm -rf "$venv"
    apt-get update -qq
    apt-get install -y -qq python3-venv
    python3 -m venv "$venv"
  fi
  "$venv/bin/python3" -m pip install -q --disable-pip-version-check $packages
fi
