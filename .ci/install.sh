#!/usr/bin/env bash
# Installs what `make test` uses and is not there yet; stops with one line naming what cannot be installed.
# Debian packages (apt) for the build tools; PyPI for the Python modules the project and the kit's run
# scripts import; the EDA tools of this machine kind (KLayout 0.30, Magic 8.3, netgen, ngspice 45 with
# OSDI, Yosys, OpenROAD/OpenSTA, Icarus), the kit under $PDK_ROOT and OpenROAD-flow-scripts under
# $FLOW_HOME come with the image: no registry serves those versions, so they are checked, not fetched.
set -e
PY=${PY:-/opt/eda/bin/python3}
apt_need=()
for pair in cmake:cmake g++:g++ make:make git:git taskset:util-linux; do
  command -v "${pair%%:*}" >/dev/null 2>&1 || apt_need+=("${pair#*:}")
done
if [ ${#apt_need[@]} -gt 0 ]; then
  echo ".ci/install.sh: apt-get install ${apt_need[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q && apt-get install -y -q "${apt_need[@]}"
fi
[ -x "$PY" ] || { echo ".ci/install.sh: $PY missing (the machine's Python with the klayout module)"; exit 2; }
for mod in klayout:klayout docopt:docopt pandas:pandas yaml:PyYAML; do
  "$PY" -c "import ${mod%%:*}" 2>/dev/null || { echo ".ci/install.sh: pip install ${mod#*:}"; "$PY" -m pip install -q "${mod#*:}"; }
done
for t in klayout magic netgen ngspice yosys openroad sta iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || { echo ".ci/install.sh: $t missing (a tool of this machine kind's image)"; exit 2; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo ".ci/install.sh: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2 missing (the kit)"; exit 2; }
[ -d "${FLOW_HOME:-/opt/orfs/flow}" ] || { echo ".ci/install.sh: ${FLOW_HOME:-/opt/orfs/flow} missing (OpenROAD-flow-scripts)"; exit 2; }
echo ".ci/install.sh: everything make test uses is present"
