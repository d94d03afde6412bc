"""Event model of the loop in time, with the filter and the oscillator phase solved exactly between events."""

import heapq
import json
import math
from dataclasses import dataclass

import numpy as np

CODES = range(32)
CURVE_POINTS = 3


class ParameterError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read parameters from {path}: {error}") from error
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: parameters are not a JSON object")
    return data


def number(data, key, low=None, above=None):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"parameter {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {key} is not a finite number: {value!r}")
    if low is not None and value < low:
        raise ParameterError(f"parameter {key} = {value!r} lies below {low}")
    if above is not None and value <= above:
        raise ParameterError(f"parameter {key} = {value!r} must exceed {above}")
    return float(value)


def _start_figure(data, key, required):
    if not required and isinstance(data, dict) and key not in data:
        return None
    return number(data, key, low=0)


def _vector(data, key, length=None, low=None):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"parameter {key} is missing")
    values = data[key]
    if not isinstance(values, list) or not values:
        raise ParameterError(f"parameter {key} is not a list of numbers")
    checked = [number({key: value}, key, low=low) for value in values]
    if length is not None and len(checked) != length:
        raise ParameterError(f"parameter {key} has {len(checked)} values, expected {length}")
    return np.array(checked)


def _increasing(values, key):
    if np.any(np.diff(values) <= 0):
        raise ParameterError(f"parameter {key} does not increase")
    return values


def _charge_curve(data):
    curve = data.get("charge_skew")
    if curve is None:
        raise ParameterError("parameter charge_skew is missing")
    if not isinstance(curve, dict):
        raise ParameterError("parameter charge_skew is not a mapping of skew_s, charge_c and vtune_v")
    skew = _vector(curve, "skew_s")
    charge = _vector(curve, "charge_c", skew.size)
    if skew.size < CURVE_POINTS:
        raise ParameterError(f"parameter charge_skew has {skew.size} points, needs at least {CURVE_POINTS}")
    _increasing(skew, "charge_skew.skew_s")
    if np.any(np.diff(charge) <= 0):
        raise ParameterError("parameter charge_skew.charge_c does not rise with the skew")
    return skew, charge, number(curve, "vtune_v", low=0)


