#!/usr/bin/env bash
# Tool and package set-up
set -euo pipefail
cd "$(dirname "$0")/.."
python="${PYTHON:-python3}"

# Install a Debian package where its command is missing
need() {
  local command="$1"
  shift
  if ! command -v "$command" >/dev/null; then
    echo "setup: installing $* for $command"
    if [ -z "${apt_updated:-}" ]; then
      apt-get update -qq
      apt_updated=1
    fi
    apt-get install -y -qq "$@"
  fi
}

# Install the Python packages that the model, benches and tests import
echo "setup: Python packages of requirements.txt"
"$python" -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Check the simulators and the layout tools
need ngspice ngspice
need iverilog iverilog
need yosys yosys
need magic magic
need netgen netgen-lvs
need make make
need klayout klayout
need /usr/bin/time time

# Install PyYAML for the flow's own Python
flow_python="${PYTHON_EXE:-/usr/bin/python3}"
if ! "$flow_python" -c "import yaml" 2>/dev/null; then
  echo "setup: installing PyYAML for $flow_python"
  "$flow_python" -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pyyaml
fi

# Report what cannot be installed here
# OpenROAD and its flow scripts have no Debian package, so the flow bench fails with its own message without them.
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "setup: FLOW_HOME does not point at OpenROAD-flow-scripts, so the flow bench will fail"
fi
for tool in openroad sta; do
  command -v "$tool" >/dev/null || echo "setup: $tool is not installed, so the flow bench will fail"
done
command -v signoff >/dev/null || { echo "setup: signoff is not installed"; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must point at the installed SKY130 PDK}"
echo "setup: done"
