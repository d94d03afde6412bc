"""The control logic through the kit's stock OpenROAD flow, timed at its slow and fast corners on
the routed design, with the routed design's violations, cells and core."""

import math
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
CORNERS = ("slow", "fast")
DEFAULT_CORES = 2
FLOW_TIMEOUT = 3300
TOOL_TIMEOUT = 300

# the flow's own output folders under its work folder
OUTPUTS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what}: not a number: {text!r}") from error
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is no finite number")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: not a count: {text!r}")
    return int(text)


def line_of(text, prefix, pattern, what):
    """The match of the one line that starts with prefix. No such line, two of them or a line
    that does not match the pattern fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise FlowError(f"{what}: not found")
    if len(lines) > 1:
        raise FlowError(f"{what}: found {len(lines)} times")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise FlowError(f"{what}: cannot read {lines[0]!r}")
    return match


# timing
def read_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's report, which must name that corner."""
    header = line_of(text, "corner ", r"corner (\S+)(?: .*)?", "corner of the timing report")
    if header.group(1) != corner:
        raise FlowError(f"the timing report is for corner {header.group(1)}, not {corner}")
    slack = {}
    for kind in ("max", "min"):
        match = line_of(text, f"worst slack {kind}", rf"worst slack {kind} (\S+)", f"{corner} worst {kind} slack")
        slack[kind] = number(match.group(1), f"{corner} worst {kind} slack")
    return slack["max"], slack["min"]


def worst(slacks):
    """The corner with the least slack and that slack."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


# layout
def count_drc(text):
    """Violations in a detailed router's DRC report. Every line must belong to a violation, and
    every violation must end with its box."""
    violations = 0
    boxed = True
    for line in text.splitlines():
        entry = line.strip()
        if not entry:
            continue
        if entry.startswith("violation type:") and boxed:
            violations += 1
            boxed = False
        elif entry.startswith("bbox = ") and not boxed:
            boxed = True
        elif not boxed and re.match(r"(srcs:|comment:|congestion information:)", entry):
            continue
        else:
            raise FlowError(f"DRC report: cannot read {line!r}")
    if not boxed:
        raise FlowError("DRC report: the last violation has no box")
    return violations


def read_layout(text):
    """Antenna violations, unrouted nets, standard cells and core area from the layout check's log."""
    nets = line_of(text, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\S+) net violations\.", "antenna net violations")
    unrouted = line_of(text, "Unrouted nets:", r"Unrouted nets: (\S+) of (\S+)", "unrouted nets")
    if "Cell type report:" not in text:
        raise FlowError("cell usage: not found")
    cells = line_of(text, "Standard cell ", r"Standard cell\s+(\S+)\s+(\S+)", "standard cells")
    core = line_of(text, "Core area:", r"Core area: (\S+) um\^2", "core area")
    routable = count(unrouted.group(2), "routable nets")
    if routable == 0:
        raise FlowError("the design has no routable net")
    return {
        "antenna_violations": count(nets.group(1), "antenna net violations"),
        "unrouted_nets": count(unrouted.group(1), "unrouted nets"),
        "cell_count": count(cells.group(1), "standard cells"),
        "cell_area_um2": number(cells.group(2), "standard-cell area"),
        "core_area_um2": number(core.group(1), "core area"),
    }


