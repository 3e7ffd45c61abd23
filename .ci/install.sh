#!/usr/bin/env bash
# Installs what `make test` uses (Debian packages and Python modules, on every run); checks the image's EDA tools; stops with one line naming what cannot be had.
# Debian packages (apt) for the build tools; PyPI for the Python modules the project and the kit's run
# scripts import; the EDA tools of this machine kind (KLayout 0.30, Magic 8.3, netgen, ngspice 45 with
# OSDI, Yosys, OpenROAD/OpenSTA, Icarus), the kit under $PDK_ROOT and OpenROAD-flow-scripts under
# $FLOW_HOME come with the image: no registry serves those versions, so they are checked, not fetched.
set -e
PY=${PY:-/opt/eda/bin/python3}
# Debian packages the build and tests use (z3: scripts/block_spice.py sensitises a block path by SAT): installed
# (or confirmed current) on every run, not only when absent.
apt_pkgs=(cmake g++ make git util-linux z3)
export DEBIAN_FRONTEND=noninteractive
echo ".ci/install.sh: apt-get install ${apt_pkgs[*]}"
apt-get update -q >/dev/null || { echo ".ci/install.sh: apt-get update failed"; exit 2; }
apt-get install -y -q "${apt_pkgs[@]}" >/dev/null || { echo ".ci/install.sh: apt-get install ${apt_pkgs[*]} failed"; exit 2; }
[ -x "$PY" ] || { echo ".ci/install.sh: $PY missing (the machine's Python with the klayout module)"; exit 2; }
# Python modules the project and the kit's run scripts import: pip installs them (a no-op when satisfied).
py_pkgs=(klayout docopt pandas PyYAML)
echo ".ci/install.sh: pip install ${py_pkgs[*]}"
"$PY" -m pip install -q "${py_pkgs[@]}" || { echo ".ci/install.sh: pip install ${py_pkgs[*]} failed"; exit 2; }
for mod in klayout docopt pandas yaml; do
  "$PY" -c "import $mod" 2>/dev/null || { echo ".ci/install.sh: Python module $mod missing after pip"; exit 2; }
done
for t in klayout magic netgen ngspice yosys openroad sta iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || { echo ".ci/install.sh: $t missing (a tool of this machine kind's image)"; exit 2; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo ".ci/install.sh: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2 missing (the kit)"; exit 2; }
[ -d "${FLOW_HOME:-/opt/orfs/flow}" ] || { echo ".ci/install.sh: ${FLOW_HOME:-/opt/orfs/flow} missing (OpenROAD-flow-scripts)"; exit 2; }
echo ".ci/install.sh: everything make test uses is present"
