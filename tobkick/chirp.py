# ---------------------------------------------------------------------------
# chirp.py : motional current injected by the stepped three-level chirp
# ---------------------------------------------------------------------------
"""Motional current of the crystal at the end of the chirp.

The motional arm of the crystal (R_m, L_m and C_m of the Butterworth-Van
Dyke model) is driven by the three-level voltage that the two injection
drivers put across the pins, while the sequencer steps the ring from code 63
down to code 0, N cycles of CHIRP a code, and then releases the crystal.
The arm is linear and the drive is piecewise constant, so the arm is
integrated exactly, one constant segment at a time.

What the model leaves out:

* The shunt C_0 = 2 pF and the 12 pF load capacitor on each pin. The model
  drives the arm from an ideal three-level source through 2 R_on. With the
  pins' capacitance the drivers' R_on rounds each edge over about
  R_on * 12 pF = 1.2 ns, which lowers the drive at 24 MHz by about 2% at
  100 ohm and 4% at 150 ohm, and lowers the higher harmonics more.
* After release the arm closes through C_0 and the loads, which pulls its
  frequency by a few tens of ppm but does not change its amplitude at the
  instant of release, which is what this module reports.

Every function raises MeasureError instead of returning a number when its
inputs do not describe a chirp that can be integrated.

Command line, for the ring frequencies of one corner:

    python3 -m tobkick.chirp --corner tt --f0 60.06 --f63 10.74 --vdd 1.8 --ron 111
"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from tobkick.measure import MeasureError, check_cycles, check_number, check_periods, check_positive

# ---------------------------------------------------------------------------
# Crystal, sequencer and drive
# ---------------------------------------------------------------------------
R_M = 60.0             # motional resistance, ohm
L_M = 39.789e-3        # motional inductance, H
C_M = 1.1052e-15       # motional capacitance, F (series resonance 24 MHz, Q = 1e5)
F_CRYSTAL = 24e6       # nominal series resonance, Hz

CODES = 64             # bank codes, 0 (highest frequency) to 63 (lowest)
N_MAX = 16             # N = NSEL + 1 cycles a code, with a 4-bit NSEL
LAG = 1 / 6            # CHIRP_LATE behind CHIRP, as a fraction of the period

DELAY_STEP = 0.0005    # one ring-delay step: every stage delay 0.05% longer
TABLE_N = 6            # N of the command-line table
EXPONENT_NS = (2, 4, 8)


# ---------------------------------------------------------------------------
# Checks of inputs
# ---------------------------------------------------------------------------
def check_r_on(r_on):
    r_on = check_number(r_on, "R_on")
    if r_on < 0:
        raise MeasureError(f"R_on must be 0 or more, not {r_on:g} ohm")
    return r_on


def check_lag(lag):
    """Lag of CHIRP_LATE in [0, 1/2): 0 is the plain square wave."""
    lag = check_number(lag, "lag")
    if not 0 <= lag < 0.5:
        raise MeasureError(f"lag must be at least 0 and below 1/2 of a period, not {lag:g}")
    return lag


# ---------------------------------------------------------------------------
# The motional arm
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Arm:
    """Series R-L-C arm: resistance in ohm, inductance in H, capacitance in F."""

    resistance: float
    inductance: float
    capacitance: float

    def __post_init__(self):
        if check_number(self.resistance, "arm resistance") < 0:
            raise MeasureError(f"arm resistance must be 0 or more, not {self.resistance:g} ohm")
        check_positive(self.inductance, "arm inductance")
        check_positive(self.capacitance, "arm capacitance")
        if not self.alpha < self.omega_0:
            raise MeasureError(f"arm of {self.resistance:g} ohm is not underdamped")

    @property
    def omega_0(self):
        """Undamped angular resonance 1/sqrt(L C), rad/s."""
        return 1 / math.sqrt(self.inductance * self.capacitance)

    @property
    def alpha(self):
        """Decay rate of the amplitude R/(2 L), 1/s."""
        return self.resistance / (2 * self.inductance)

    @property
    def omega_d(self):
        """Angular frequency of the damped ringing sqrt(omega_0^2 - alpha^2), rad/s."""
        return math.sqrt(self.omega_0**2 - self.alpha**2)


def crystal_arm(r_on=0.0):
    """The crystal's motional arm with both drivers' on-resistance in series."""
    return Arm(R_M + 2 * check_r_on(r_on), L_M, C_M)


def arm_step(i, q, v, h, arm):
    """Current i in L and charge q on C after h seconds with the source held at v.

    The arm obeys L di/dt = v - R i - q/C and dq/dt = i. With x = q - C v,
    the charge away from its equilibrium under v,

        x'' + 2 alpha x' + omega_0^2 x = 0,   alpha = R/(2 L), omega_0^2 = 1/(L C),

    whose underdamped solution, with omega_d^2 = omega_0^2 - alpha^2, is

        x(h) = e^(-alpha h) [x0 cos(omega_d h) + (i0 + alpha x0) sin(omega_d h)/omega_d]
        i(h) = e^(-alpha h) [i0 cos(omega_d h) - (alpha i0 + omega_0^2 x0) sin(omega_d h)/omega_d]
    """
    x0 = q - arm.capacitance * v
    decay = math.exp(-arm.alpha * h)
    cosine = math.cos(arm.omega_d * h)
    sine = math.sin(arm.omega_d * h) / arm.omega_d
    x = decay * (x0 * cosine + (i + arm.alpha * x0) * sine)
    i = decay * (i * cosine - (arm.alpha * i + arm.omega_0**2 * x0) * sine)
    return i, arm.capacitance * v + x


def integrate(arm, segments, i=0.0, q=0.0):
    """State (i, q) of the arm after the segments (volts, seconds), in order."""
    count = 0
    for v, h in segments:
        if not (math.isfinite(v) and math.isfinite(h)) or h < 0:
            raise MeasureError(f"segment {count} of {h!r} s at {v!r} V cannot be integrated")
        i, q = arm_step(i, q, v, h, arm)
        count += 1
    if count == 0:
        raise MeasureError("no segments to integrate")
    return i, q


def motional_amplitude(i, q, arm):
    """Amplitude of the free ringing that the state (i, q) holds, in A.

    With no source and no loss the energy E = L i^2/2 + q^2/(2 C) stays
    constant, and when q passes through 0 all of it is in L, where i is the
    amplitude A. So L A^2/2 = L i^2/2 + q^2/(2 C), that is

        A = sqrt(i^2 + q^2/(L C)) = sqrt(i^2 + (omega_0 q)^2).
    """
    return math.sqrt(i**2 + q**2 / (arm.inductance * arm.capacitance))


# ---------------------------------------------------------------------------
# The drive
# ---------------------------------------------------------------------------
def three_level_period(period, vdd, lag):
    """One CHIRP period of the voltage across the crystal, XIN minus XOUT.

    From a rise of CHIRP: 0 for lag T, +VDD for (1/2 - lag) T while CHIRP
    and CHIRP_LATE are both high, 0 for lag T, and -VDD for (1/2 - lag) T
    while both are low. Harmonic n of the plain square wave is scaled by
    cos(n pi lag), so lag = 1/6 removes the third.
    """
    quiet = lag * period
    driven = (0.5 - lag) * period
    return [(0.0, quiet), (vdd, driven), (0.0, quiet), (-vdd, driven)]


def chirp_segments(periods, n, vdd, lag=LAG):
    """Segments of the whole chirp: code 63 down to code 0, N periods a code."""
    periods = check_periods(periods, CODES)
    n = check_cycles(n, N_MAX)
    vdd = check_positive(vdd, "VDD")
    lag = check_lag(lag)
    segments = []
    for code in range(CODES - 1, -1, -1):
        segments.extend(three_level_period(periods[code], vdd, lag) * n)
    return segments


def chirp_duration(periods, n):
    """t_CI: length of the chirp, N times the sum of the 64 periods, in s."""
    return check_cycles(n, N_MAX) * float(np.sum(check_periods(periods, CODES)))


def injected_current(periods, n, vdd, r_on, lag=LAG):
    """Motional current amplitude at release, in A, from a crystal at rest."""
    arm = crystal_arm(r_on)
    i, q = integrate(arm, chirp_segments(periods, n, vdd, lag))
    return motional_amplitude(i, q, arm)


# ---------------------------------------------------------------------------
# Ring periods
# ---------------------------------------------------------------------------
def linear_periods(f_code0_hz, f_code63_hz):
    """The 64 CHIRP periods indexed by code, linear in the code between the
    measured frequencies of code 0 and code 63 of the divided ring."""
    f_code0_hz = check_positive(f_code0_hz, "frequency of code 0")
    f_code63_hz = check_positive(f_code63_hz, "frequency of code 63")
    if not f_code0_hz > f_code63_hz:
        raise MeasureError(
            f"code 0 ({f_code0_hz:g} Hz) must run faster than code 63 ({f_code63_hz:g} Hz)"
        )
    period_code0 = 1 / f_code0_hz
    period_code63 = 1 / f_code63_hz
    codes = np.arange(CODES)
    return period_code0 + (period_code63 - period_code0) * codes / (CODES - 1)


def delayed_periods(periods, k):
    """Periods after k ring-delay steps of DELAY_STEP each."""
    if isinstance(k, bool) or not isinstance(k, numbers.Integral):
        raise MeasureError(f"delay step must be an integer, not {k!r}")
    scale = 1 + DELAY_STEP * k
    if scale <= 0:
        raise MeasureError(f"delay step {k} leaves no period")
    return check_periods(periods, CODES) * scale


def nearest_code(periods, f_hz=F_CRYSTAL):
    """Bank code whose CHIRP frequency is nearest f_hz."""
    frequencies = 1 / check_periods(periods, CODES)
    return int(np.argmin(np.abs(frequencies - check_positive(f_hz, "frequency"))))


# ---------------------------------------------------------------------------
# Square-root law
# ---------------------------------------------------------------------------
def least_squares_slope(x, y):
    """Slope of the least-squares line through the points (x, y)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise MeasureError("need two or more points of x and y")
    spread = np.sum((x - x.mean()) ** 2)
    if not spread > 0:
        raise MeasureError("all points have the same x")
    return float(np.sum((x - x.mean()) * (y - y.mean())) / spread)


