import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SCRIPT = os.path.join(ROOT, "flow", "run.sh")
DESIGN = os.path.join("ihp-sg13g2", "trim_reg", "base")


class FlowError(RuntimeError):
    pass


def last_error(log):
    with open(log, errors="replace") as f:
        lines = [line.strip() for line in f if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or ["an empty log"])[-1]


def metrics(work, step):
    path = os.path.join(work, "logs", DESIGN, f"{step}.json")
    if not os.path.isfile(path):
        raise FlowError(f"the flow left no {path}")
    with open(path) as f:
        return json.load(f), path


def metric(data, path, key):
    if key not in data:
        raise FlowError(f"no {key} in {path}")
    return data[key]


# The minimal deck also checks the global density rules, which hold for the whole chip with its
# fill, not for a 96 um block: count them apart.
def klayout_violations(work):
    path = os.path.join(work, "reports", DESIGN, "6_drc.lyrdb")
    if not os.path.isfile(path):
        raise FlowError(f"the flow left no KLayout report {path}")
    root = ET.parse(path).getroot()
    about = {}
    for category in root.iter("category"):
        name = category.findtext("name", "").strip("'")
        about[name] = category.findtext("description", "").lower()
    local = density = 0
    for item in root.iter("item"):
        name = item.findtext("category", "").strip("'")
        if "density" in about.get(name, "") or "coverage" in about.get(name, ""):
            density += 1
        else:
            local += 1
    return local, density


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(workdir, "orfs")
    # a fresh flow: make would take an earlier run's results as up to date
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log = os.path.join(workdir, "flow.log")
    start = time.monotonic()
    try:
        with open(log, "w") as out:
            done = subprocess.run(["bash", SCRIPT, work], stdout=out, stderr=subprocess.STDOUT,
                                  timeout=1800)
        if done.returncode != 0:
            raise FlowError(f"flow/run.sh failed (exit {done.returncode}): {last_error(log)}; see {log}")
        for name in ("6_final.odb", "6_final.gds"):
            if not os.path.isfile(os.path.join(work, "results", DESIGN, name)):
                raise FlowError(f"the flow left no {name}")
        final, final_path = metrics(work, "6_report")
        route, route_path = metrics(work, "5_2_route")
        setup = metric(final, final_path, "finish__timing__setup__ws")
        hold = metric(final, final_path, "finish__timing__hold__ws")
        drc = metric(route, route_path, "detailedroute__route__drc_errors")
        local, density = klayout_violations(work)
    except (FlowError, OSError, ValueError, ET.ParseError, subprocess.TimeoutExpired) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {int(drc)}")
    print(f"gds_rule_violations = {local}")
    print(f"gds_density_violations = {density}")
    print(f"run_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
