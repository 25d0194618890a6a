#!/usr/bin/env bash
# ------------------------------------------------------------------------------
#  require.sh   tools of the build, checked or installed
# ------------------------------------------------------------------------------
set -euo pipefail
python=${1:-/usr/bin/python3}

# Python modules, from the distribution where they are missing
modules="numpy matplotlib pytest"
if ! "$python" -c "import numpy, matplotlib, pytest" 2>/dev/null; then
    if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null; then
        echo "require.sh: $python lacks one of $modules, and apt-get can't be run here" >&2
        exit 1
    fi
    echo "require.sh: installing python3-numpy python3-matplotlib python3-pytest"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq python3-numpy python3-matplotlib python3-pytest >/dev/null
    "$python" -c "import numpy, matplotlib, pytest"
fi

# Simulators, layout tools and the sign-off command come with the machine
status=0
"$python" -c "import klayout.db" 2>/dev/null || { echo "require.sh: $python lacks the klayout module" >&2; status=1; }
for tool in ngspice iverilog signoff magic netgen klayout; do
    command -v "$tool" >/dev/null || { echo "require.sh: missing tool $tool" >&2; status=1; }
done
pdk=${PDK_ROOT:-/opt/pdk}/sky130A
for path in "$pdk/libs.tech/combined" "$pdk/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v" "$pdk/libs.tech/magic/sky130A.magicrc"; do
    [ -e "$path" ] || { echo "require.sh: missing $path (is PDK_ROOT set?)" >&2; status=1; }
done
exit $status
