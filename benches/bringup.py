"""C bring-up driver of brusk_ctrl run against the RTL in Verilator, with a behavioural stand-in for the
analog blocks whose figures come from the loop model's parameters."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.event import CODES, ParameterError, Parameters, number  # noqa: E402
from model.linear import Filter, Loop, crossover  # noqa: E402
from model.parameters import read_parameters  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "parameters_tt.json"
SOFTWARE = ROOT / "sw"
HARNESS = SOFTWARE / "sim"
DRIVER_SOURCES = [SOFTWARE / "brusk.c", HARNESS / "cases.c"]
TOP = "brusk_ctrl"
SEED = 1
JOBS = 2
C_FLAGS = ["-std=c99", "-O2", "-Wall", "-Wextra", "-pedantic"]
EXIT_CANNOT_RUN = 2

# figures a case must print when it passes
REQUIRED = {"cold_start": ("lock_time_us",)}

NAME = re.compile(r"[a-z][a-z0-9_]*")
LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


class BringupError(Exception):
    pass


def settle_time(parameters, checked):
    """Time constant of the closed loop's phase settling, 1 / (2 pi fc) at the crossover of the linear loop."""
    icp = 0.5 * (number(parameters, "icp_up_a", above=0) + number(parameters, "icp_dn_a", above=0))
    loop = Loop(icp=icp, kvco_hz_per_v=number(parameters, "kvco_hz_per_v", above=0), divide=checked.divide,
                filter=Filter(c1=checked.c1, r1=checked.r1, c2=checked.c2, r3=checked.r3,
                              c3=checked.c3 + checked.vtune_load))
    try:
        fc, _ = crossover(loop)
    except ValueError as error:
        raise ParameterError(f"no crossover for the settling time: {error}") from error
    return 1 / (2 * math.pi * fc)


def stand_in_lines(parameters, source="the parameters"):
    """The stand-in's figures: reference, divide ratio, detector reset, settling time constant, and
    each band's frequency at the search voltage and at both ends of the tuning table's vtune range."""
    checked = Parameters.from_dict(parameters)
    missing = sorted(set(CODES) - set(checked.codes))
    if missing:
        raise ParameterError(f"the tuning table lacks bands {missing}")
    low, high = float(checked.tuning_vtune[0]), float(checked.tuning_vtune[-1])
    search = checked.vtune_search
    if not low < search < high:
        raise ParameterError(f"search voltage {search} V lies outside the tuning range {low} to {high} V")

    lines = [f"# written by benches/bringup.py from {source}",
             f"# band: code, then Hz at the search voltage {search:.3f} V, at {low:.3f} V and at {high:.3f} V",
             f"reference_hz {checked.f_ref!r}",
             f"divide {checked.divide}",
             f"pfd_reset_s {checked.pfd_reset!r}",
             f"settle_s {settle_time(parameters, checked)!r}"]
    for code in CODES:
        row = checked.tuning_f[checked.codes.index(code)]
        frequencies = [float(checked.frequency(code, search)), float(row[0]), float(row[-1])]
        if not frequencies[1] <= frequencies[0] <= frequencies[2]:
            raise ParameterError(f"band {code} does not rise with vtune")
        lines.append(f"band {code} " + " ".join(repr(value) for value in frequencies))
    return lines


def write_stand_in(parameters, path, source="the parameters"):
    pathlib.Path(path).write_text("\n".join(stand_in_lines(parameters, source)) + "\n")


def run_logged(command, log, cwd=None):
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(str(part) for part in command) + "\n")
        handle.flush()
        result = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=cwd)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text().splitlines()[-20:]
        raise BringupError(f"{command[0]} failed (exit {result.returncode}):\n" + "\n".join(tail))


