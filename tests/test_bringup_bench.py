import copy
import json
import math
import pathlib
import stat
import subprocess

import pytest

from benches import bringup
from model.event import ParameterError
from model.parameters import read_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "parameters_tt.json"
NAMES = ["cold_start", "forced_cal_fail", "loss_recovery"]

OUTPUT = """lock_time_us = 22.48
cold_start_failures = 0
forced_cal_fail_failures = 2
loss_recovery_failures = 1
"""


def small_parameters():
    """The tt parameters with a three-point tuning table whose frequencies are known exactly."""
    parameters = json.loads(TT.read_text())
    vtune = [0.3, 0.54, 1.1]
    rows = [[2.7e9 - 1e7 * code - 2e8 * (0.54 - level) for level in vtune] for code in range(32)]
    parameters["tuning"] = {"codes": list(range(32)), "vtune_v": vtune, "f_hz": rows}
    return parameters


def read_stand_in(path):
    entries = {}
    bands = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "band":
            bands[int(words[1])] = [float(word) for word in words[2:]]
        else:
            entries[words[0]] = float(words[1])
    return entries, bands


def test_output_is_summed_over_the_cases():
    results = bringup.parse_output(OUTPUT, NAMES)
    assert results["cases"] == 3
    assert results["failures"] == 3
    assert results["forced_cal_fail_failures"] == 2
    assert results["loss_recovery_failures"] == 1
    assert results["lock_time_us"] == pytest.approx(22.48)


def test_a_missing_case_fails():
    text = OUTPUT.replace("loss_recovery_failures = 1\n", "")
    with pytest.raises(bringup.BringupError, match="loss_recovery"):
        bringup.parse_output(text, NAMES)


def test_a_case_that_was_not_run_fails():
    with pytest.raises(bringup.BringupError, match="not run"):
        bringup.parse_output(OUTPUT + "registers_failures = 0\n", NAMES)


@pytest.mark.parametrize("line", ["cold_start_failures: 0", "loss_recovery_failures = one",
                                  "Segmentation fault", "forced_cal_fail_failures = 1.5",
                                  "lock_time_us = nan", "cold_start_failures = 0"])
def test_a_garbled_line_fails(line):
    with pytest.raises(bringup.BringupError):
        bringup.parse_output(OUTPUT + line + "\n", NAMES)


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_an_empty_output_fails(text):
    with pytest.raises(bringup.BringupError, match="nothing"):
        bringup.parse_output(text, NAMES)


def test_a_passing_cold_start_must_give_its_lock_time():
    text = OUTPUT.replace("lock_time_us = 22.48\n", "")
    with pytest.raises(bringup.BringupError, match="lock_time_us"):
        bringup.parse_output(text, NAMES)
    failed = text.replace("cold_start_failures = 0", "cold_start_failures = 4")
    assert bringup.parse_output(failed, NAMES)["failures"] == 7


def fake_harness(folder, code, output=""):
    script = pathlib.Path(folder) / "harness"
    script.write_text(f"#!/bin/sh\nprintf '{output}'\necho 'diagnostic' >&2\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def test_a_crashed_case_counts_as_one_failure(tmp_path):
    harness = fake_harness(tmp_path, 139, "cold_start_failures = 0\\n")
    assert bringup.run_case(harness, "cold_start", tmp_path / "stand_in.txt", tmp_path) == "cold_start_failures = 1\n"
    assert (tmp_path / "cold_start.log").read_text() == "diagnostic\n"


def test_a_harness_that_cannot_run_stops_the_bench(tmp_path):
    harness = fake_harness(tmp_path, bringup.EXIT_CANNOT_RUN)
    with pytest.raises(bringup.BringupError, match="could not run"):
        bringup.run_case(harness, "cold_start", tmp_path / "stand_in.txt", tmp_path)


def test_stand_in_band_frequencies_are_written(tmp_path):
    path = tmp_path / "stand_in.txt"
    bringup.write_stand_in(small_parameters(), path)
    entries, bands = read_stand_in(path)
    assert sorted(bands) == list(range(32))
    assert bands[10] == pytest.approx([2.6e9, 2.6e9 - 0.48e8, 2.6e9 + 1.12e8], rel=1e-12)
    assert bands[31][0] == pytest.approx(2.39e9, rel=1e-12)
    assert entries["reference_hz"] == 1e8
    assert entries["divide"] == 24
    assert entries["pfd_reset_s"] == pytest.approx(206e-12)


def test_stand_in_of_the_tt_case(tmp_path):
    path = tmp_path / "stand_in.txt"
    bringup.write_stand_in(read_parameters(TT), path)
    entries, bands = read_stand_in(path)
    assert bands[17] == pytest.approx([2.39495e9, 2.34386e9, 2.44874e9], rel=1e-12)
    # crossover of the tt loop near 1.32 MHz
    assert entries["settle_s"] == pytest.approx(1 / (2 * math.pi * 1.3192e6), rel=1e-3)


@pytest.mark.parametrize("key", ["pfd_reset_s", "divide", "kvco_hz_per_v", "icp_dn_a", "tuning"])
def test_stand_in_with_a_missing_key_fails(tmp_path, key):
    parameters = small_parameters()
    del parameters[key]
    with pytest.raises(ParameterError):
        bringup.write_stand_in(parameters, tmp_path / "stand_in.txt")
    assert not (tmp_path / "stand_in.txt").exists()


def test_stand_in_with_a_missing_band_fails(tmp_path):
    parameters = small_parameters()
    parameters["tuning"]["codes"].pop(5)
    parameters["tuning"]["f_hz"].pop(5)
    with pytest.raises(ParameterError, match=r"\[5\]"):
        bringup.write_stand_in(parameters, tmp_path / "stand_in.txt")


def test_stand_in_with_the_search_voltage_off_the_table_fails(tmp_path):
    parameters = copy.deepcopy(small_parameters())
    parameters["vtune_search_v"] = 1.2
    with pytest.raises(ParameterError, match="search voltage"):
        bringup.write_stand_in(parameters, tmp_path / "stand_in.txt")


@pytest.mark.slow
def test_harness_builds_and_runs(tmp_path):
    harness = bringup.build(tmp_path)
    names = bringup.case_names(harness)
    assert names[:4] == ["cold_start", "forced_cal_fail", "loss_recovery", "registers"]

    stand_in = tmp_path / "stand_in.txt"
    bringup.write_stand_in(read_parameters(TT), stand_in)
    text = bringup.run_case(harness, "registers", stand_in, tmp_path)
    assert bringup.parse_output(text, ["registers"])["failures"] == 0

    lines = stand_in.read_text().splitlines()
    broken = {"missing_band": [line for line in lines if not line.startswith("band 9 ")],
              "missing_entry": [line for line in lines if not line.startswith("settle_s")],
              "garbled": [line if not line.startswith("band 3 ") else "band 3 2.6e9 2.5e9" for line in lines],
              "repeated": lines + [next(line for line in lines if line.startswith("divide"))],
              "empty": []}
    for name, content in broken.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(content) + "\n")
        result = subprocess.run([str(harness), "--case", "registers", "--parameters", str(path)],
                                capture_output=True, text=True)
        assert result.returncode == bringup.EXIT_CANNOT_RUN, name
        assert result.stdout == "", name
    result = subprocess.run([str(harness), "--case", "registers", "--parameters", str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode == bringup.EXIT_CANNOT_RUN