def figures(timing, drc, layout):
    """Every figure in the order printed, from each corner's (setup, hold), the DRC count and the
    layout check."""
    if set(timing) != set(CORNERS):
        raise FlowError(f"timed corners {sorted(timing)}, not {list(CORNERS)}")
    result = {
        "setup_slack_ns": worst({corner: timing[corner][0] for corner in CORNERS})[1],
        "hold_slack_ns": worst({corner: timing[corner][1] for corner in CORNERS})[1],
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = timing[corner][0]
    for corner in CORNERS:
        result[f"hold_slack_{corner}_ns"] = timing[corner][1]
    result["drc_violations"] = drc
    result["antenna_violations"] = layout["antenna_violations"]
    result["unrouted_nets"] = layout["unrouted_nets"]
    result["violations"] = drc + layout["antenna_violations"] + layout["unrouted_nets"]
    for name in ("cell_count", "cell_area_um2", "core_area_um2"):
        result[name] = layout[name]
    return result


def printed(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name.endswith("_ns"):
        return f"{name} = {value:.4f}"
    return f"{name} = {value:.1f}"


# running the tools
def flow_cores(environment):
    text = environment.get("FLOW_CORES", str(DEFAULT_CORES)).strip()
    if not re.fullmatch(r"[1-9]\d*", text):
        raise FlowError(f"FLOW_CORES must be a positive whole number, not {text!r}")
    return int(text)


def run(command, folder, log, timeout, extra=None):
    """Run a tool in its own process group, its output to log. A non-zero exit or a time-out fails,
    and a time-out ends the whole group."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(extra or {})
    # abc hangs in a long temporary path
    environment["TMPDIR"] = "/tmp"
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error}") from error
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{pathlib.Path(command[0]).name} timed out after {timeout} s, see {log}")
    if code != 0:
        raise FlowError(f"{pathlib.Path(command[0]).name} exited with {code}, see {log}")


def make_command(flow_home, folder, cores, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"NUM_CORES={cores}", *targets]


def read_variables(text, names):
    """Values of the flow's variables from make's 'print-NAME' lines."""
    values = {}
    for name in names:
        match = line_of(text, f"{name}:", rf"{name}:\s*(.*)", f"flow variable {name}")
        if not match.group(1).strip():
            raise FlowError(f"flow variable {name} is empty")
        values[name] = match.group(1).split()
    return values


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at FLOW_HOME={os.environ.get('FLOW_HOME', '')!r}")
    cores = flow_cores(os.environ)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        if (folder / name).exists():
            shutil.rmtree(folder / name)
    for corner in CORNERS:
        (folder / f"timing_{corner}.rpt").unlink(missing_ok=True)
    (folder / "antenna.rpt").unlink(missing_ok=True)

    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run(make_command(flow_home, folder, cores, *[f"print-{name}" for name in names]), folder,
        folder / "variables.log", TOOL_TIMEOUT)
    variables = read_variables((folder / "variables.log").read_text(), names)
    if tuple(variables["CORNERS"]) != CORNERS:
        raise FlowError(f"the flow's corners are {variables['CORNERS']}, not {list(CORNERS)}")
    for corner in CORNERS:
        for liberty in variables[f"{corner.upper()}_LIB_FILES"]:
            if not pathlib.Path(liberty).is_file():
                raise FlowError(f"no Liberty for corner {corner} at {liberty}")
    results = pathlib.Path(variables["RESULTS_DIR"][0])
    reports = pathlib.Path(variables["REPORTS_DIR"][0])

    start = time.monotonic()
    run(make_command(flow_home, folder, cores), folder, folder / "flow.log", FLOW_TIMEOUT)
    wall = time.monotonic() - start
    print(f"flow finished in {wall:.0f} s, log in {folder / 'flow.log'}", file=sys.stderr)

    openroad = ["openroad", "-no_init", "-threads", str(cores), "-exit"]
    timing = {}
    for corner in CORNERS:
        report = folder / f"timing_{corner}.rpt"
        environment = {"FLOW_LIBERTY": " ".join(variables[f"{corner.upper()}_LIB_FILES"]), "FLOW_CORNER": corner,
                       "FLOW_RESULTS": str(results), "FLOW_SDC": str(SDC), "FLOW_REPORT": str(report)}
        run(openroad + [str(FLOW / "timing.tcl")], folder, folder / f"timing_{corner}.log", TOOL_TIMEOUT,
            environment)
        if not report.is_file():
            raise FlowError(f"no timing report for corner {corner}")
        timing[corner] = read_timing(report.read_text(), corner)

    run(openroad + [str(FLOW / "layout.tcl")], folder, folder / "layout.log", TOOL_TIMEOUT,
        {"FLOW_RESULTS": str(results), "FLOW_ANTENNA_REPORT": str(folder / "antenna.rpt")})
    layout = read_layout((folder / "layout.log").read_text())

    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"no DRC report of the final route at {drc_report}")
    drc = count_drc(drc_report.read_text())

    result = figures(timing, drc, layout)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["flow_wall_s"] = wall
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(printed(name, value))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
