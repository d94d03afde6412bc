import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TOP = "brusk_ctrl"

# abc says this of every purely combinational sub-network it maps; it is no fault of the design
HARMLESS = [re.compile(r"ABC: Warning: The network is combinational")]


def run(command):
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    return subprocess.run(command, capture_output=True, text=True, timeout=300, env=environment)


def test_sources_are_there():
    names = {pathlib.Path(path).stem for path in RTL}
    assert {"brusk_ctrl", "brusk_seq", "brusk_freqcnt", "brusk_lockdet", "brusk_apb"} <= names


def test_verilator_lint_is_clean():
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *RTL])
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr


def test_yosys_synthesis_has_no_latch_and_no_warning():
    script = (f"read_slang {' '.join(RTL)} --top {TOP}; synth -top {TOP}; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              "check -assert; select -assert-min 200 t:$_DFF*")
    result = run(["yosys", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    warnings = [line for line in result.stdout.splitlines() if "warning" in line.lower()
                and not line.strip().startswith("Build succeeded")
                and not any(pattern.search(line) for pattern in HARMLESS)]
    assert not warnings, "\n".join(warnings)
