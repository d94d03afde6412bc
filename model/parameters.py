"""Reads the model parameters that the model bench writes for one corner."""

import math

from model.event import ParameterError, Parameters, load_parameters, number

LOCK_POINT = ("vdd", "f_ref_hz", "vtune_lock_v", "kvco_hz_per_v", "icp_up_a", "icp_dn_a")


def read_parameters(path):
    """The parameters of one corner, checked as the event model checks them, and the lock point's
    figures; a missing key, or a value that is not a finite number, fails."""
    parameters = load_parameters(path)
    try:
        Parameters.from_dict(parameters)
        for name in LOCK_POINT:
            number(parameters, name)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error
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
    for row, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ParameterError(f"{path}:{row}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ParameterError(f"{path}:{row}: not a number") from error
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path}:{row}: value is not finite")
        f.append(values[0])
        z.append(complex(values[real], values[imaginary]))
    return f, z
