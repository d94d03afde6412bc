"""Tank-like drive of the output buffer in the outbuf and divider benches."""

import os

from benches.spice import BenchError

# 80 % of the amplitude that the startup bench measures at each corner
AMPLITUDE = {"tt": 1.2, "ss_hot": 1.0, "ff_cold": 1.4, "sf_cold": 1.1, "fs_hot": 1.2,
             "ss_cold": 1.0, "ff_hot_low": 1.2, "ss_hot_fast_passives": 1.2, "ff_cold_slow_passives": 1.2}

# the tank's common mode near 2.4 GHz, the pump bench's tank_common_v at each corner, and at the two
# crossings where its band search stops, the same mean over the last 10 ns of its band runs
COMMON = {"tt": 0.761, "ss_hot": 0.748, "ff_cold": 0.792, "sf_cold": 0.661, "fs_hot": 0.854,
          "ss_cold": 0.660, "ff_hot_low": 0.791, "ss_hot_fast_passives": 0.776, "ff_cold_slow_passives": 0.749}

# a row's temperature that turns a sign-off corner into one of the crossings
CROSSINGS = {("ss_hot", -40.0): "ss_cold"}
OWN_TEMPERATURE = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0, "sf_cold": -40.0, "fs_hot": 125.0}


def drive_corner(name, temperature):
    """The corner whose tank drives the buffer: the crossing that a sign-off corner becomes at
    `temperature`, or the corner itself at its own temperature."""
    if (name, temperature) in CROSSINGS:
        return CROSSINGS[(name, temperature)]
    if name in OWN_TEMPERATURE and temperature != OWN_TEMPERATURE[name]:
        raise BenchError(f"no tank drive for corner {name} at {temperature:g} C")
    if name not in AMPLITUDE or name not in COMMON:
        raise BenchError(f"no tank drive for corner {name}")
    return name


def drive(corner):
    """Peak differential amplitude (V) and common mode (V) of the tank at the bench's corner."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError("environment lacks SIGNOFF_TEMP") from error
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {error}") from error
    name = drive_corner(corner.name, temperature)
    return name, AMPLITUDE[name], COMMON[name]
