#!/usr/bin/env bash
# ==============================================================================
# setup.sh  installs and checks what the build and sign-off use
# ==============================================================================

set -euo pipefail

# ---------------------------------------------------------------- Debian packages
packages=(tcl make rsync patch)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if ((${#missing[@]})); then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${missing[@]}"
fi

# ---------------------------------------------------------------- machine tools
# ngspice with d_cosim and the kit's compact models, xschem, Icarus, Yosys and
# signoff come with the machine image; none of them has a Debian package of
# the needed version, so a missing one stops the setup here.
for tool in ngspice xschem iverilog vvp yosys magic signoff tclsh; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no Icarus bridge (ivlng.so)" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }
"${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null || { echo "setup: ${PYTHON_EXE:-python3} has no klayout module" >&2; exit 1; }

mkdir -p "$HOME/.xschem"
echo "setup: tools present"
