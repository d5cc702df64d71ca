#!/usr/bin/env bash
# Installs the Debian packages that the build and tests call, then checks the tool set.
set -euo pipefail

# DEBIAN PACKAGES
# g++ builds the d_cosim library that vlnggen compiles.
packages=()
command -v tclsh >/dev/null || packages+=(tcl)
echo 'package require tcltest; package require math::statistics; package require math::fourier' \
  | tclsh >/dev/null 2>&1 || packages+=(tcllib)
command -v make >/dev/null || packages+=(make)
command -v patch >/dev/null || packages+=(patch)
command -v git >/dev/null || packages+=(git)
command -v g++ >/dev/null || packages+=(g++)
if [ ${#packages[@]} -gt 0 ]; then
  sudo_cmd=""
  [ "$(id -u)" -ne 0 ] && sudo_cmd="sudo"
  $sudo_cmd apt-get update -q
  $sudo_cmd apt-get install -y -q "${packages[@]}"
fi

# TOOL SET
# ngspice, xschem, Icarus Verilog, Verilator, Magic, netgen, KLayout, OpenROAD, Yosys and
# signoff come with the machine's tool set, so their absence stops the run here.
for tool in tclsh make patch g++ ngspice xschem iverilog vvp verilator magic netgen klayout openroad yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}"; exit 1; }
exit 0
