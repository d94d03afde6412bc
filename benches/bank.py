"""Step error between adjacent codes of the switched bank's capacitance at 2.4 GHz."""

import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.figures import FigureError, read_figures  # noqa: E402
from benches.spice import BenchError, Corner, band_levels  # noqa: E402

CODES = 32
FREQUENCY = 2.4e9


def code_commands(vdd, codes=CODES, frequency=FREQUENCY):
    """ngspice commands that set each code on the bits and print the bank's differential
    admittance, (i_p - i_n) / 2 for 1 V between p and n."""
    lines = []
    for code in range(codes):
        for bit, level in band_levels(code).items():
            lines.append(f"alter v{bit} dc = {level * vdd:.4f}")
        lines.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        lines.append("let admittance = (i(vn) - i(vp)) / 2")
        lines.append("let conductance = real(admittance)")
        lines.append("let susceptance = imag(admittance)")
        lines.append(f'echo "g_{code} = $&conductance"')
        lines.append(f'echo "b_{code} = $&susceptance"')
    return "\n".join(lines)


def read_admittances(log, codes=CODES):
    """Conductance and susceptance of every code, from the deck's log."""
    names = [f"{kind}_{code}" for code in range(codes) for kind in ("g", "b")]
    try:
        figures = read_figures(log, names)
    except FigureError as error:
        raise BenchError(f"bank deck: {error}") from error
    return [(figures[f"g_{code}"], figures[f"b_{code}"]) for code in range(codes)]


def capacitances(admittances, frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    return [susceptance / omega for _, susceptance in admittances]


def step_errors(capacitance):
    """Each step's error C(k+1) - C(k) - LSB in LSB, with the LSB the mean step over the range.
    A higher code adds capacitance, so a bank that loses capacitance over its range fails."""
    if len(capacitance) < 3:
        raise BenchError(f"{len(capacitance)} codes are too few for a step error")
    lsb = (capacitance[-1] - capacitance[0]) / (len(capacitance) - 1)
    if not lsb > 0:
        raise BenchError(f"the bank's capacitance does not rise with the code ({lsb * 1e15:.3f} fF a step)")
    steps = [(high - low) / lsb - 1 for low, high in zip(capacitance, capacitance[1:])]
    return lsb, steps


def worst_step(steps):
    """The step with the largest error of either sign, and that error."""
    index = max(range(len(steps)), key=lambda k: abs(steps[k]))
    return index, steps[index]


def quality(admittance):
    conductance, susceptance = admittance
    if not conductance > 0:
        raise BenchError(f"the bank's conductance is {conductance:.3e} S, not a loss")
    return susceptance / conductance


def main():
    corner = Corner()
    log = corner.run("bank_ac.sp", "bank", {"codes": code_commands(corner.vdd)}, timeout=300)
    admittances = read_admittances(log)
    capacitance = capacitances(admittances)
    lsb, steps = step_errors(capacitance)
    index, error = worst_step(steps)
    print(f"dnl_lsb = {abs(error):.4f}")
    print(f"# worst step from code {index} to {index + 1}, {error:+.4f} LSB")
    print(f"dnl_worst_code = {index}")
    print(f"lsb_ff = {lsb * 1e15:.4f}")
    print(f"cap_code0_ff = {capacitance[0] * 1e15:.3f}")
    print(f"cap_code31_ff = {capacitance[-1] * 1e15:.3f}")
    print(f"q_code0 = {quality(admittances[0]):.1f}")
    print(f"q_code31 = {quality(admittances[-1]):.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
