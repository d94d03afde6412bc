"""Self-checking testbench of brusk_ctrl: cocotb cases on Icarus, counted as failures."""

import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "brusk_ctrl"

# the runner passes sys.path to the simulator's Python, which imports the case modules
sys.path.insert(0, str(ROOT))

# more case modules can be added here or through COCOTB_TEST_MODULES (comma separated)
TEST_MODULES = ["benches.logic_tb.cases"]

# cases that fail and stay in as listed misses: name and reason
MISSES = {}


class LogicError(Exception):
    pass


def test_modules():
    extra = [name.strip() for name in os.environ.get("COCOTB_TEST_MODULES", "").split(",") if name.strip()]
    return TEST_MODULES + [name for name in extra if name not in TEST_MODULES]


def read_results(path):
    """(name, passed) for each case in a cocotb results file; an empty or unreadable file fails."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"no readable results in {path}: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    if not cases:
        raise LogicError(f"{path} holds no cases")
    return cases


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP, build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    (folder / "search_sweep.txt").unlink(missing_ok=True)
    runner.test(test_module=test_modules(), hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                results_xml=str(results), seed=1,
                log_file=folder / "cases.log")
    cases = read_results(results)

    failures = 0
    for name, passed in cases:
        if name in MISSES:
            print(f"# {name}: {'passed' if passed else 'failed'}, listed miss: {MISSES[name]}",
                  file=sys.stderr)
            continue
        print(f"# {name}: {'passed' if passed else 'FAILED'}", file=sys.stderr)
        failures += not passed
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sweep = folder / "search_sweep.txt"
    if sweep.exists():
        print(sweep.read_text(), end="")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, SystemExit, Exception) as error:
        print(f"logic bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
