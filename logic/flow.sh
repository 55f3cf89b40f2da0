#!/usr/bin/env bash
# usage: logic/flow.sh [work folder, default build/flow]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the stock DRC deck asks KLayout for four threads
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc"

cat > "$work/config.mk" <<CONFIG
export DESIGN_NAME = pastel_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/clock_gate.sv $root/rtl/control.sv $root/rtl/decimator.sv $root/rtl/pastel_logic.sv
export SDC_FILE = $root/logic/flow.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100

export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The stock tree is built of clkbuf_16 and balances the gated registers against the others with
# delay buffers, all of them on the 8 MHz clock. Small buffers without that balancing cost far
# less, and hold repair covers the few paths into the gated registers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4

export OR_SEED = 1
export KLAYOUT_DRC_FILE = $work/sky130hd.lydrc
CONFIG

# abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp

# every run starts from synthesis, because make does not see a changed config.mk
cd "$work"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=1 finish drc
