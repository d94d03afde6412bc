"""Lock time from a cold start: brusk_ctrl on Icarus through cocotb, closed around the event model."""

import argparse
import json
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.event import CODES, ParameterError, Parameters, load_parameters  # noqa: E402

PHASES = 16


class LockTimeError(RuntimeError):
    pass


def closing_phases(count=PHASES):
    """Divider phase at closing in reference periods, one full cycle from -1/2, both signs."""
    if count < 2:
        raise ValueError("a sweep needs at least two closing phases")
    return [-0.5 + k / count for k in range(count)]


def worst(results):
    """The result with the longest lock time; a run without lock fails the sweep."""
    if not results:
        raise LockTimeError("no runs to pick from")
    missing = [result["closing_phase"] for result in results if result.get("lock_time_s") is None]
    if missing:
        raise LockTimeError(f"no lock within the run at closing phases {missing}")
    return max(results, key=lambda result: result["lock_time_s"])


def run_cosim(parameters, phases, folder):
    from cocotb_tools.runner import get_results, get_runner

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not (ROOT / "rtl" / "brusk_ctrl.sv").exists():
        raise LockTimeError("rtl/brusk_ctrl.sv is missing")
    parameter_path = folder / "parameters.json"
    parameter_path.write_text(json.dumps(parameters))
    result_path = folder / "lock_sweep.json"
    for stale in (result_path, folder / "results.xml"):
        if stale.exists():
            stale.unlink()

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="brusk_ctrl", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]).rstrip(os.pathsep)
    xml = folder / "results.xml"
    try:
        runner.test(test_module="model.cosim", hdl_toplevel="brusk_ctrl", build_dir=folder / "sim_build",
                    test_dir=folder, log_file=folder / "test.log", seed=1, results_xml=str(xml),
                    extra_env={"BRUSK_PARAMETERS": str(parameter_path), "BRUSK_RESULT": str(result_path),
                               "BRUSK_PHASES": ",".join(f"{phase:.6f}" for phase in phases),
                               "PYTHONPATH": path})
    except SystemExit:
        # the runner exits when a test fails; the reason is read back below
        pass
    if not xml.exists():
        raise LockTimeError(f"cocotb wrote no results, see {folder / 'test.log'}")
    tests, failed = get_results(xml)
    results = json.loads(result_path.read_text()) if result_path.exists() else None
    if isinstance(results, dict) and "error" in results:
        raise LockTimeError(f"the event model stopped: {results['error']}")
    if tests != 1 or failed or results is None:
        raise LockTimeError(f"cocotb run failed ({tests} tests, {failed} failed), see {folder / 'test.log'}")
    return results


def lock_time(parameters, phases=None, folder=None):
    """Worst lock time over the closing phases, with each run's figures.

    parameters is the parameters.json object of one corner. Returns lock_time_us, the phase that
    gave it, cpu_s and the runs.
    """
    checked = Parameters.from_dict(parameters)
    missing = sorted(set(CODES) - set(checked.codes))
    if missing:
        raise LockTimeError(f"the tuning table lacks bands {missing}, which a search from a cold start can visit")
    phases = closing_phases() if phases is None else list(phases)
    folder = ROOT / "build" / "cosim" / str(parameters.get("corner", "corner")) if folder is None else folder
    started = os.times()
    results = run_cosim(parameters, phases, folder)
    finished = os.times()
    cpu = sum(finished[k] - started[k] for k in range(4))
    if len(results) != len(phases):
        raise LockTimeError(f"{len(results)} runs came back for {len(phases)} closing phases")
    slowest = worst(results)
    return {"lock_time_us": slowest["lock_time_s"] * 1e6, "closing_phase": slowest["closing_phase"],
            "cpu_s": cpu, "runs": results}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of one corner")
    parser.add_argument("--phases", type=int, default=PHASES, help="closing phases over one reference cycle")
    parser.add_argument("--folder", help="run folder, build/cosim/CORNER by default")
    arguments = parser.parse_args()
    started = time.time()
    result = lock_time(load_parameters(arguments.parameters), closing_phases(arguments.phases), arguments.folder)
    for run in result["runs"]:
        flag = (run["locked_s"] - run["start_s"]) * 1e6
        settled = (run["settled_s"] - run["start_s"]) * 1e6
        print(f"closing phase {run['closing_phase']:+.4f}: band {run['band']}, "
              f"lock {run['lock_time_s'] * 1e6:.3f} us (locked flag {flag:.3f}, within 50 ps {settled:.3f})")
    print(f"lock_time_us = {result['lock_time_us']:.3f}")
    print(f"lock_closing_phase = {result['closing_phase']:.4f}")
    print(f"lock_cpu_s = {result['cpu_s']:.1f}")
    print(f"lock_wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LockTimeError, ParameterError, OSError) as error:
        print(f"lock time failed: {error}", file=sys.stderr)
        sys.exit(1)
