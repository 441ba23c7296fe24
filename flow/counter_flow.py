#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
RULES = "{pdk}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"
CORNERS = {"slow": "max", "fast": "min"}
THREADS = 2

STA = r"""
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_db $::env(STA_ODB)

# the database holds the flow's via resistances, with via3 and via4 far below
# the kit's, and the rules hold none, so the kit's nominal ohms a cut are set
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
    [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# an output pin with no net (dummy clock loads, spare tie outputs) needs no parasitics, and
# neither does one whose net has no load (an adder output that synthesis left unread)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set missing 0
foreach name [regexp -all -inline -line {^ \S+$} $annotation] {
    set pin [get_pins -quiet [string trim $name]]
    if {$pin eq ""} { incr missing; continue }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "NULL"} { continue }
    if {[llength [get_pins -quiet -of_objects $net]] == 1 && [llength [get_ports -quiet -of_objects $net]] == 0} {
        puts "no load on [get_full_name $net], driven by [string trim $name]"
        continue
    }
    incr missing
}
regexp {Found (\d+) partially unannotated} $annotation -> partial

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}

puts "RESULT missing_parasitics [expr {$missing + $partial}]"
puts "RESULT setup [worst_slack -max]"
puts "RESULT hold [worst_slack -min]"
"""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(argv, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(argv, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, **options)
    if done.returncode:
        fail(f"{Path(argv[0]).name} exited with {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def result(text, name, source):
    found = re.findall(rf"^RESULT {name} (\S+)$", text, re.M)
    if len(found) != 1:
        fail(f"no single result '{name}' in {source}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"result '{name}' in {source} reads {found[0]}, so nothing was timed")
    return value


for name in ("FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(name):
        fail(f"{name} is not set")
flow_home = Path(os.environ["FLOW_HOME"])
work = Path(os.environ.get("SIGNOFF_DIR") or "build/counter_flow").resolve() / "orfs"

# fresh flow folders
shutil.rmtree(work, ignore_errors=True)
work.mkdir(parents=True)
make = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

# flow settings as the flow reads them
asked = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
printed = run(make + [f"print-{name}" for name in asked], work / "settings.log", cwd=work)
settings = dict(re.findall(r"^(\w+): (.*)$", printed, re.M))
if any(not settings.get(name, "").strip() for name in asked):
    fail(f"the flow gave no value for one of {', '.join(asked)}; see {work / 'settings.log'}")
results, reports, logs = (Path(settings[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

# synthesis to final
run(make + ["finish"], work / "flow.log", cwd=work)
odb = results / "6_final.odb"
if not odb.is_file():
    fail(f"the flow wrote no {odb}")

# violations after detailed routing
drc_report = reports / "5_route_drc.rpt"
route_metrics = logs / "5_2_route.json"
if not drc_report.is_file() or not route_metrics.is_file():
    fail(f"the detailed router left no {drc_report.name} or {route_metrics.name}")
drc_text = drc_report.read_text(errors="replace")
listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
if drc_text.strip() and not listed:
    fail(f"{drc_report} is not empty, yet no violation could be read from it")
metrics = json.loads(route_metrics.read_text())
violations = metrics.get("detailedroute__route__drc_errors")
if not isinstance(violations, int) or violations != listed:
    fail(f"the router's metric ({violations}) and {drc_report.name} ({listed}) disagree")

# size
final_metrics = json.loads((logs / "6_report.json").read_text()) if (logs / "6_report.json").is_file() else {}
size = {name: final_metrics.get(key) for name, key in (
    ("cell_count", "finish__design__instance__count__stdcell"), ("core_area_um2", "finish__design__core__area"))}
if not all(isinstance(value, (int, float)) for value in size.values()):
    fail(f"the flow's final metrics hold no cell count or core area; see {logs / '6_report.json'}")

# sign-off timing, one corner a session
slack = {}
for corner, rc in CORNERS.items():
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA)
    environment = os.environ | {
        "STA_LIBS": settings[f"{corner.upper()}_LIB_FILES"], "STA_ODB": str(odb), "STA_SDC": settings["SDC_FILE"],
        "STA_RULES": RULES.format(pdk=os.environ["PDK_ROOT"], rc=rc), "STA_SPEF": str(work / f"{corner}.spef")}
    log = work / f"sta_{corner}.log"
    text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(script)], log,
               cwd=work, env=environment)
    if re.search(r"^\[ERROR|^Error", text, re.M):
        fail(f"OpenROAD reported an error at the {corner} corner; see {log}")
    if result(text, "missing_parasitics", log):
        fail(f"nets without parasitics at the {corner} corner; see {log}")
    slack[corner] = {check: result(text, check, log) for check in ("setup", "hold")}

for corner, found in slack.items():
    for check, value in found.items():
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
for name, value in size.items():
    print(f"{name} = {value:g}")
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {min(found['setup'] for found in slack.values()):.4f}")
print(f"hold_slack_ns = {min(found['hold'] for found in slack.values()):.4f}")
