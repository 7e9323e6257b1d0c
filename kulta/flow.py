"""Stock OpenROAD flow of the control register"""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

CONFIG = pathlib.Path("flow/config.mk")
SLACK_SCRIPT = pathlib.Path("flow/slack.tcl")
STEPS = "ihp-sg13g2/kulta_ctrl/base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRIVE_METRICS = {
    "max slew": "finish__timing__drv__max_slew",
    "max cap": "finish__timing__drv__max_cap",
    "max fanout": "finish__timing__drv__max_fanout",
}


def metric(metrics, key):
    """One count from a flow step's metrics, which must be there."""
    if key not in metrics:
        raise SystemExit(f"the flow's metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise SystemExit(f"unparsed metric {key} = {value!r}")
    return int(value)


def read_metrics(path):
    if not path.is_file():
        raise SystemExit(f"missing flow report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"unparsed flow report {path}: {error}") from None


def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.strip().startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise SystemExit(f"unparsed line in the DRC report: {line!r}")
    return count


def worst_slack(text):
    """The setup and hold slack that report_worst_slack printed, in ns."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            continue
        if match.group(1) in found:
            raise SystemExit(f"two lines of worst {match.group(1)} slack")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SystemExit(f"unparsed slack line: {line!r}") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise SystemExit(f"no worst {kind} slack in the timing report")
    return found["max"], found["min"]


def corner_slack(text):
    """The worse of the setup and hold slack at one corner."""
    setup, hold = worst_slack(text)
    return setup, hold, min(setup, hold)


def run_logged(command, log, environment=None):
    with open(log, "w") as output:
        ran = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if ran.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        sys.stdout.write("\n".join(tail) + "\n")
        raise SystemExit(f"{command[0]} failed with status {ran.returncode}, log {log}")


def cores():
    """Cores for the flow, at most 2.

    The register has a few dozen cells, and more threads only spin: global
    placement took 50 CPU seconds on 8 threads against 1 s on 2.
    """
    try:
        available = len(os.sched_getaffinity(0))
    except AttributeError:
        available = os.cpu_count() or 1
    return max(1, min(available, 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else "build/flow"
    parser.add_argument("--out", default=default)
    arguments = parser.parse_args(argv)
    root = pathlib.Path.cwd().resolve()
    work = pathlib.Path(arguments.out).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not hold the OpenROAD flow")
    platform = pathlib.Path(flow_home, "platforms/ihp-sg13g2")

    # Run the stock flow from a clean folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    count = cores()
    print(f"running the stock flow on kulta_ctrl with {count} cores into {work}")
    run_logged(
        ["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}", f"KULTA_ROOT={root}",
         f"WORK_HOME={work}", f"NUM_CORES={count}", "finish"],
        work / "flow.log",
    )
    reports = work / "reports" / STEPS
    logs = work / "logs" / STEPS
    results = work / "results" / STEPS

    # Count routing, antenna and drive violations
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise SystemExit(f"missing flow report {drc_report}")
    route = read_metrics(logs / "5_2_route.json")
    drc = max(drc_count(drc_report.read_text()), metric(route, "detailedroute__route__drc_errors"))
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    print(f"routing DRC violations {drc}, antenna violations {antenna}")
    finish = read_metrics(logs / "6_report.json")
    violations = drc + antenna
    for name, key in DRIVE_METRICS.items():
        found = metric(finish, key)
        print(f"{name} violations {found}")
        violations += found

    # Time each corner alone with the derate
    slack = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ, SLACK_LIBERTY=str(platform / "lib" / liberty), RESULTS_DIR=str(results))
        log = work / f"slack_{corner}.log"
        run_logged(["openroad", "-no_splash", "-exit", str(root / SLACK_SCRIPT)], log, environment)
        setup, hold, slack[corner] = corner_slack(log.read_text())
        print(f"{corner} corner, 5 % derate: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {used.ru_utime + used.ru_stime:.0f} s")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