def build(folder):
    """The driver and cases as C99 objects, then the harness around the Verilated top."""
    folder = pathlib.Path(folder)
    objects = folder / "objects"
    objects.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    log.write_text("")
    includes = ["-I", SOFTWARE, "-I", HARNESS]
    linked = []
    for source in DRIVER_SOURCES:
        target = objects / (source.stem + ".o")
        run_logged(["gcc", *C_FLAGS, *includes, "-c", source, "-o", target], log)
        linked.append(target)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BringupError("no RTL in rtl/")
    # OPT_FAST and OPT_GLOBAL follow the user flags in verilated.mk, so -O2 is set there too
    run_logged(["verilator", "--cc", "--exe", "--build", "-j", JOBS, "--top-module", TOP,
                "-Mdir", folder / "obj_dir", "-o", "harness",
                "-CFLAGS", f"-O2 -I{SOFTWARE} -I{HARNESS}",
                "-MAKEFLAGS", "OPT_FAST=-O2", "-MAKEFLAGS", "OPT_SLOW=-O2", "-MAKEFLAGS", "OPT_GLOBAL=-O2",
                *sources, HARNESS / "main.cpp", *linked], log)
    harness = folder / "obj_dir" / "harness"
    if not harness.exists():
        raise BringupError(f"verilator left no harness in {harness.parent}")
    return harness


def case_names(harness):
    result = subprocess.run([str(harness), "--list"], capture_output=True, text=True)
    names = result.stdout.split()
    if result.returncode != 0 or not names:
        raise BringupError(f"the harness listed no cases (exit {result.returncode}): {result.stderr.strip()}")
    for name in names:
        if not NAME.fullmatch(name) or names.count(name) > 1:
            raise BringupError(f"case name {name!r} is not a lower-case identifier or is listed twice")
    return names


def run_case(harness, name, stand_in, folder):
    """stdout of one case. A crash or a run past the harness's cycle limit counts as one failed check;
    a harness that cannot run at all stops the bench."""
    result = subprocess.run([str(harness), "--case", name, "--parameters", str(stand_in), "--seed", str(SEED)],
                            capture_output=True, text=True, cwd=folder)
    (pathlib.Path(folder) / f"{name}.log").write_text(result.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode == EXIT_CANNOT_RUN:
        raise BringupError(f"the harness could not run case {name}")
    if result.returncode != 0:
        print(f"# {name}: exit {result.returncode}, counted as failed", file=sys.stderr)
        return f"{name}_failures = 1\n"
    return result.stdout


def parse_output(text, names):
    """Figures from the harness's 'name = number' lines, with the failed checks of every case summed.
    An empty output, a garbled or repeated line, a missing case or a missing required figure fails."""
    if not text.strip():
        raise BringupError("the harness printed nothing")
    figures = {}
    for row, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise BringupError(f"harness output line {row} is not 'name = number': {line!r}")
        key, value = match.groups()
        try:
            value = float(value)
        except ValueError as error:
            raise BringupError(f"harness output line {row}: {value!r} is not a number") from error
        if not math.isfinite(value):
            raise BringupError(f"harness output line {row}: {key} is not finite")
        if key in figures:
            raise BringupError(f"harness output line {row}: {key} printed twice")
        figures[key] = value

    known = {f"{name}_failures" for name in names}
    stray = sorted(key for key in figures if key.endswith("_failures") and key not in known)
    if stray:
        raise BringupError(f"results for cases that were not run: {stray}")
    results = {"cases": len(names), "failures": 0}
    for name in names:
        key = f"{name}_failures"
        if key not in figures:
            raise BringupError(f"no result for case {name}")
        count = figures[key]
        if count < 0 or count != int(count):
            raise BringupError(f"{key} = {count} is not a count")
        results[key] = int(count)
        results["failures"] += int(count)
        for required in REQUIRED.get(name, ()):
            if count == 0 and required not in figures:
                raise BringupError(f"case {name} passed but printed no {required}")
    for key, value in figures.items():
        if key not in known:
            results[key] = value
    return results


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bringup")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stand_in = folder / "stand_in.txt"
    write_stand_in(read_parameters(PARAMETERS), stand_in, PARAMETERS.relative_to(ROOT))

    harness = build(folder)
    names = case_names(harness)
    text = "".join(run_case(harness, name, stand_in, folder) for name in names)
    (folder / "harness.out").write_text(text)
    results = parse_output(text, names)

    for name in names:
        count = results[f"{name}_failures"]
        print(f"# {name}: {'passed' if count == 0 else f'FAILED, {count} checks'}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for key, value in results.items():
        print(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BringupError, ParameterError, OSError, subprocess.SubprocessError) as error:
        print(f"bringup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
