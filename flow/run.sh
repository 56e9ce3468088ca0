#!/usr/bin/env bash
# errand-bridge: trim_sar through the stock OpenROAD flow ($FLOW_HOME, ORFS)
# on sky130_fd_sc_hd, then OpenSTA on the routed design with its extracted
# parasitics at the slow and the fast corner (flow/sta.tcl).
#   flow/run.sh [OUT]     OUT defaults to build/flow (outside the source tree)
# OUT is emptied first, so nothing of an earlier run is left to be read.
# OUT/inputs.sha256 names the sources of this run; scripts/flow_figures.py
# refuses a run whose sources have changed since. Two cores (NUM_CORES).
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
cd "$root"

for tool in yosys openroad sha256sum; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed"; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no ORFS Makefile under FLOW_HOME"; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130_fd_sc_hd Liberty under PDK_ROOT"; exit 1; }

# The clock: the RTL's header and the SDC must name the same period.
mhz="$(sed -n 's|^// Timing at CLK = \([0-9.]*\) MHz.*|\1|p' rtl/trim_sar.sv)"
sdc_ns="$(sed -n 's|^set period \([0-9.]*\)$|\1|p' flow/trim_sar.sdc)"
[ -n "$mhz" ] && [ -n "$sdc_ns" ] || { echo "flow: no clock in the RTL header or no period in the SDC"; exit 1; }
awk -v f="$mhz" -v p="$sdc_ns" 'BEGIN { exit !(p == 1000 / f) }' \
  || { echo "flow: the SDC period $sdc_ns ns is not the RTL header's $mhz MHz"; exit 1; }

# Empty only a folder that is empty or holds an earlier run of this script.
if [ -n "$(ls -A "$out")" ] && [ ! -f "$out/inputs.sha256" ]; then
  echo "flow: $out holds files of something else; name an empty folder"; exit 1
fi
rm -rf "${out:?}"/*
sources=(rtl/trim_sar.sv flow/config.mk flow/trim_sar.sdc flow/post_cts.tcl flow/sta.tcl flow/run.sh)
sha256sum "${sources[@]}" > "$out/inputs.sha256"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  NUM_CORES=2 finish > "$out/flow.log" 2>&1 \
  || { tail -30 "$out/flow.log"; echo "flow: ORFS failed ($out/flow.log)"; exit 1; }

results="$out/results/sky130hd/trim_sar/base"
SDC="$root/flow/trim_sar.sdc" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
  SLOW_LIB="$(make -s -f flow/config.mk -f - <<<'all: ; @echo $(SLOW_LIB_FILES)')" \
  FAST_LIB="$(make -s -f flow/config.mk -f - <<<'all: ; @echo $(FAST_LIB_FILES)')" \
  REPORT="$out/sta.rpt" \
  openroad -no_init -exit flow/sta.tcl > "$out/sta.log" 2>&1 \
  || { tail -30 "$out/sta.log"; echo "flow: OpenSTA on the routed design failed ($out/sta.log)"; exit 1; }
echo "flow: done in $(( $(date +%s) - start )) s; reports in $out"
