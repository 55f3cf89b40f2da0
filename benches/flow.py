#!/usr/bin/env python3
"""The conversion logic through the stock OpenROAD flow, its layout checks and its slack at two corners."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures, flow_reports  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

STAGE = "sky130hd/pastel_logic/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}

# outputs that drive no net, or a net with no load, which the extraction leaves out
FLOATING_SCRIPT = """\
puts "== floating"
foreach pin [get_pins */*] {
  if {[get_property $pin direction] != "output"} continue
  set net [get_nets -quiet -of_objects $pin]
  if {$net == "NULL"} {
    puts [get_full_name $pin]
  } elseif {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] + [llength [get_ports -quiet -of_objects $net]] == 0} {
    puts [get_full_name $pin]
  }
}
"""

# One corner in each session, on the routed netlist with OpenRCX's parasitics from the flow's
# final step. The derates repeat the SDC's, so that the figure does not rest on the SDC alone.
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design pastel_logic
read_sdc {root}/logic/flow.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

puts "== annotation"
report_parasitic_annotation -report_unannotated

{floating}
puts "== check_setup"
check_setup -verbose

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 5 -digits 4 > {work}/paths_{corner}.rpt

puts "== cells"
set count 0
set area 0.0
foreach cell [get_cells *] {{
  incr count
  set area [expr {{$area + [get_property [get_lib_cells -of_objects $cell] area]}}]
}}
puts "$count $area"
puts "== end"
"""


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")


def run_flow(work):
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run([os.path.join(ROOT, "logic/flow.sh"), work], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the flow failed, see {work}/flow.log")


def violations(work):
    """Routing DRC after detailed routing, antenna nets after the last repair, KLayout's DRC of the
    final GDS, and the final report's max slew, capacitance and fanout violations."""
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)

    route_drc = flow_reports.route_drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
    counted = flow_reports.count_metric(read(os.path.join(logs, "5_2_route.json")), "detailedroute__route__drc_errors")
    if counted != route_drc:
        raise MeasureError(f"the DRC report lists {route_drc} violations and the router's metrics {counted}")

    counts = {
        "route_drc": route_drc,
        "antenna_nets": flow_reports.antenna_count(read(os.path.join(logs, "5_2_route.log"))),
        "klayout_drc": flow_reports.klayout_drc_count(read(os.path.join(reports, "6_drc.lyrdb"))),
    }
    final = read(os.path.join(logs, "6_report.json"))
    counts["electrical"] = sum(
        flow_reports.count_metric(final, f"finish__timing__drv__{kind}") for kind in ("max_slew", "max_cap", "max_fanout"))
    return counts


def corner_timing(work, corner):
    script = os.path.join(work, f"sta_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(
            liberty=os.path.join(os.environ["PDK_ROOT"], LIBERTY.format(CORNERS[corner])),
            results=os.path.join(work, "results", STAGE), root=ROOT, work=work, corner=corner,
            floating=FLOATING_SCRIPT))
    log_path = os.path.join(work, f"sta_{corner}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["sta", "-no_init", "-exit", script], stdout=log, stderr=subprocess.STDOUT, cwd=work)
    if result.returncode != 0:
        raise MeasureError(f"OpenSTA failed, see {log_path}")
    return flow_reports.sta_figures(read(log_path))


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/flow")))
    os.makedirs(work, exist_ok=True)
    run_flow(work)

    counts = violations(work)
    timing = {corner: corner_timing(work, corner) for corner in CORNERS}
    slacks = {}
    for corner, corner_figures in timing.items():
        slacks[f"setup_slack_{corner}_ns"] = corner_figures["setup"]
        slacks[f"hold_slack_{corner}_ns"] = corner_figures["hold"]
    _, worst_slack = flow_reports.worst(slacks)

    print(f"violations = {sum(counts.values())}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"worst_slack_ns = {worst_slack:.4f}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"cells = {timing['slow']['cells']}")
    print(f"area_um2 = {timing['slow']['area']:.1f}")


if __name__ == "__main__":
    figures.run(main, "flow")
