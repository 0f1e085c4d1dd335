#!/usr/bin/env bash
# Installs what the benches and tests use on a fresh machine of this kind.
set -euo pipefail

# System packages
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
  missing=""
  for tool in make g++ rsync; do command -v "$tool" >/dev/null || missing="$missing $tool"; done
  if [ -n "$missing" ]; then
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends make g++ rsync
  fi
fi

# Python packages
python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Tools that ship with the machine image and have no package
for tool in ngspice verilator iverilog yosys openroad klayout signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
test -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: OpenROAD-flow-scripts missing under FLOW_HOME" >&2; exit 1; }
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db" || { echo "setup: no klayout module in PYTHON_EXE" >&2; exit 1; }
test -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" || { echo "setup: ASAP7 models missing under PDK_ROOT" >&2; exit 1; }
