import json
import pathlib

import pytest

from model.parameters import ParameterError, read_parameters, read_transimpedance

GOOD = json.loads((pathlib.Path(__file__).parent / "cases" / "parameters_tt.json").read_text())


def write(tmp_path, parameters):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    return path


def test_good_parameters_read_back(tmp_path):
    parameters = read_parameters(write(tmp_path, GOOD))
    assert parameters["filter"]["c2_f"] == pytest.approx(GOOD["filter"]["c2_f"])
    assert parameters["divide"] == 24


@pytest.mark.parametrize("key", ["kvco_hz_per_v", "icp_dn_a", "divide", "filter"])
def test_a_missing_key_fails(tmp_path, key):
    broken = dict(GOOD)
    del broken[key]
    with pytest.raises(ParameterError):
        read_parameters(write(tmp_path, broken))


@pytest.mark.parametrize("value", ["179e6", None, float("nan"), True])
def test_a_garbled_value_fails(tmp_path, value):
    with pytest.raises(ParameterError):
        read_parameters(write(tmp_path, dict(GOOD, kvco_hz_per_v=value)))


def test_a_missing_filter_value_or_a_negative_one_fails(tmp_path):
    for section in ({k: v for k, v in GOOD["filter"].items() if k != "c2_f"}, dict(GOOD["filter"], c2_f=-1e-12)):
        with pytest.raises(ParameterError):
            read_parameters(write(tmp_path, dict(GOOD, filter=section)))


def test_a_file_that_is_no_json_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vdd": 1.8,')
    with pytest.raises(ParameterError):
        read_parameters(path)
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "absent.json")


def test_transimpedance_columns(tmp_path):
    path = tmp_path / "transimpedance.csv"
    path.write_text("f_hz,lock_re_ohm,lock_im_ohm\n1e3,1,-2\n1e4,0.5,-1\n")
    f, z = read_transimpedance(path)
    assert f == [1e3, 1e4]
    assert z[1] == complex(0.5, -1)
    path.write_text("f_hz,lock_re_ohm,lock_im_ohm\n1e3,1,-2\n1e4,x,-1\n")
    with pytest.raises(ParameterError):
        read_transimpedance(path)
    with pytest.raises(ParameterError):
        read_transimpedance(tmp_path / "transimpedance.csv", column="low_end")