@dataclass(frozen=True, eq=False)
class Parameters:
    f_ref: float
    divide: int
    vdd: float
    vtune_search: float
    codes: tuple
    tuning_vtune: np.ndarray
    tuning_f: np.ndarray
    pump_vtune: np.ndarray
    pump_up: np.ndarray
    pump_dn: np.ndarray
    charge_skew: np.ndarray
    charge: np.ndarray
    charge_vtune: float
    c1: float
    r1: float
    c2: float
    r3: float
    c3: float
    vtune_load: float
    hold_resistance: float
    pfd_reset: float
    divider_delay: float
    divider_top: float
    bias_settle: float | None
    vco_start: float | None

    @classmethod
    def from_dict(cls, data, cold_start=True):
        """Checked parameters. Without cold_start the bias and oscillator start times may be
        absent, for a loop that starts from a preset state and never powers up."""
        if not isinstance(data, dict):
            raise ParameterError("parameters are not a mapping")
        divide = number(data, "divide", above=1)
        if divide != int(divide):
            raise ParameterError(f"parameter divide = {divide!r} is not an integer")

        tuning = data.get("tuning")
        if tuning is None:
            raise ParameterError("parameter tuning is missing")
        codes = _vector(tuning, "codes", low=0)
        if np.any(codes != np.round(codes)) or np.any(codes > max(CODES)) or len(set(codes)) != codes.size:
            raise ParameterError("parameter tuning.codes must be distinct band codes from 0 to 31")
        vtune = _increasing(_vector(tuning, "vtune_v"), "tuning.vtune_v")
        rows = tuning.get("f_hz") if isinstance(tuning, dict) else None
        if not isinstance(rows, list) or len(rows) != codes.size:
            raise ParameterError("parameter tuning.f_hz needs one list a code")
        table = np.array([_vector({"f_hz": row}, "f_hz", vtune.size, low=0) for row in rows])
        if np.any(table <= 0):
            raise ParameterError("parameter tuning.f_hz holds a frequency that is not positive")

        pump = data.get("icp_vtune")
        if pump is None:
            raise ParameterError("parameter icp_vtune is missing")
        pump_vtune = _increasing(_vector(pump, "vtune_v"), "icp_vtune.vtune_v")
        pump_up = _vector(pump, "up_a", pump_vtune.size, low=0)
        pump_dn = _vector(pump, "dn_a", pump_vtune.size, low=0)
        charge_skew, charge, charge_vtune = _charge_curve(data)
        if np.interp(charge_vtune, pump_vtune, pump_up + pump_dn) <= 0:
            raise ParameterError("the pump gives no current at charge_skew.vtune_v")

        values = data.get("filter")
        if values is None:
            raise ParameterError("parameter filter is missing")
        c1 = number(values, "c1_f", above=0)
        r1 = number(values, "r1_ohm", low=0)
        c2 = number(values, "c2_f", low=0)
        r3 = number(values, "r3_ohm", low=0)
        c3 = number(values, "c3_f", low=0)
        load = number(values, "vtune_load_f", low=0)
        if c2 > 0 and r1 <= 0:
            raise ParameterError("filter.r1_ohm must be positive with C2 in place")
        if c3 + load > 0 and r3 <= 0:
            raise ParameterError("filter.r3_ohm must be positive with C3 or a varactor load in place")

        return cls(
            f_ref=number(data, "f_ref_hz", above=0), divide=int(divide), vdd=number(data, "vdd", above=0),
            vtune_search=number(data, "vtune_search_v", low=0), codes=tuple(int(code) for code in codes),
            tuning_vtune=vtune, tuning_f=table, pump_vtune=pump_vtune, pump_up=pump_up, pump_dn=pump_dn,
            charge_skew=charge_skew, charge=charge, charge_vtune=charge_vtune,
            c1=c1, r1=r1, c2=c2, r3=r3, c3=c3, vtune_load=load,
            hold_resistance=number(data, "hold_resistance_ohm", above=0),
            pfd_reset=number(data, "pfd_reset_s", above=0),
            divider_delay=number(data, "divider_delay_s", low=0),
            divider_top=number(data, "divider_top_hz", above=0),
            bias_settle=_start_figure(data, "bias_settle_s", cold_start),
            vco_start=_start_figure(data, "vco_start_s", cold_start))

    def frequency(self, band, vtune):
        """f(band, vtune), linear between the grid's points and beyond its ends."""
        return Tuning(self, band).frequency(vtune)

    def pump_current(self, vcp):
        """Mean of the up and down currents at vcp."""
        return 0.5 * float(np.interp(vcp, self.pump_vtune, self.pump_up + self.pump_dn))

    def cycle_charge(self, skew, vcp):
        """Charge of one comparison at skew t_div - t_ref: the measured curve, linear between its points
        and continuing its end slopes, scaled by the mean pump current at vcp against the curve's own."""
        points, charges = self.charge_skew, self.charge
        if skew < points[0]:
            charge = charges[0] + (skew - points[0]) * (charges[1] - charges[0]) / (points[1] - points[0])
        elif skew > points[-1]:
            charge = charges[-1] + (skew - points[-1]) * (charges[-1] - charges[-2]) / (points[-1] - points[-2])
        else:
            charge = np.interp(skew, points, charges)
        return float(charge) * self.pump_current(vcp) / self.pump_current(self.charge_vtune)


def _phi(z):
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    first = np.where(small, 1 + z / 2 + z * z / 6, np.expm1(safe) / safe)
    second = np.where(small, 0.5 + z / 6 + z * z / 24, (np.expm1(safe) - safe) / (safe * safe))
    return first, second


