#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# No Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow corner is the lowest that does.
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        print("".join(Path(log).read_text().splitlines(keepends=True)[-40:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def figure(pattern, text, source):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"{source}: expected one match of {pattern!r}, found {len(found)}")
    return found[0]


def main():
    flow_home = Path(environment("FLOW_HOME"))
    pdk_root = Path(environment("PDK_ROOT"))
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_flow").resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # STOCK FLOW
    # One thread, as every other run of the project.
    variant = "sky130hd/sar_logic/base"
    results = work / "results" / variant
    logs = work / "logs" / variant
    flow_env = dict(os.environ, LOGIC_ROOT=str(ROOT), NUM_CORES="1")
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'syn/logic_flow.mk'}", f"WORK_HOME={work}",
         str(logs / "6_report.log")], out / "flow.log", flow_env)

    # ROUTING
    route = json.loads((logs / "5_2_route.json").read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in route:
            fail(f"{logs / '5_2_route.json'} has no {key}")
        counts[key] = int(route[key])
    violations = sum(counts.values())

    # TIMING
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file() or path.stat().st_size == 0:
            fail(f"the flow wrote no {path}")
    slack = {}
    for corner, liberty in CORNERS.items():
        log = out / f"sta_{corner}.log"
        sta_env = dict(os.environ, LOGIC_LIBERTY=str(pdk_root / KIT_LIB / liberty), LOGIC_NETLIST=str(netlist),
                       LOGIC_SPEF=str(spef), LOGIC_SDC=str(ROOT / "syn/sar_logic.sdc"))
        run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "syn/logic_sta.tcl")], log, sta_env)
        text = log.read_text()
        if re.search(r"^(Error|\[ERROR)", text, re.M):
            fail(f"OpenSTA reported an error, see {log}")
        setup = figure(r"^worst slack max (-?[0-9.]+)$", text, log)
        hold = figure(r"^worst slack min (-?[0-9.]+)$", text, log)
        slack[corner] = [float(setup), float(hold)]
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")

    print(f"note: no Liberty below 1.28 V ships for sky130_fd_sc_hd, so the slow corner ({CORNERS['slow']}) "
          "is the lowest that does")
    print(f"drc_errors = {counts['detailedroute__route__drc_errors']}")
    print(f"antenna_nets = {counts['detailedroute__antenna__violating__nets']}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(values[0] for values in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(values[1] for values in slack.values()):.4f}")


if __name__ == "__main__":
    main()
