import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = os.path.join(ROOT, "rtl", "trim_reg.sv")
CHAIN = os.path.join(ROOT, "tb", "trim_chain.sv")
BENCHES = {
    "random": os.path.join(ROOT, "tb", "trim_reg_tb.sv"),
    "reset": os.path.join(ROOT, "tb", "trim_reg_reset_tb.sv"),
}
PLATFORM = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2")
LIBERTY = os.path.join(PLATFORM, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
CELL_MODELS = os.path.join(PLATFORM, "verilog", "sg13g2_stdcell.v")

# The gate-level copy maps the register's set flip-flops onto reset ones with inverted data, which
# is where an unknown after reset would come from.
SYNTH = """read_verilog -sv {rtl}
synth -top trim_reg
dfflibmap -liberty {lib}
abc -liberty {lib}
opt_clean
write_verilog -noattr {out}
"""


class LogicError(RuntimeError):
    pass


def run(cmd, log):
    with open(log, "w") as out:
        done = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, timeout=300)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(cmd[:2])} failed (exit {done.returncode}), see {log}")
    with open(log) as f:
        return f.read()


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"no single '{name} = N' in {log}")
    return int(found[0])


def simulate(workdir, view, sources, bench, extra=()):
    image = os.path.join(workdir, f"{bench}_{view}.vvp")
    run(["iverilog", "-g2012", *extra, "-o", image, *sources, CHAIN, BENCHES[bench]],
        os.path.join(workdir, f"{bench}_{view}_build.log"))
    log = os.path.join(workdir, f"{bench}_{view}.log")
    return run(["vvp", "-n", image], log), log


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    figures = {}
    try:
        if not os.environ.get("FLOW_HOME"):
            raise LogicError("FLOW_HOME must point at the stock OpenROAD flow (its cell models)")
        gates = os.path.join(workdir, "trim_reg_gates.v")
        script = os.path.join(workdir, "synth.ys")
        with open(script, "w") as f:
            f.write(SYNTH.format(rtl=RTL, lib=LIBERTY, out=gates))
        run(["yosys", "-q", "-s", script], os.path.join(workdir, "synth.log"))
        views = (("rtl", [RTL], ()), ("gates", [gates, CELL_MODELS], ("-gspecify",)))
        for view, sources, extra in views:
            text, log = simulate(workdir, view, sources, "random", extra)
            figures[f"checks_{view}"] = figure(text, "checks", log)
            figures[f"codes_held_{view}"] = figure(text, "codes_held", log)
            figures[f"failures_{view}"] = figure(text, "failures", log)
            text, log = simulate(workdir, view, sources, "reset", extra)
            figures[f"x_after_reset_{view}"] = figure(text, "x_after_reset", log)
            figures[f"reset_errors_{view}"] = figure(text, "reset_errors", log)
    except (LogicError, OSError, subprocess.TimeoutExpired) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    failures = sum(v for k, v in figures.items() if k.startswith(("failures_", "reset_errors_")))
    unknown = sum(v for k, v in figures.items() if k.startswith("x_after_reset_"))
    print(f"failures = {failures}")
    print(f"x_after_reset = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