class Network:
    """Filter nodes vcp, C2 and vtune as x' = A x + b, with the hold path from C2 and vtune to the search voltage."""

    def __init__(self, parameters, hold):
        p = parameters
        c3 = p.c3 + p.vtune_load
        capacitance = [p.c1]
        zero = tune = None
        if p.c2 > 0:
            zero = len(capacitance)
            capacitance.append(p.c2)
        if c3 > 0:
            tune = len(capacitance)
            capacitance.append(c3)
        size = len(capacitance)
        conductance = np.zeros((size, size))

        def stamp(a, b, value):
            conductance[a, a] += value
            conductance[b, b] += value
            conductance[a, b] -= value
            conductance[b, a] -= value

        if zero is not None:
            stamp(0, zero, 1 / p.r1)
        if tune is not None:
            stamp(0, tune, 1 / p.r3)
        self.tune = 0 if tune is None else tune
        self.zero = zero
        fixed = np.zeros(size)
        # the hold gates tie C2 and vtune to the search voltage, each through the search source and its gate
        if hold:
            for node in {self.tune, 0 if zero is None else zero}:
                conductance[node, node] += 1 / p.hold_resistance
                fixed[node] = p.vtune_search / p.hold_resistance

        # symmetric form keeps the modes real
        scale = 1 / np.sqrt(capacitance)
        symmetric = -(scale[:, None] * conductance * scale[None, :])
        rates, modes = np.linalg.eigh(symmetric)
        self.rates = np.minimum(rates, 0.0)
        self.vectors = scale[:, None] * modes
        self.inverse = modes.T * np.sqrt(capacitance)[None, :]
        pump = np.zeros(size)
        pump[0] = 1.0
        self.drive_pump = self.inverse @ (pump * scale * scale)
        self.drive_fixed = self.inverse @ (fixed * scale * scale)
        self.tune_row = self.vectors[self.tune]
        self.size = size

    def state(self, vcp, zero, vtune):
        x = np.zeros(self.size)
        x[0] = vcp
        if self.zero is not None:
            x[self.zero] = zero
        x[self.tune] = vtune
        return x

    def propagate(self, x, current, tau):
        """State after tau with a constant pump current, and the integral of vtune over it."""
        z = self.inverse @ x
        drive = self.drive_pump * current + self.drive_fixed
        exponent = self.rates * tau
        first, second = _phi(exponent)
        after = np.exp(exponent) * z + tau * first * drive
        area = tau * first * z + tau * tau * second * drive
        return self.vectors @ after, float(self.tune_row @ area)


class Tuning:
    """Counted divider input rate against vtune for one band, piecewise linear.

    Above the divider's top frequency the first stage drops every other input cycle.
    """

    def __init__(self, parameters, band):
        if band not in parameters.codes:
            raise ModelError(f"band {band} is not in the tuning table")
        self.grid = parameters.tuning_vtune
        self.row = parameters.tuning_f[parameters.codes.index(band)]
        self.top = parameters.divider_top
        breaks = list(self.grid[1:-1])
        for k in range(len(self.grid) - 1):
            low, high = self.row[k], self.row[k + 1]
            if (low - self.top) * (high - self.top) < 0:
                breaks.append(self.grid[k] + (self.top - low) / (high - low) * (self.grid[k + 1] - self.grid[k]))
        self.breaks = np.array(sorted(breaks))
        points = np.concatenate(([self.grid[0] - 1], self.breaks, [self.grid[-1] + 1]))
        if self.breaks.size:
            points[0], points[-1] = self.breaks[0] - 1, self.breaks[-1] + 1
        self.segments = []
        for inside in 0.5 * (points[:-1] + points[1:]) if self.breaks.size else [self.grid[0]]:
            slope, intercept = self._line(inside)
            factor = 1.0 if intercept + slope * inside <= self.top else 0.5
            self.segments.append((factor * intercept, factor * slope))

    def _line(self, vtune):
        if self.grid.size == 1:
            return 0.0, float(self.row[0])
        k = int(np.clip(np.searchsorted(self.grid, vtune, side="right") - 1, 0, self.grid.size - 2))
        slope = (self.row[k + 1] - self.row[k]) / (self.grid[k + 1] - self.grid[k])
        return float(slope), float(self.row[k] - slope * self.grid[k])

    def frequency(self, vtune):
        slope, intercept = self._line(vtune)
        return intercept + slope * vtune

    def segment(self, vtune):
        return int(np.searchsorted(self.breaks, vtune, side="right"))

    def rate(self, segment, vtune):
        intercept, slope = self.segments[segment]
        return intercept + slope * vtune

    def cycles(self, segment, tau, area):
        intercept, slope = self.segments[segment]
        return intercept * tau + slope * area


