import math
import os
import pathlib
import subprocess
import sys

import pytest

from benches.bank import (capacitances, code_commands, quality, read_admittances, step_errors,
                          worst_step)
from benches.spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * 2.4e9


def test_each_code_sets_its_own_bits():
    lines = code_commands(1.8).splitlines()
    per_code = len(lines) // 32
    code_16 = lines[16 * per_code:16 * per_code + 5]
    code_5 = lines[5 * per_code:5 * per_code + 5]
    assert code_16 == ["alter vb0 dc = 0.0000", "alter vb1 dc = 0.0000", "alter vb2 dc = 0.0000",
                       "alter vb3 dc = 0.0000", "alter vb4 dc = 1.8000"]
    assert code_5 == ["alter vb0 dc = 1.8000", "alter vb1 dc = 0.0000", "alter vb2 dc = 1.8000",
                      "alter vb3 dc = 0.0000", "alter vb4 dc = 0.0000"]
    assert 'echo "b_31 = $&susceptance"' in lines


def log_of(admittances):
    return "\n".join(f"g_{code} = {g:.6e}\nb_{code} = {b:.6e}" for code, (g, b) in enumerate(admittances))


def test_capacitance_is_the_susceptance_over_omega():
    admittances = [(1e-4, OMEGA * (100e-15 + code * 30e-15)) for code in range(32)]
    capacitance = capacitances(read_admittances(log_of(admittances)))
    assert capacitance[0] == pytest.approx(100e-15, rel=1e-5)
    assert capacitance[31] == pytest.approx(1030e-15, rel=1e-5)


def test_a_missing_or_garbled_code_fails():
    admittances = [(1e-4, OMEGA * code * 30e-15) for code in range(32)]
    text = log_of(admittances)
    with pytest.raises(BenchError):
        read_admittances(text.replace("b_17 = ", "b_17x = "))
    with pytest.raises(BenchError):
        read_admittances(text.replace(f"b_3 = {admittances[3][1]:.6e}", "b_3 = nan"))
    with pytest.raises(BenchError):
        read_admittances(text.replace(f"g_9 = {admittances[9][0]:.6e}", "g_9 = 1.2.3"))


def test_an_ideal_binary_bank_has_no_step_error():
    lsb, steps = step_errors([200e-15 + code * 30e-15 for code in range(32)])
    assert lsb == pytest.approx(30e-15)
    assert max(abs(step) for step in steps) < 1e-9


def test_an_oversized_msb_shows_at_the_middle_step():
    unit = 30e-15
    extra = 0.3 * unit
    capacitance = [code * unit + (extra if code >= 16 else 0.0) for code in range(32)]
    lsb, steps = step_errors(capacitance)
    assert lsb == pytest.approx((31 * unit + extra) / 31)
    index, error = worst_step(steps)
    assert index == 15
    assert error == pytest.approx((unit + extra) / lsb - 1)
    assert error == pytest.approx(0.2875, abs=1e-4)


def test_a_bank_that_falls_with_the_code_fails():
    with pytest.raises(BenchError):
        step_errors([1e-12 - code * 30e-15 for code in range(32)])
    with pytest.raises(BenchError):
        step_errors([1e-12, 1e-12])


@pytest.mark.parametrize("steps, index, error", [([0.1, -0.3, 0.2], 1, -0.3), ([0.2, -0.3, 0.1], 1, -0.3),
                                                  ([-0.1, 0.3, -0.2], 1, 0.3), ([0.25, 0.1, -0.2], 0, 0.25),
                                                  ([-0.2, 0.1, 0.25], 2, 0.25)])
def test_worst_step_takes_either_sign_in_either_order(steps, index, error):
    assert worst_step(steps) == (index, error)


def test_quality_needs_a_loss():
    assert quality((1e-4, 2e-3)) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        quality((0.0, 2e-3))
    with pytest.raises(BenchError):
        quality((-1e-4, 2e-3))


def run_bench(tmp_path, netlist):
    env = dict(os.environ, SIGNOFF_HEADER=str(CASES / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bank.py")], env=env, capture_output=True,
                            text=True, timeout=120)
    return result


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()
            if " = " in line and not line.startswith("#")}


def test_bench_measures_an_ideal_bank(tmp_path):
    result = run_bench(tmp_path, CASES / "bank_ideal.spice")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["cap_code0_ff"] == pytest.approx(100.0, rel=0.01)
    assert figures["lsb_ff"] == pytest.approx(30.0, rel=0.01)
    assert figures["cap_code31_ff"] == pytest.approx(1030.0, rel=0.01)
    assert figures["dnl_lsb"] < 0.01


def test_bench_finds_an_oversized_msb(tmp_path):
    text = (CASES / "bank_ideal.spice").read_text()
    netlist = tmp_path / "bank_big_msb.spice"
    netlist.write_text(text.replace("c4p p x4 960f", "c4p p x4 1248f").replace("c4n y4 n 960f", "c4n y4 n 1248f"))
    result = run_bench(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    # bit 4 gives 624 ff in place of 480 ff, 4.8 lsb too much
    lsb = (31 * 30 + 144) / 31
    assert figures["lsb_ff"] == pytest.approx(lsb, rel=0.01)
    assert figures["dnl_lsb"] == pytest.approx(abs((624 - 450) / lsb - 1), rel=0.01)
    assert figures["dnl_worst_code"] == 15


def test_bench_fails_on_a_missing_netlist(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
