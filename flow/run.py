"""Calibration logic through the stock OpenROAD flow, then OpenSTA at the slow and fast corners."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sacpll_logic"
SOURCES = ["sacpll_sync.sv", "sacpll_counter.sv", "sacpll_watchdog.sv", "sacpll_trim.sv", "sacpll_logic.sv"]
THREADS = 1
# glibc malloc takes nearly half of the router's time, jemalloc much less
JEMALLOC = Path("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2")

REF_PERIOD_NS = 25.0
# div4 at 605 MHz, the ring's top while counting, and div at N = 16
DIV4_PERIOD_NS = 1.653
DIV_PERIOD_NS = 4 * DIV4_PERIOD_NS

LIBRARY = "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
# OpenRCX has one rule set for sky130hd, so the corners scale it by the kit's RC spread
RC_FACTOR = {"slow": 1.11, "fast": 0.89}

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = sky130hd
export VERILOG_FILES = {sources}
export SDC_FILE = {sdc}
export SACPLL_SDC = {sdc}
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 38
export CORNERS = slow fast
export SLOW_LIB_FILES = {slow_lib}
export FAST_LIB_FILES = {fast_lib}
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {post_cts}
export PRE_DETAIL_ROUTE_TCL = {pre_route}
# a free site each side of every cell leaves met1 room at the pins, so the
# router clears its violations in fewer iterations
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
"""

SDC = """\
current_design {design}

create_clock -name ref_clk -period {ref} [get_ports ref_clk]
create_clock -name div4 -period {div4} [get_ports div4]
create_clock -name div -period {div} [get_ports div]

# The ripple prescaler's stages clock each other and the counter's upper bits.
# The tree builder stops on a clock generated at a register's own output, so
# these clocks are created once the tree is built. Each stage after the first
# toggles on the falling edges of the one before.
set divided {{div4 div}}
if {{[info exists ::clock_tree_built] && $::clock_tree_built}} {{
  foreach stage {{0 1 2}} {{
    set toggle($stage) [get_pins u_counter.stage$stage*/Q]
    if {{[llength $toggle($stage)] != 1}} {{
      error "prescaler stage $stage matches [llength $toggle($stage)] pins"
    }}
  }}
  create_generated_clock -name div4_half -master_clock div4 -source [get_ports div4] \\
    -divide_by 2 $toggle(0)
  create_generated_clock -name div4_quarter -master_clock div4_half -source $toggle(0) \\
    -edges {{2 4 6}} $toggle(1)
  create_generated_clock -name div4_eighth -master_clock div4_quarter -source $toggle(1) \\
    -edges {{2 4 6}} $toggle(2)
  lappend divided div4_half div4_quarter div4_eighth
  set_propagated_clock [all_clocks]
}}

# Every crossing between the reference and the divided clocks goes through a
# two-flop synchroniser (window, busy, Gray count, lost), except the count
# bits, which the reference domain reads only after busy has fallen, and the
# watchdog's clears, which act from the reference level on purpose.
set_clock_groups -asynchronous -group {{ref_clk}} -group $divided

# APB and reset from the reference domain, analog controls out to it
set inputs [get_ports {{rst_n psel penable pwrite paddr* pwdata*}}]
set_input_delay -clock ref_clk -max {io_max} $inputs
set_input_delay -clock ref_clk -min 0 $inputs
set_output_delay -clock ref_clk -max {io_max} [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
"""

# Timing is repaired once, after global routing. A second repair here found
# the same misses, mostly from the prescaler clocks' latency mixing the two
# corners in one session, and took most of the step's time.
POST_CTS = """\
set ::clock_tree_built 1
source $::env(SACPLL_SDC)
estimate_parasitics -placement
detailed_placement
check_placement -verbose
"""

# Global routing finds every pin's access points and keeps them up to date in
# the database while it repairs, so the router reuses them instead of finding
# them again, unless a pin has none.
PRE_ROUTE = """\
set missing 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net != "NULL" && ![$net isSpecial] && [llength [$iterm getPrefAccessPoints]] == 0} {
      incr missing
    }
  }
}
set ::env(DETAILED_ROUTE_ARGS) "-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5"
if {$missing == 0} {
  append ::env(DETAILED_ROUTE_ARGS) " -no_pin_access"
} else {
  puts "$missing pins lack access points, finding them again"
}
"""

