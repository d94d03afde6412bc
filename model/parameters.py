"""Reads the model parameters that the model bench writes for one corner."""

import json
import math

SCALARS = ("vdd", "f_ref_hz", "vtune_lock_v", "kvco_hz_per_v", "icp_up_a", "icp_dn_a")
FILTER = ("c1_f", "r1_ohm", "c2_f", "r3_ohm", "c3_f", "vtune_load_f")


class ParameterError(Exception):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name}: not a finite number: {value!r}")
    return float(value)


def read_parameters(path, scalars=SCALARS, filter_keys=FILTER):
    """The parameters of one corner; a missing key, or a value that is not a finite number, fails."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path}: not a JSON object")
    for name in scalars:
        if name not in parameters:
            raise ParameterError(f"{path}: {name} is missing")
        parameters[name] = _number(parameters[name], name)
    if "divide" not in parameters or not isinstance(parameters["divide"], int) or parameters["divide"] < 1:
        raise ParameterError(f"{path}: divide is missing or not a whole number")
    if filter_keys:
        section = parameters.get("filter")
        if not isinstance(section, dict):
            raise ParameterError(f"{path}: filter is missing")
        for name in filter_keys:
            if name not in section:
                raise ParameterError(f"{path}: filter.{name} is missing")
            section[name] = _number(section[name], f"filter.{name}")
            if section[name] < 0:
                raise ParameterError(f"{path}: filter.{name} is negative")
    return parameters


def read_transimpedance(path, column="lock"):
    """Frequencies and complex transimpedance of one column pair of transimpedance.csv."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise ParameterError(f"{path}: too few rows")
    header = lines[0].split(",")
    try:
        real, imaginary = header.index(f"{column}_re_ohm"), header.index(f"{column}_im_ohm")
    except ValueError as error:
        raise ParameterError(f"{path}: no column {column}") from error
    f, z = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ParameterError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ParameterError(f"{path}:{number}: not a number") from error
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path}:{number}: value is not finite")
        f.append(values[0])
        z.append(complex(values[real], values[imaginary]))
    return f, z
