import pathlib

import pytest

from model.event import ParameterError, load_parameters
from model.lock_time import LockTimeError, closing_phases, lock_time, worst

CASES = pathlib.Path(__file__).parent / "cases"


def test_closing_phases_cover_one_cycle_in_both_signs():
    phases = closing_phases(16)
    assert len(phases) == 16
    assert phases[0] == -0.5 and phases[-1] == pytest.approx(0.4375)
    assert min(phases) < 0 < max(phases)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_closing_phase_is_picked_in_either_order(order):
    runs = [{"closing_phase": -0.25, "lock_time_s": 22.0e-6}, {"closing_phase": 0.25, "lock_time_s": 24.5e-6},
            {"closing_phase": 0.0, "lock_time_s": 23.0e-6}][::order]
    assert worst(runs)["closing_phase"] == 0.25


def test_a_run_without_lock_fails_the_sweep():
    runs = [{"closing_phase": -0.25, "lock_time_s": 22.0e-6}, {"closing_phase": 0.25, "lock_time_s": None}]
    with pytest.raises(LockTimeError):
        worst(runs)
    with pytest.raises(LockTimeError):
        worst([])


def test_lock_time_refuses_garbled_parameters(tmp_path):
    parameters = load_parameters(CASES / "parameters_tt.json")
    del parameters["hold_resistance_ohm"]
    with pytest.raises(ParameterError):
        lock_time(parameters, [0.0], tmp_path)


@pytest.mark.slow
def test_cold_start_locks_the_logic_at_tt(tmp_path):
    parameters = load_parameters(CASES / "parameters_tt.json")
    result = lock_time(parameters, [-0.25, 0.25], tmp_path)
    assert [run["closing_phase"] for run in result["runs"]] == [-0.25, 0.25]
    for run in result["runs"]:
        # the search alone takes about 19 us
        assert 19e-6 < run["closed_s"] - run["start_s"] < run["lock_time_s"] < 40e-6
        assert run["closing_error_s"] == pytest.approx(run["closing_phase"] * 10e-9, abs=1e-12)
    assert result["lock_time_us"] == pytest.approx(max(run["lock_time_s"] for run in result["runs"]) * 1e6)


@pytest.mark.slow
def test_a_band_table_out_of_reach_gives_no_lock_time(tmp_path):
    # every band 20 % fast: the search ends in CAL_FAIL and the loop never closes
    parameters = load_parameters(CASES / "parameters_tt.json")
    parameters["tuning"]["f_hz"] = [[1.2 * f for f in row] for row in parameters["tuning"]["f_hz"]]
    with pytest.raises(LockTimeError, match="no lock"):
        lock_time(parameters, [0.0], tmp_path)


def test_a_tuning_table_without_every_band_fails(tmp_path):
    parameters = load_parameters(CASES / "parameters_tt.json")
    parameters["tuning"]["codes"] = [17]
    parameters["tuning"]["f_hz"] = [parameters["tuning"]["f_hz"][17]]
    with pytest.raises(LockTimeError, match="lacks bands"):
        lock_time(parameters, [0.0], tmp_path)


@pytest.mark.slow
def test_a_model_error_in_the_cosim_fails_with_its_reason(tmp_path):
    # a table from 0.538 V up whose line reaches zero at 0.535 V, above vtune when the oscillator starts
    parameters = load_parameters(CASES / "parameters_tt.json")
    grid = [0.538, 0.7, 0.9, 1.1]
    parameters["tuning"]["vtune_v"] = grid
    parameters["tuning"]["f_hz"] = [[4e9 * (level - 0.535) for level in grid] for _ in range(32)]
    with pytest.raises(LockTimeError, match="not positive"):
        lock_time(parameters, [0.0], tmp_path)