STA = """\
read_db {odb}
read_liberty {lib}
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor {rc} -cc_factor {rc} -gndc_factor {rc}
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
set ::clock_tree_built 1
source {sdc}
if {{![check_setup -verbose]}} {{
  error "unclocked or unconstrained points"
}}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def route_violations(log):
    """Violations after the last detailed-routing iteration, from the flow's 5_2_route log."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise ValueError("route log has no violation count")
    value = number(counts[-1])
    if value != int(value) or value < 0:
        raise ValueError(f"violation count {counts[-1]!r} is not a count")
    return int(value)


def worst_slacks(report):
    """Setup and hold worst slack (ns) from an OpenSTA report."""
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"report has {len(found)} 'worst slack {kind}' lines")
        slacks[check] = number(found[0])
    return slacks


def design_size(report):
    """Standard cells other than taps and fillers, and the design area (um2), from the 6_report log."""
    area = re.findall(r"^Design area\s+(\S+)\s+um\^2", report, re.MULTILINE)
    table = re.search(r"^Cell type report:.*?\n((?:[ \t]+\S.*\n?)+)", report, re.MULTILINE)
    if len(area) != 1 or table is None:
        raise ValueError("final report lacks its design area or cell type report")
    counts = {}
    for line in table.group(1).splitlines():
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\S+)\s*", line)
        if row is None:
            raise ValueError(f"cell type report line not understood: {line!r}")
        number(row.group(3))
        counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise ValueError("cell type report has no total")
    cells = counts["Total"] - counts.get("Tap cell", 0) - counts.get("Fill cell", 0)
    return cells, number(area[0])


def run(command, log):
    environment = dict(os.environ)
    if JEMALLOC.exists():
        environment["LD_PRELOAD"] = str(JEMALLOC)
    else:
        print(f"flow: {JEMALLOC} not found, routing will take about half as long again", file=sys.stderr)
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        raise RuntimeError(f"{' '.join(map(str, command))} failed with {status}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flow.run", description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="work folder")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"

    if not args.reports_only:
        work.mkdir(parents=True, exist_ok=True)
        sdc = work / "constraint.sdc"
        sdc.write_text(SDC.format(design=DESIGN, ref=REF_PERIOD_NS, div4=DIV4_PERIOD_NS,
                                  div=f"{DIV_PERIOD_NS:.3f}", io_max=0.2 * REF_PERIOD_NS))
        (work / "post_cts.tcl").write_text(POST_CTS)
        (work / "pre_route.tcl").write_text(PRE_ROUTE)
        config = work / "config.mk"
        config.write_text(CONFIG.format(
            design=DESIGN, sources=" ".join(str(ROOT / "rtl" / name) for name in SOURCES), sdc=sdc,
            slow_lib=LIBRARY.format(CORNERS["slow"]), fast_lib=LIBRARY.format(CORNERS["fast"]),
            post_cts=work / "post_cts.tcl", pre_route=work / "pre_route.tcl"))

        make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
                f"NUM_CORES={THREADS}"]
        run(make + ["clean_all"], work / "clean.log")
        run(make + ["route", str(logs / "6_report.log")], work / "flow.log")

        for corner, library in CORNERS.items():
            script = work / f"sta_{corner}.tcl"
            script.write_text(STA.format(odb=results / "6_final.odb",
                                         lib=LIBRARY.format(library).replace("$(PDK_ROOT)", "$::env(PDK_ROOT)"),
                                         rc=RC_FACTOR[corner], sdc=sdc))
            run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)],
                reports / f"sta_{corner}.rpt")

    violations = route_violations((logs / "5_2_route.log").read_text())
    slacks = {corner: worst_slacks((reports / f"sta_{corner}.rpt").read_text()) for corner in CORNERS}
    cells, area = design_size((logs / "6_report.log").read_text())

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.3f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
