"""Runs wake_seq through the kit's stock OpenROAD flow and prints its route violations and slacks.

Usage: python3 flow/flow.py [--update]
Everything lands under build/flow/. The routed design is typed out as build/flow/wake_seq.spice, which
signoff's rebuilt check compares with the committed design/wake_seq.spice; --update writes it there.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN, PLATFORM = "wake_seq", "ihp-sg13g2"
NUM_CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def stage_dir(kind):
    return os.path.join(WORK, kind, PLATFORM, DESIGN, "base")


def fail(msg):
    print(f"flow failed: {msg}")
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if not path:
        fail(f"{name} not found")
    return path


def flow_env():
    env = dict(os.environ)
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold the stock flow")
    # a HOME of the run's own: no user settings in, nothing written outside build/flow
    home = os.path.join(WORK, "home")
    os.makedirs(home, exist_ok=True)
    env.update(
        HOME=home,
        WORK_HOME=WORK,
        DESIGN_CONFIG=os.path.join(ROOT, "flow", "config.mk"),
        NUM_CORES=str(NUM_CORES),
        OPENROAD_EXE=tool("openroad"),
        OPENSTA_EXE=tool("sta"),
        YOSYS_EXE=tool("yosys"),
        KLAYOUT_CMD=tool("klayout"),
        PDK_ROOT=env.get("PDK_ROOT", "/opt/pdk"),
    )
    env.setdefault("PYTHON_EXE", tool("python3"))
    return env


def run(cmd, env, log):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=WORK, env=env, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        with open(log) as f:
            sys.stdout.write("".join(f.readlines()[-30:]))
        fail(f"{' '.join(cmd[:3])} ... exited {r.returncode} (log {os.path.relpath(log, ROOT)})")


def route_violations():
    # the detailed router's own count after its last iteration, cross-checked with its DRC report
    metrics = os.path.join(stage_dir("logs"), "5_2_route.json")
    report = os.path.join(stage_dir("reports"), "5_route_drc.rpt")
    for path in (metrics, report):
        if not os.path.isfile(path):
            fail(f"no {os.path.relpath(path, ROOT)}")
    with open(metrics) as f:
        n = json.load(f).get("detailedroute__route__drc_errors")
    if not isinstance(n, int) or n < 0:
        fail("no detailedroute__route__drc_errors in the route metrics")
    with open(report) as f:
        listed = sum(1 for line in f if line.startswith("violation type"))
    if listed != n:
        fail(f"the route metrics count {n} violations, its DRC report {listed}")
    return n


def slack(corner, env):
    # OpenSTA on the routed design and its extracted parasitics, one corner loaded
    results = stage_dir("results")
    lib = os.path.join(env["FLOW_HOME"], "platforms", PLATFORM, "lib", CORNERS[corner])
    tcl = os.path.join(WORK, f"sta_{corner}.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_liberty {lib}\n"
                f"read_db {results}/6_final.odb\n"
                f"read_sdc {ROOT}/flow/constraint.sdc\n"
                f"read_spef {results}/6_final.spef\n"
                "set_propagated_clock [all_clocks]\n"
                "report_worst_slack -max -digits 4\n"
                "report_worst_slack -min -digits 4\n"
                "report_checks -path_delay min_max -digits 4\n")
    log = os.path.join(WORK, f"sta_{corner}.log")
    run([env["OPENROAD_EXE"], "-no_init", "-threads", "1", "-exit", tcl], env, log)
    with open(log) as f:
        text = f.read()
    found = dict(re.findall(r"^worst slack (max|min) (-?\d+\.\d+)\s*$", text, re.M))
    if set(found) != {"max", "min"}:
        fail(f"no setup and hold slack in {os.path.relpath(log, ROOT)}")
    print(f"{corner} corner: setup slack {found['max']} ns, hold slack {found['min']} ns")
    return min(float(found["max"]), float(found["min"]))


def main():
    update = sys.argv[1:] == ["--update"]
    if sys.argv[1:] and not update:
        fail("usage: python3 flow/flow.py [--update]")
    t0 = time.time()
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_dir(kind), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    env = flow_env()
    run(["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), "finish"], env,
        os.path.join(WORK, "flow.log"))
    wall = time.time() - t0

    violations = route_violations()
    slacks = {corner: slack(corner, env) for corner in CORNERS}

    netlist = os.path.join(WORK, f"{DESIGN}.spice")
    run([env["OPENROAD_EXE"], "-no_init", "-python", "-exit",
         os.path.join(ROOT, "flow", "to_spice.py"), "--odb",
         os.path.join(stage_dir("results"), "6_final.odb"), "--out", netlist],
        env, os.path.join(WORK, "to_spice.log"))
    with open(os.path.join(WORK, "to_spice.log")) as f:
        counts = [line for line in f if " instances, " in line]
    if not counts:
        fail("to_spice printed no cell count")
    print(f"routed design: {counts[-1].strip()}")
    committed = os.path.join(ROOT, "design", f"{DESIGN}.spice")
    if update:
        shutil.copyfile(netlist, committed)
        print("design/wake_seq.spice written from this run")

    print(f"flow wall time {wall:.0f} s on {NUM_CORES} threads")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    main()
