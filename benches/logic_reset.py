"""Reset test: every output of brusk_ctrl must be known during and after reset, in Icarus."""

import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "benches" / "logic_tb" / "reset_tb.sv"


class ResetError(Exception):
    pass


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetError(f"{command[0]} could not run: {error}") from error
    if result.returncode != 0:
        raise ResetError(f"{command[0]} exited {result.returncode}: {result.stderr.strip()[:500]}")
    return result.stdout


def unknown_outputs(log):
    """The count that the testbench prints; anything other than exactly one such line fails."""
    found = re.findall(r"^unknown outputs: (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ResetError(f"expected one count of unknown outputs, found {len(found)}")
    return int(found[0])


def simulate(sources):
    """Count of brusk_ctrl outputs that are unknown in or after reset, with its log."""
    if not sources:
        raise ResetError("no RTL sources")
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        run(["iverilog", "-g2012", "-s", "reset_tb", "-o", "reset.vvp", *map(str, sources), str(TESTBENCH)],
            folder)
        log = run(["vvp", "-n", "reset.vvp"], folder)
    return unknown_outputs(log), log


def main():
    count, log = simulate(RTL)
    print(log, end="", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        print(f"logic_reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