@dataclass(frozen=True)
class Inputs:
    en_bias: int = 0
    en_vco: int = 0
    kick: int = 0
    band: int = 16
    hold: int = 1
    cp_en: int = 0


class EventLoop:
    """The loop from a cold start: all capacitors at 0 V, bias and oscillator off.

    advance() takes the logic's outputs, which hold until the next call, and gives the div_out,
    up_mon and dn_mon transitions up to the time asked for. Reference edges fall at
    reference_start + k / f_ref.
    """

    PUMP_STEP = 1e-9
    MINIMUM_PULSE = 20e-12

    def __init__(self, parameters, time=0.0, reference_start=0.0, closing_phase=None, pump_start=0.0):
        if isinstance(parameters, dict):
            parameters = Parameters.from_dict(parameters)
        self.p = parameters
        self.period = 1 / parameters.f_ref
        self.half = parameters.divide / 2
        self.networks = {hold: Network(parameters, hold) for hold in (0, 1)}
        self.closing_phase = closing_phase
        self.pump_start = pump_start
        self.pump_ready = None
        self.t = float(time)
        self.x = np.zeros(self.networks[0].size)
        self.inputs = Inputs(band=-1, hold=0)
        self.network = self.networks[0]
        self.tuning = None
        cycles = math.ceil((self.t - reference_start) / self.period - 1e-9)
        self.next_reference = reference_start + cycles * self.period
        self.queue = []
        self.order = 0
        self.bias_ready = None
        self.vco_on = None
        self.kicked = None
        self.start_at = None
        self.running = False
        self.divider_epoch = 0
        self.divider_level = 0
        self.next_level = 1
        self.remaining = 0.0
        self.up = self.dn = False
        self.set_at = {}
        self.delivered = 0.0
        self.overlap_current = 0.0
        self.resetting = False
        self.pfd_epoch = 0
        self.reference_edges = []
        self.divider_edges = []
        self.closed_at = None
        self.emitted = []

    # state as seen from outside

    @property
    def vtune(self):
        return float(self.x[self.network.tune])

    @property
    def zero(self):
        index = self.network.zero
        return None if index is None else float(self.x[index])

    def frequency(self):
        return self.tuning.frequency(self.vtune) if self.tuning else 0.0

    def phase_errors(self):
        return phase_errors(self.reference_edges, self.divider_edges, self.period)

    # stepping

    def advance(self, stop, inputs):
        """Apply inputs now and run to `stop`; returns the (time, signal, level) transitions on the way."""
        if stop < self.t:
            raise ModelError(f"asked to run back from {self.t:.6e} to {stop:.6e} s")
        self.emitted = []
        self._apply(inputs)
        while True:
            upcoming = self.queue[0][0] if self.queue else math.inf
            when = min(self.next_reference, upcoming)
            if not self._integrate(min(when, stop)):
                continue
            if when >= stop:
                return self.emitted
            if self.next_reference <= upcoming:
                self._reference()
            else:
                self._pop()

    def _push(self, time, kind, value):
        heapq.heappush(self.queue, (time, self.order, kind, value))
        self.order += 1

    def _emit(self, name, level):
        self.emitted.append((self.t, name, level))

    def _apply(self, new):
        old = self.inputs
        now = self.t
        if new.band != old.band:
            self.tuning = Tuning(self.p, new.band)
        if new.hold != old.hold:
            self.network = self.networks[1 if new.hold else 0]
        if new.en_bias and not old.en_bias:
            if self.p.bias_settle is None or self.p.vco_start is None:
                raise ParameterError("a cold start needs bias_settle_s and vco_start_s")
            self.bias_ready = now + self.p.bias_settle
        if old.en_bias and not new.en_bias:
            self.bias_ready = None
            self._stop_oscillator()
        if new.en_vco and not old.en_vco:
            self.vco_on = now
        if old.en_vco and not new.en_vco:
            self.vco_on = None
            self._stop_oscillator()
        if new.en_vco and new.kick and self.kicked is None:
            self.kicked = now
        self.inputs = new
        if new.cp_en and not old.cp_en:
            if self.closing_phase is not None:
                self._rephase(self.closing_phase)
            self.closed_at = now
            self._enable_pump()
            self._clear_pfd()
        if old.cp_en and not new.cp_en:
            self._clear_pfd()
        if not self.running and self.start_at is None and None not in (self.bias_ready, self.vco_on, self.kicked):
            self.start_at = max(self.bias_ready, self.vco_on, self.kicked) + self.p.vco_start
            self._push(self.start_at, "start", self.divider_epoch)

    def _bias_on(self):
        return self.bias_ready is not None and self.t >= self.bias_ready

    def _enable_pump(self):
        self.pump_ready = self.t + self.pump_start
        if self.pump_start > 0:
            self._push(self.pump_ready, "pump", None)

    def _current(self):
        if not (self.inputs.cp_en and self._bias_on()) or not (self.up or self.dn):
            return 0.0
        if self.t < self.pump_ready:
            return 0.0
        vcp = float(self.x[0])
        if self.resetting:
            current = self.overlap_current
        elif self.up:
            current = float(np.interp(vcp, self.p.pump_vtune, self.p.pump_up))
        else:
            current = -float(np.interp(vcp, self.p.pump_vtune, self.p.pump_dn))
        if (current > 0 and vcp >= self.p.vdd) or (current < 0 and vcp <= 0):
            return 0.0
        return current

    def _integrate(self, stop):
        """Runs to `stop`, or to the next divider toggle, which queues an output edge; True at `stop`."""
        network = self.network
        while self.t < stop:
            tau = stop - self.t
            current = self._current()
            if current != 0.0:
                tau = min(tau, self.PUMP_STEP)
            if not self.running:
                self.x, _ = network.propagate(self.x, current, tau)
                self.delivered += current * tau
                self.t = stop if tau == stop - self.t else self.t + tau
                continue

            tune = network.tune
            segment = self.tuning.segment(self.x[tune])
            if self.tuning.rate(segment, self.x[tune]) <= 0:
                raise ModelError(f"oscillator frequency is not positive at vtune {self.vtune:.3f} V")
            after, area = network.propagate(self.x, current, tau)
            if self.tuning.segment(after[tune]) != segment:
                tau = self._segment_exit(current, tau, segment)
                after, area = network.propagate(self.x, current, tau)
            cycles = self.tuning.cycles(segment, tau, area)
            if cycles >= self.remaining:
                tau = self._crossing(current, tau, segment)
                after, _ = network.propagate(self.x, current, tau)
                self.x = after
                self.delivered += current * tau
                self.t += tau
                self._toggle()
                return False
            self.remaining -= cycles
            self.x = after
            self.delivered += current * tau
            self.t = stop if tau == stop - self.t else self.t + tau
        return True

    def _segment_exit(self, current, tau, segment):
        low, high = 0.0, tau
        for _ in range(60):
            middle = 0.5 * (low + high)
            after, _ = self.network.propagate(self.x, current, middle)
            if self.tuning.segment(after[self.network.tune]) == segment:
                low = middle
            else:
                high = middle
            if high - low < 1e-16:
                break
        return high

    def _crossing(self, current, tau, segment):
        """Time within tau at which the divider has counted `remaining` more input cycles."""
        low, high = 0.0, tau
        guess = min(tau, self.remaining / max(self.tuning.rate(segment, self.x[self.network.tune]), 1.0))
        for _ in range(50):
            after, area = self.network.propagate(self.x, current, guess)
            miss = self.tuning.cycles(segment, guess, area) - self.remaining
            if miss > 0:
                high = guess
            else:
                low = guess
            if abs(miss) < 1e-9:
                break
            rate = self.tuning.rate(segment, after[self.network.tune])
            step = guess - miss / rate if rate > 0 else -1.0
            guess = step if low < step < high else 0.5 * (low + high)
        return guess

    def _toggle(self):
        level = self.next_level
        self._push(self.t + self.p.divider_delay, "divider", (self.divider_epoch, level))
        self.next_level = 1 - level
        self.remaining = self.half

    def _stop_oscillator(self):
        self.running = False
        self.start_at = None
        self.kicked = None
        self.divider_epoch += 1
        if self.divider_level:
            self.divider_level = 0
            self._emit("div_out", 0)

    def _rephase(self, phase):
        """Moves the divider so that its next rising output falls `phase` periods after a reference
        edge, with no extra rising edge on the way."""
        if not self.running:
            raise ModelError("a closing phase was asked for with the oscillator stopped")
        first = self.next_reference + phase * self.period
        while first < self.t + self.MINIMUM_PULSE:
            first += self.period
        self._place_divider(first)

    def _place_divider(self, first):
        self.divider_epoch += 1
        if self.divider_level:
            self._push(0.5 * (self.t + first), "divider", (self.divider_epoch, 0))
        self._push(first, "divider", (self.divider_epoch, 1))
        # the internal toggle may lie before now; its history is taken at the present frequency
        rate = self.tuning.rate(self.tuning.segment(self.vtune), self.vtune)
        self.next_level = 0
        self.remaining = self.half - rate * (self.t - (first - self.p.divider_delay))
        if self.remaining <= 0:
            raise ModelError("divider delay exceeds half a divided period")

    def _clear_pfd(self):
        self.pfd_epoch += 1
        self.resetting = False
        if self.up:
            self.up = False
            self._emit("up_mon", 0)
        if self.dn:
            self.dn = False
            self._emit("dn_mon", 0)

    def _reference(self):
        self.reference_edges.append(self.t)
        self.next_reference += self.period
        self._pfd_edge("up")

    def _pop(self):
        _, _, kind, value = heapq.heappop(self.queue)
        if kind == "start":
            if value == self.divider_epoch and self.start_at is not None:
                self.running = True
                self.start_at = None
                self.next_level, self.remaining = 1, self.half
        elif kind == "divider":
            epoch, level = value
            if epoch != self.divider_epoch or level == self.divider_level:
                return
            self.divider_level = level
            self._emit("div_out", level)
            if level:
                self.divider_edges.append(self.t)
                self._pfd_edge("dn")
        elif kind == "reset" and value == self.pfd_epoch:
            self.resetting = False
            self._clear_pfd()

    def _pfd_edge(self, side):
        if not self.inputs.cp_en or self.resetting or getattr(self, side):
            return
        if not (self.up or self.dn):
            self.set_at = {}
            self.delivered = 0.0
        setattr(self, side, True)
        self.set_at[side] = self.t
        self._emit(f"{side}_mon", 1)
        if self.up and self.dn:
            self.resetting = True
            self._push(self.t + self.p.pfd_reset, "reset", self.pfd_epoch)

            # the reset overlap brings the comparison's charge to the measured curve
            charge = self.p.cycle_charge(self.set_at["dn"] - self.set_at["up"], float(self.x[0]))
            self.overlap_current = (charge - self.delivered) / self.p.pfd_reset

    # preset start for a closed-loop step

    def preset(self, band, vtune, zero, phase_step):
        """Oscillator running at `band`, pump enabled, filter at the given voltages, and the first
        divider edge `phase_step` after the first reference edge."""
        self.inputs = Inputs(en_bias=1, en_vco=1, kick=0, band=band, hold=0, cp_en=1)
        self.tuning = Tuning(self.p, band)
        self.network = self.networks[0]
        self.x = self.network.state(vtune, zero, vtune)
        self.bias_ready = self.vco_on = self.kicked = self.t
        self.running = True
        self.closed_at = self.t
        self._enable_pump()
        first = self.next_reference + phase_step
        while first < self.t:
            self.next_reference += self.period
            first += self.period
        self.divider_level = 0
        self._place_divider(first)


