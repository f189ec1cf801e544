"""The logic (ip_logic) through the kit's stock OpenROAD flow, and its routed slack at the slow and fast corners."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "ip_logic.sdc")
SLACK_TCL = os.path.join(ROOT, "flow", "slack.tcl")
PLATFORM = "ihp-sg13g2"
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def fail(message, result=None):
    print(f"flow: {message}", file=sys.stderr)
    return result


def number(text, name):
    """The value of the last `name = value` line, or None."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        return None
    return value if math.isfinite(value) else None


def run_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"]
    start = time.time()
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        code = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    print(f"# flow wall time {time.time() - start:.0f} s, log build/flow/flow.log")
    return code == 0 or fail(f"the flow stopped (exit {code}), see build/flow/flow.log", False)


def route_violations(logs, reports):
    """Detailed-route DRC violations: the router's metric and its final report must agree."""
    try:
        with open(os.path.join(logs, "5_2_route.json")) as f:
            metric = json.load(f)["detailedroute__route__drc_errors"]
        with open(os.path.join(reports, "5_route_drc.rpt")) as f:
            listed = sum(1 for line in f if line.startswith("violation type"))
    except (OSError, KeyError, ValueError) as error:
        return fail(f"route report unread: {error}")
    if not isinstance(metric, int) or metric != listed:
        return fail(f"route metric {metric!r} against {listed} listed violations")
    return metric


def corner_slack(flow_home, results, corner):
    """Worst setup and hold slack with one corner's Liberty loaded."""
    env = dict(os.environ,
               SLACK_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", LIBS[corner]),
               SLACK_ODB=os.path.join(results, "6_final.odb"),
               SLACK_SPEF=os.path.join(results, "6_final.spef"),
               SLACK_SDC=SDC)
    for key in ("SLACK_LIB", "SLACK_ODB", "SLACK_SPEF"):
        if not os.path.isfile(env[key]):
            return fail(f"{corner}: {env[key]} missing", {})
    done = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", SLACK_TCL], env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          stdin=subprocess.DEVNULL, cwd=WORK)
    with open(os.path.join(WORK, f"slack_{corner}.log"), "w") as log:
        log.write(done.stdout)
    if done.returncode != 0 or re.search(r"^\[?ERROR|^Error", done.stdout, re.M):
        return fail(f"{corner}: openroad failed (exit {done.returncode}), see build/flow/slack_{corner}.log", {})
    if not (number(done.stdout, "endpoints") or 0) > 0 or number(done.stdout, "check_setup_clean") != 1:
        return fail(f"{corner}: unconstrained or missing paths, see build/flow/slack_{corner}.log", {})
    figures = {}
    for kind in ("setup", "hold"):
        value = number(done.stdout, f"{kind}_slack_ns")
        # OpenSTA reports a slack of 1e30 where no path is timed
        if value is None or abs(value) > 1e3:
            fail(f"{corner}: {kind} slack unread, see build/flow/slack_{corner}.log")
            continue
        figures[f"{kind}_slack_{corner}_ns"] = value
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (os.path.isabs(flow_home) and os.path.isfile(os.path.join(flow_home, "scripts", "flow.sh"))):
        fail(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow")
        return 1
    if not run_flow(flow_home):
        return 1
    tail = os.path.join(PLATFORM, "ip_logic", "base")
    results = os.path.join(WORK, "results", tail)
    figures = {}
    for corner in ("slow", "fast"):
        figures.update(corner_slack(flow_home, results, corner))
    violations = route_violations(os.path.join(WORK, "logs", tail), os.path.join(WORK, "reports", tail))
    if violations is not None:
        figures["route_violations"] = violations
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0 if len(figures) == 5 else 1


if __name__ == "__main__":
    sys.exit(main())