def sqrt_exponent(periods, vdd, r_on, lag=LAG, ns=EXPONENT_NS):
    """Exponent of the injected current against t_CI: the least-squares slope
    of ln(im) against ln(t_CI) over the given N. The square-root law gives 0.5."""
    durations = [chirp_duration(periods, n) for n in ns]
    currents = [injected_current(periods, n, vdd, r_on, lag) for n in ns]
    if min(currents) <= 0:
        raise MeasureError("no motional current at release, so no exponent")
    return least_squares_slope(np.log(durations), np.log(currents))


class StepResult(NamedTuple):
    k: int                 # ring-delay steps of DELAY_STEP
    code: int              # code nearest 24 MHz
    im: float              # motional current at release for N = n, A
    t_ci: float            # chirp length for N = n, s
    exponent: float        # exponent of im against t_CI over EXPONENT_NS


def delay_steps(periods, steps, vdd, r_on, lag=LAG, n=TABLE_N):
    """Injected current and exponent for each ring-delay step k in steps."""
    steps = list(steps)
    if not steps:
        raise MeasureError("no delay steps")
    results = []
    for k in steps:
        stepped = delayed_periods(periods, k)
        results.append(StepResult(
            k=int(k),
            code=nearest_code(stepped),
            im=injected_current(stepped, n, vdd, r_on, lag),
            t_ci=chirp_duration(stepped, n),
            exponent=sqrt_exponent(stepped, vdd, r_on, lag),
        ))
    return results


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def simple_table(headers, rows):
    """Lines of a reStructuredText simple table, values right-aligned."""
    widths = [max(len(text) for text in column) for column in zip(headers, *rows)]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(text.rjust(width) for text, width in zip(headers, widths)), border]
    lines += ["  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in rows]
    lines.append(border)
    return lines


def step_table(results, n=TABLE_N):
    headers = ["k", "code", f"im N={n} (uA)", f"t_CI N={n} (us)", "exponent N=2,4,8"]
    rows = [
        [str(r.k), str(r.code), f"{r.im * 1e6:.2f}", f"{r.t_ci * 1e6:.2f}", f"{r.exponent:.3f}"]
        for r in results
    ]
    return simple_table(headers, rows)


def summary(results, n=TABLE_N):
    worst = min(results, key=lambda result: result.im)
    exponents = [result.exponent for result in results]
    return (
        f"worst im at N = {n}: {worst.im * 1e6:.2f} uA at k = {worst.k}; "
        f"exponent {min(exponents):.3f} to {max(exponents):.3f}"
    )


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def positive_number(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not above 0")
    return value


def positive_integer(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not 1 or more")
    return value


def corner_name(text):
    if not text.strip():
        raise argparse.ArgumentTypeError("the corner name is empty")
    return text


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m tobkick.chirp",
        description="Motional current injected by the chirp, over ring-delay steps of +0.05%.",
    )
    result.add_argument("--corner", required=True, type=corner_name, help="name of the corner, for the title")
    result.add_argument("--f0", required=True, type=positive_number, help="CHIRP frequency at code 0, MHz")
    result.add_argument("--f63", required=True, type=positive_number, help="CHIRP frequency at code 63, MHz")
    result.add_argument("--vdd", required=True, type=positive_number, help="supply, V")
    result.add_argument("--ron", required=True, type=number, help="on-resistance of each driver, ohm")
    result.add_argument("--lag", type=number, default=LAG, help="CHIRP_LATE lag, fraction of a period (1/6)")
    result.add_argument("--steps", type=positive_integer, default=8, help="ring-delay steps k = 0 .. steps-1 (8)")
    return result


def main(argv=None):
    command = parser()
    arguments = command.parse_args(argv)
    try:
        periods = linear_periods(arguments.f0 * 1e6, arguments.f63 * 1e6)
        check_r_on(arguments.ron)
        check_lag(arguments.lag)
        results = delay_steps(periods, range(arguments.steps), arguments.vdd, arguments.ron, arguments.lag)
    except MeasureError as error:
        command.error(str(error))
    print(
        f"Chirp at {arguments.corner}: code 0 at {arguments.f0:g} MHz, code 63 at {arguments.f63:g} MHz, "
        f"VDD {arguments.vdd:g} V, R_on {arguments.ron:g} ohm, lag {arguments.lag:.4f}"
    )
    print()
    print("\n".join(step_table(results)))
    print()
    print(summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
