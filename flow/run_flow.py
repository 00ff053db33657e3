#!/usr/bin/env python3
# emelna_sar through the stock flow

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "emelna_sar" / "base"
LOGS = WORK / "logs" / "sky130hd" / "emelna_sar" / "base"
REPORT = WORK / "flow_report.txt"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
INPUT_ACTIVITY = 0.1

# Timed on the final database with the flow's own SDC, which carries the
# derate and the propagated clock, and the flow's own RCX parasitics.
REPORT_TCL = """\
read_db {results}/6_final.odb
define_corners {corners}
{liberty}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_power_activity -input -activity {activity}

foreach corner {{{corners}}} {{
  puts "${{corner}}_setup_slack_ns = [worst_slack -max -corner $corner]"
  puts "${{corner}}_hold_slack_ns = [worst_slack -min -corner $corner]"
  puts "${{corner}}_power_uw = [expr {{1e6 * [lindex [sta::design_power [sta::find_scene $corner]] 3]}}]"
}}

set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller] || [$master getType] in {{CORE_WELLTAP CORE_SPACER CORE_ANTENNACELL}}}} {{
    continue
  }}
  incr cells
  set area [expr {{$area + [$master getWidth] * [$master getHeight] / 1e6}}]
}}
puts "cells = $cells"
puts "cell_area_um2 = $area"

# Count the flip-flops that a pin reaches before the first flip-flop
proc flops_reached {{block port}} {{
  set flops {{}}
  set visited {{}}
  set nets [list [[$block findBTerm $port] getNet]]
  while {{[llength $nets] > 0}} {{
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach iterm [$net getITerms] {{
      set inst [$iterm getInst]
      if {{![$iterm isInputSignal] || [$inst getName] in $visited}} {{
        continue
      }}
      lappend visited [$inst getName]
      if {{[[$inst getMaster] isSequential]}} {{
        lappend flops [$inst getName]
        continue
      }}
      foreach output [$inst getITerms] {{
        if {{[$output isOutputSignal] && [$output getNet] ne "NULL"}} {{
          lappend nets [$output getNet]
        }}
      }}
    }}
  }}
  return $flops
}}

set block [ord::get_db_block]
foreach {{port name}} {{TRACK track EN enable}} {{
  set flops [flops_reached $block $port]
  puts "flops reached from $port: [join $flops {{ }}]"
  puts "${{name}}_flops = [llength $flops]"
}}

# Find the strobe gate behind the output buffers of STROBE
set net [[$block findBTerm STROBE] getNet]
set gate NULL
while {{$net ne "NULL"}} {{
  set driver NULL
  foreach iterm [$net getITerms] {{
    if {{[$iterm isOutputSignal]}} {{
      set driver [$iterm getInst]
    }}
  }}
  if {{$driver eq "NULL"}} {{
    break
  }}
  set inputs {{}}
  foreach iterm [$driver getITerms] {{
    if {{[$iterm isInputSignal]}} {{
      lappend inputs $iterm
    }}
  }}
  if {{[llength $inputs] != 1}} {{
    set gate $driver
    break
  }}
  set net [[lindex $inputs 0] getNet]
}}

# Report the data checks on the gate's enable at each corner
if {{$gate ne "NULL"}} {{
  puts "strobe gate: [$gate getName] ([[$gate getMaster] getName])"
  foreach corner {{{corners}}} {{
    foreach {{delay check}} {{max setup min hold}} {{
      set slacks {{}}
      foreach pin [get_pins -of_objects [get_cells [$gate getName]] -filter "direction==input"] {{
        foreach end [find_timing_paths -to $pin -path_delay $delay -scenes $corner] {{
          if {{[$end is_data_check]}} {{
            lappend slacks [get_property $end slack]
          }}
        }}
      }}
      if {{[llength $slacks] == 1}} {{
        puts "${{corner}}_strobe_gate_${{check}}_ns = [lindex $slacks 0]"
      }} else {{
        puts "strobe gate: [llength $slacks] $check checks at the $corner corner, not one"
      }}
    }}
  }}
}}
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run_flow(cores):
    # Start from an empty work folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    REPORT.unlink(missing_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # Keep a calling make's job server and flags away from the flow's own make
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set; it must name the stock flow's folder")
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={cores}",
    ]
    print(f"flow: running the stock flow on {cores} cores, log in {WORK / 'flow.log'}", flush=True)
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        process.wait()
    elapsed = time.monotonic() - start
    if process.returncode != 0:
        fail(f"the stock flow failed (exit {process.returncode}), see {WORK / 'flow.log'}")
    print(f"flow: routed in {elapsed:.0f} s", flush=True)
    return elapsed


def read_routing_violations():
    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    return int(metrics["detailedroute__route__drc_errors"])


def time_final_design():
    # Load each corner's Liberty into its own scene
    library_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    liberty = "\n".join(f"read_liberty -corner {corner} {library_folder / name}"
                        for corner, name in CORNERS.items())
    script = WORK / "flow_report.tcl"
    script.write_text(REPORT_TCL.format(results=RESULTS, corners=" ".join(CORNERS),
                                        liberty=liberty, activity=INPUT_ACTIVITY))

    print("flow: timing the final design at the slow and fast corners", flush=True)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                            capture_output=True, text=True)
    (WORK / "flow_report.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"OpenROAD could not time the final design, see {WORK / 'flow_report.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith(("flops reached", "strobe gate")):
            print(f"flow: {line.strip()}", flush=True)
    return figures


def main():
    cores = int(os.environ.get("NUM_CORES") or 2)
    elapsed = run_flow(cores)
    figures = time_final_design()
    figures["route_violations"] = read_routing_violations()

    expected = ["route_violations", "cells", "cell_area_um2", "track_flops", "enable_flops"] + [
        f"{corner}_{name}" for corner in CORNERS
        for name in ("setup_slack_ns", "hold_slack_ns", "power_uw", "strobe_gate_setup_ns", "strobe_gate_hold_ns")]
    missing = [name for name in expected if name not in figures]
    if missing:
        fail(f"no {', '.join(missing)} in {WORK / 'flow_report.log'}")

    # Write the report that the logic_flow bench reads
    lines = [f"{name} = {figures[name]:.6g}" for name in expected]
    lines.append(f"input_activity = {INPUT_ACTIVITY}")
    lines.append(f"flow_seconds = {elapsed:.0f}")
    lines.append(f"flow_cores = {cores}")
    REPORT.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"flow: {line}", flush=True)
    print(f"flow: wrote {REPORT}", flush=True)


if __name__ == "__main__":
    main()
