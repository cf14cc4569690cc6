#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_power.sh  logic power of one frame from a co-simulation dump
# ----------------------------------------------------------------------------
set -euo pipefail
vcd=${1:?usage: logic_power.sh FRAME.vcd}
NETLIST=build/rtl/riccap_ctrl.v VCD="$vcd" VCD_SCOPE=riccap_cosim/ctrl \
  sta -no_init -no_splash -exit tools/logic_power.tcl