def phase_errors(reference_edges, divider_edges, period):
    """t_div - t_ref at each reference edge, against the one divider edge within half a period, else NaN."""
    reference = np.asarray(reference_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    errors = np.full(reference.size, np.nan)
    if divider.size == 0 or reference.size == 0:
        return errors
    index = np.searchsorted(divider, reference)
    found = np.zeros(reference.size, dtype=int)
    for offset in (-2, -1, 0, 1):
        j = index + offset
        valid = (j >= 0) & (j < divider.size)
        gap = np.where(valid, divider[np.clip(j, 0, divider.size - 1)] - reference, np.inf)
        near = np.abs(gap) < 0.5 * period
        found += near
        errors = np.where(near, gap, errors)
    return np.where(found == 1, errors, np.nan)


def settle_time(reference_edges, errors, tolerance):
    """First reference edge after which every |error| stays within tolerance, or None."""
    errors = np.asarray(errors, dtype=float)
    bad = np.nonzero(~(np.abs(errors) <= tolerance))[0]
    if errors.size == 0:
        return None
    if bad.size == 0:
        return float(reference_edges[0])
    if bad[-1] + 1 >= errors.size:
        return None
    return float(reference_edges[bad[-1] + 1])


def step_response(parameters, band, vtune_start, zero_start, phase_step_s, duration_s, pump_start_s=0.0):
    """Phase error t_div - t_ref at each reference edge after a closed-loop start with a phase step.

    The model starts as the transistor run does at closing: band fixed, hold low, pump enabled,
    vcp and vtune at vtune_start, C2 at zero_start, and the first reference edge phase_step_s
    ahead of the divider's edge. The pump gives no current for pump_start_s after that start.
    """
    if isinstance(parameters, dict):
        parameters = Parameters.from_dict(parameters, cold_start=False)
    loop = EventLoop(parameters, time=0.0, reference_start=max(0.0, -phase_step_s) + 1e-9,
                     pump_start=pump_start_s)
    loop.preset(band, vtune_start, zero_start, phase_step_s)
    loop.advance(loop.t + duration_s, loop.inputs)
    return loop.phase_errors()


def agreement_pct(model_errors, transistor_errors, phase_step_s, start=0):
    """Largest difference of two phase-error traces, paired by reference edge index from `start`,
    as a percentage of the phase step. The shorter trace sets the length."""
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if phase_step_s == 0 or not math.isfinite(phase_step_s):
        raise ValueError(f"phase step {phase_step_s!r} cannot scale the agreement")
    length = min(model.size, transistor.size)
    if length - start < 2:
        raise ValueError(f"traces of {model.size} and {transistor.size} edges leave too few to compare")
    difference = model[start:length] - transistor[start:length]
    if not np.all(np.isfinite(difference)):
        raise ValueError("a trace holds an unpaired or non-finite phase error")
    return float(100 * np.max(np.abs(difference)) / abs(phase_step_s))
