# ---------------------------------------------------------------------------
# model.py : start-up model of the chirp-injected oscillator
# ---------------------------------------------------------------------------
"""Start-up of the oscillator from EN to 90% of its final amplitude.

The start-up is taken in four parts, after the energy-injection analysis of
"A Regulation-Free Sub-0.5-V 16-/24-MHz Crystal Oscillator With 14.2-nJ
Startup Energy and 31.8-uW Steady-State Power" (Section II):

* the bias start, from EN to the rise of DRV_EN;
* the chirp, t_CI = N x sum(t_i), which leaves the motional current that
  tobkick.chirp integrates from the period of every code, the lag of
  CHIRP_LATE and the drivers' resistance;
* the release, while the core recovers its bias point and the crystal rings
  down freely at R_m/(2 L_m);
* the growth, in which the envelope A of the motional current obeys

      dA/dt = A (|R_N(A)| - R_m) / (2 L_m),

  until A reaches 90% of the final amplitude, where |R_N(A)| = R_m.

The start-up also waits for READY, which rises COUNT + 2 crystal cycles
after the envelope passes the threshold of the amplitude detector.

|R_N| against A comes from short runs of the core with its bias and slicer
and C_S = 2 pF, in which a 24 MHz current of fixed amplitude replaces the
motional arm. That is the limit of a crystal pre-charged to the amplitude,
because Q = 1e5 moves the amplitude by under 1% in 10 us. |R_N| is
-Re(V1/I1) of the fundamental over whole periods, once the bias point has
settled. Below the smallest amplitude run |R_N| is taken as constant.

The phase noise is an estimate. ngspice has no periodic noise analysis, so
the noise of the core comes from a .noise run at its operating point and is
put into Leeson's equation (see phase_noise_estimate).
"""

import argparse
import json
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobkick import blockruns, chirp
from tobkick.chirp import L_M, R_M, F_CRYSTAL
from tobkick.measure import MeasureError

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23
COUNT = 48                      # qualified cycles of the clock-ready qualifier
READY_CYCLES = COUNT + 2        # two more for the synchroniser
FINAL_FRACTION = 0.9            # start-up ends at 90% of the final amplitude
RN_AGREEMENT = 0.10             # smallest run against the rn AC figure
NS = tuple(range(1, chirp.N_MAX + 1))
COMPARE_N = 2                   # N of the whole-circuit run
PN_OFFSET = 1e3                 # phase noise offset, Hz
RECOVERY_TOLERANCE = 0.02       # XIN back within 20 mV of its bias
STAIRCASE_STOP = 55.5e-6        # end of the R_N staircase run, s
DATA_FILE = "model.json"
QUALIFIER_RTL = blockruns.ROOT / "rtl" / "tobkick_qual.sv"
SYNC_CYCLES = 2                 # synchroniser of done and QUAL in the slicer domain
BOOST_STAGE3 = 3.2e-6           # the boost releases its stage 3 after an RC delay, and
                                # the mean of XOUT is halfway to its boost-mode value
                                # 1.55, 2.2 and 3.2 us after BOOST rises at ff_1v98_85,
                                # tt and ss_1v62_m40 (handover deck with the boost's
                                # nodes saved, 23 December 2026); the boost mode starts
                                # then, at the slowest of the three
STEP = 0.25e-6                  # time step of the envelope integration, s
GROWTH_PRECHARGE = (0.5, 0.8)   # pre-charge of the growth runs, fraction of the final amplitude
GROWTH_WINDOWS = (2e-6, 12e-6)  # starts of the two amplitude windows of a growth run, s
GROWTH_PERIODS = 24             # whole periods in each window
BOOST_ON = {".param boost_on = 0": ".param boost_on = 1"}
BOOST_SETTLED = 0.3             # relative change that counts as settled in the boost mode
DETECTOR_NETLIST = blockruns.ROOT / "ip" / "ampdet.spice"
DETECTOR_BENCH = "benches/ampdet.spice"


# ---------------------------------------------------------------------------
# Growth
# ---------------------------------------------------------------------------
def growth_rate(r_n):
    """Growth rate of the envelope, 1/s, for a negative resistance r_n."""
    return (abs(chirp.check_number(r_n, "R_N")) - R_M) / (2 * L_M)


def curve_arrays(amplitudes, values, least, what):
    """Amplitudes and values of a curve against motional current as arrays:
    least or more finite pairs, amplitudes above 0 and rising."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.asarray(values, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != values.shape or amplitudes.size < least:
        raise MeasureError(f"need {least} or more amplitudes, each with its {what}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what} curve holds nan or inf")
    if np.any(amplitudes <= 0):
        raise MeasureError("amplitudes must be above 0")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must rise")
    return amplitudes, values


class RnCurve:
    """|R_N| against motional current amplitude, straight in log-log between
    the runs and constant below the smallest one."""

    def __init__(self, amplitudes, resistances):
        amplitudes, resistances = curve_arrays(amplitudes, resistances, 2, "R_N")
        if np.any(resistances <= 0):
            lossy = amplitudes[np.nonzero(resistances <= 0)[0][0]]
            raise MeasureError(f"the pins show no negative resistance at {lossy * 1e6:.0f} uA")
        self.amplitudes = amplitudes
        self.resistances = resistances

    def __call__(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude <= 0):
            raise MeasureError("amplitude must be above 0")
        if np.any(amplitude > self.amplitudes[-1] * (1 + 1e-9)):
            raise MeasureError(f"amplitude above the largest run ({self.amplitudes[-1] * 1e3:.3g} mA)")
        logs = np.interp(np.log(amplitude), np.log(self.amplitudes), np.log(self.resistances))
        return np.exp(logs)

    def final_amplitude(self):
        """Amplitude where |R_N| falls to R_m, between the runs that bracket it."""
        if self.resistances[0] <= R_M:
            raise MeasureError(f"|R_N| of {self.resistances[0]:.1f} ohm at the smallest amplitude does not exceed R_m")
        below = np.nonzero(self.resistances <= R_M)[0]
        if below.size == 0:
            raise MeasureError(
                f"|R_N| stays above R_m up to {self.amplitudes[-1] * 1e3:.3g} mA, so no run brackets the final amplitude"
            )
        high = int(below[0])
        low = high - 1
        x0, x1 = np.log(self.amplitudes[[low, high]])
        y0, y1 = np.log(self.resistances[[low, high]])
        return float(np.exp(x0 + (math.log(R_M) - y0) * (x1 - x0) / (y1 - y0)))

    def extended(self, factor=4.0):
        """The curve continued above its largest run, up to factor times it,
        on the log-log line of its last two runs. The core staircase stops
        a little above the final amplitude, and the dual-mode start hands
        over above it, for the few cycles from the hand-over to READY."""
        if not factor > 1:
            raise MeasureError(f"the extension factor must exceed 1, not {factor:g}")
        x0, x1 = np.log(self.amplitudes[-2:])
        y0, y1 = np.log(self.resistances[-2:])
        top = self.amplitudes[-1] * factor
        resistance = math.exp(y1 + (y1 - y0) / (x1 - x0) * math.log(factor))
        return RnCurve(np.append(self.amplitudes, top), np.append(self.resistances, resistance))


def growth_time(curve, start, stop, steps=4000):
    """Time for the envelope to grow from start to stop, in s:
    the integral of 2 L_m / (|R_N(A)| - R_m) over ln A."""
    start = chirp.check_positive(start, "start amplitude")
    stop = chirp.check_positive(stop, "stop amplitude")
    if stop <= start:
        return 0.0
    logs = np.linspace(math.log(start), math.log(stop), steps + 1)
    excess = curve(np.exp(logs)) - R_M
    if np.any(excess <= 0):
        raise MeasureError(f"|R_N| falls to R_m below {stop * 1e6:.1f} uA, so the envelope never gets there")
    return float(np.trapezoid(2 * L_M / excess, logs))


def envelope(curve, start, stop, points=200):
    """Times (s from start) and amplitudes of the envelope growing from start to stop."""
    amplitudes = np.geomspace(start, stop, points)
    times = np.array([growth_time(curve, start, a, steps=400) for a in amplitudes])
    return times, amplitudes


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Startup:
    released: float         # EN to the end of the release, s
    amplitude_90: float     # EN to 90% of the final amplitude, s
    ready: float            # EN to the rise of READY, s
    final: float            # final motional current amplitude, A
    at_release: float       # motional current after the release, A

    @property
    def time(self):
        """Start-up: the later of 90% amplitude and READY."""
        return max(self.amplitude_90, self.ready)


def ring_down(amplitude, duration):
    """Free decay of the crystal's amplitude over duration."""
    return amplitude * math.exp(-R_M * duration / (2 * L_M))


def start_point(curve, injected, bias, t_ci, release, threshold):
    """Final amplitude (A), the end of the release (s from EN) and the
    motional current there (A), after the checks that both starts share."""
    for value, name in ((bias, "bias start"), (t_ci, "t_CI"), (release, "release")):
        if chirp.check_number(value, name) < 0:
            raise MeasureError(f"{name} must be 0 or more, not {value:g} s")
    injected = chirp.check_positive(injected, "injected current")
    final = curve.final_amplitude()
    if threshold >= final:
        raise MeasureError(
            f"detector threshold {threshold * 1e6:.1f} uA is not below the final amplitude "
            f"{final * 1e6:.1f} uA, so READY never rises"
        )
    return final, bias + t_ci + release, ring_down(injected, release)


def startup(curve, injected, bias, t_ci, release, threshold, frequency=F_CRYSTAL):
    """Start-up from EN given the bias start, the chirp length, the recovery
    after release (all in s), the injected current and the detector threshold
    (motional current amplitudes, A)."""
    threshold = chirp.check_positive(threshold, "detector threshold")
    final, released, at_release = start_point(curve, injected, bias, t_ci, release, threshold)
    amplitude_90 = released + growth_time(curve, at_release, FINAL_FRACTION * final)
    ready = released + growth_time(curve, at_release, threshold) + READY_CYCLES / frequency
    return Startup(released, amplitude_90, ready, final, at_release)


# ---------------------------------------------------------------------------
# Dual-mode start
# ---------------------------------------------------------------------------
class SupplyCurve:
    """Mean supply current against motional current amplitude, straight in
    log A between the runs and constant outside them."""

    def __init__(self, amplitudes, currents):
        amplitudes, currents = curve_arrays(amplitudes, currents, 1, "supply current")
        if np.any(currents < 0):
            raise MeasureError("supply currents must be 0 or more")
        self.amplitudes = amplitudes
        self.currents = currents

    def __call__(self, amplitude):
        return float(np.interp(math.log(amplitude), np.log(self.amplitudes), self.currents))


def own_final(curve):
    """Amplitude where |R_N| of a curve falls to R_m, or inf when it stays
    above R_m up to the largest run."""
    if np.all(curve.resistances > R_M):
        return math.inf
    return curve.final_amplitude()


def advance(curve, amplitude, duration, supply=None, step=STEP):
    """Envelope after duration from amplitude, by Runge-Kutta in ln A, and
    the supply charge over that time when supply (A to ampere) is given."""
    amplitude = chirp.check_positive(amplitude, "amplitude")
    if chirp.check_number(duration, "duration") <= 0:
        return amplitude, 0.0
    steps = max(1, math.ceil(duration / step))
    h = duration / steps

    def rate(u):
        return (float(curve(math.exp(u))) - R_M) / (2 * L_M)

    u = math.log(amplitude)
    charge = 0.0
    for _ in range(steps):
        k1 = rate(u)
        k2 = rate(u + h * k1 / 2)
        k3 = rate(u + h * k2 / 2)
        k4 = rate(u + h * k3)
        after = u + h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        if supply is not None:
            charge += h * (supply(math.exp(u)) + supply(math.exp(after))) / 2
        u = after
    return math.exp(u), charge


@dataclass(frozen=True)
class DualStartup:
    released: float         # EN to the end of the release, s
    boost_on: float         # EN to the start of the boost mode, stage 3 on, s
    qualified: float        # EN to the first qualified cycle, s
    handover: float         # EN to the fall of BOOST, s
    at_handover: float      # motional current at the hand-over, A
    amplitude_90: float     # EN to 90% of the final amplitude, s
    ready: float            # EN to the rise of READY, s
    final: float            # final motional current amplitude of the core, A
    at_release: float       # motional current after the release, A

    @property
    def time(self):
        """Start-up: the later of 90% amplitude and READY."""
        return max(self.amplitude_90, self.ready)


def dual_startup(core, boost, injected, bias, t_ci, release, thresholds, boost_delay, handover,
                 frequency=F_CRYSTAL):
    """Start-up in the dual-mode start. The core grows the envelope from the
    release until the boost's stage 3 is on, BOOST_STAGE3 after BOOST
    rises boost_delay slicer cycles after the release, then core and
    boost together until BOOST falls handover cycles after the first cycle
    that the detector qualifies, and the core alone after that. thresholds
    holds the detector threshold as a motional current with BOOST low and
    with BOOST high, A."""
    alone, boosted = (chirp.check_positive(value, "detector threshold") for value in thresholds)
    final, released, at_release = start_point(core, injected, bias, t_ci, release, alone)
    target = FINAL_FRACTION * final
    wait = (SYNC_CYCLES + boost_delay) / frequency + BOOST_STAGE3
    boost_on = released + wait
    at_boost, _ = advance(core, at_release, wait)

    if at_release >= alone:
        qualified = released
    elif at_boost >= alone:
        qualified = released + growth_time(core, at_release, alone)
    elif boosted < own_final(boost):
        qualified = boost_on + growth_time(boost, at_boost, boosted)
    else:
        raise MeasureError(
            f"the boost mode stops growing below the detector threshold of {boosted * 1e6:.1f} uA, "
            "so BOOST never falls"
        )
    handover_time = qualified + (SYNC_CYCLES + handover) / frequency
    if handover_time <= boost_on:
        raise MeasureError("the hand-over count ends before BOOST rises")
    at_handover, _ = advance(boost, at_boost, handover_time - boost_on)

    if target < own_final(boost) and boost_on + growth_time(boost, at_boost, target) <= handover_time:
        amplitude_90 = boost_on + growth_time(boost, at_boost, target)
    elif at_handover >= target:
        amplitude_90 = handover_time
    else:
        amplitude_90 = handover_time + growth_time(core, at_handover, target)
    ready = handover_time + READY_CYCLES / frequency
    return DualStartup(released, boost_on, qualified, handover_time, at_handover, amplitude_90, ready,
                       final, at_release)


def dual_envelope(core, boost, result, points=200):
    """Times (s from EN) and amplitudes of the envelope of a dual-mode
    start from the release to the end of the start-up."""
    times = np.linspace(result.released, result.time, points)
    amplitudes = []
    for time in times:
        boosted = min(max(time, result.boost_on), result.handover) - result.boost_on
        amplitude, _ = advance(core, result.at_release, min(time, result.boost_on) - result.released)
        amplitude, _ = advance(boost, amplitude, boosted)
        amplitude, _ = advance(core.extended(), amplitude, max(time - result.handover, 0.0))
        amplitudes.append(amplitude)
    return times, np.array(amplitudes)


def start_energy(vdd, phases, core, boost, supplies, result):
    """Supply energy from EN to the end of the start-up, J.

    phases holds the mean supply currents and lengths of the bias start and
    the chirp, ((A, s), (A, s)). supplies maps "core" and "boost" to the
    supply current against amplitude. The release and the growth take the
    supply of the mode that runs, the release at its first amplitude.
    """
    charge = sum(chirp.check_number(current, "supply current") * chirp.check_number(length, "phase")
                 for current, length in phases)
    end = result.time
    release = result.released - sum(length for _, length in phases)
    charge += supplies["core"](result.at_release) * release
    segments = [(core, result.released, end)]
    if isinstance(result, DualStartup):
        segments = [
            (core, result.released, min(result.boost_on, end)),
            (boost, result.boost_on, min(result.handover, end)),
            (core.extended(), result.handover, end),
        ]
    amplitude = result.at_release
    for curve, start, stop in segments:
        if stop <= start:
            continue
        supply = supplies["boost"] if curve is boost else supplies["core"]   # flat beyond its runs
        amplitude, segment = advance(curve, amplitude, stop - start, supply)
        charge += segment
    return vdd * charge


def growth_error(curve, first, second, duration):
    """Growth of a transistor run against the curve's, in percent of the
    curve's: ln(second / first) over duration from first."""
    first = chirp.check_positive(first, "first amplitude")
    second = chirp.check_positive(second, "second amplitude")
    predicted, _ = advance(curve, first, duration)
    model_growth = math.log(predicted / first)
    if abs(model_growth) < 1e-6:
        raise MeasureError("the curve predicts no growth over the run, so the growth cannot be compared")
    return 100 * abs(math.log(second / first) - model_growth) / abs(model_growth)


def boost_threshold(threshold, core_levels, boost_levels):
    """Detector threshold as a motional current with BOOST high, A: the
    current at which the staircase with BOOST high gives the fundamental of
    XOUT that the core alone gives at threshold. The detector reads the
    swing of XOUT, and the boost's own output current adds to it."""
    threshold = chirp.check_positive(threshold, "detector threshold")

    def swing(levels, name):
        amplitudes = np.array([level.amplitude for level in levels])
        volts = np.array([level.xout_swing * level.amplitude for level in levels])
        if not np.all(np.isfinite(volts)) or np.any(volts <= 0):
            raise MeasureError(f"the {name} staircase holds no XOUT swing")
        return amplitudes, volts

    core_amplitudes, core_volts = swing(core_levels, "core")
    boost_amplitudes, boost_volts = swing(boost_levels, "boost")
    if not core_amplitudes[0] <= threshold <= core_amplitudes[-1]:
        raise MeasureError(f"the detector threshold {threshold * 1e6:.1f} uA lies outside the core staircase")
    target = float(np.exp(np.interp(math.log(threshold), np.log(core_amplitudes), np.log(core_volts))))
    # XOUT meets the rails at large drive, so only the levels up to the
    # first that does not swing further are used
    falls = np.nonzero(np.diff(boost_volts) <= 0)[0]
    if falls.size:
        boost_amplitudes = boost_amplitudes[:falls[0] + 1]
        boost_volts = boost_volts[:falls[0] + 1]
    if target <= boost_volts[0]:
        # below the smallest level, XOUT grows in proportion to the drive
        return float(boost_amplitudes[0] * target / boost_volts[0])
    if target > boost_volts[-1]:
        raise MeasureError("the boost staircase never reaches the XOUT swing of the detector threshold")
    return float(np.exp(np.interp(math.log(target), np.log(boost_volts), np.log(boost_amplitudes))))


def rtl_parameter(name, path=QUALIFIER_RTL):
    """An integer parameter of the qualifier's RTL, so the model counts as
    the logic does."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise MeasureError(f"{Path(path).name} sets parameter {name} {len(found)} times, need once")
    return int(found[0])


def chirp_envelope(periods, n, vdd, r_on, lag=chirp.LAG):
    """Times (s from the first code) and motional current amplitudes at the
    end of every code of the chirp, code 63 first."""
    periods = chirp.check_periods(periods)
    arm = chirp.crystal_arm(r_on)
    i = q = elapsed = 0.0
    times, amplitudes = [], []
    for code in range(chirp.CODES - 1, -1, -1):
        i, q = chirp.integrate(arm, chirp.three_level_period(periods[code], vdd, lag) * chirp.check_cycles(n), i, q)
        elapsed += n * periods[code]
        times.append(elapsed)
        amplitudes.append(chirp.motional_amplitude(i, q, arm))
    return np.array(times), np.array(amplitudes)


# ---------------------------------------------------------------------------
# Square-root law and agreement
# ---------------------------------------------------------------------------
def chirp_length(periods, n, overhead=0.0):
    """t_CI for N, with the run's own time from DRV_EN to the first code."""
    return chirp.chirp_duration(periods, n) + overhead


def error_percent(model, transistor):
    model = chirp.check_number(model, "model current")
    transistor = chirp.check_positive(transistor, "transistor current")
    return 100 * abs(model - transistor) / transistor


# ---------------------------------------------------------------------------
# Phase noise (estimate)
# ---------------------------------------------------------------------------
def phase_noise_estimate(offset, noise, flicker_corner, amplitude, impedance, frequency=F_CRYSTAL):
    """Single-sideband phase noise estimate, dBc/Hz, by Leeson's equation

        L(df) = S_e / (A |Z_c|)^2 * (1 + (f0 / (2 Q_L df))^2) * (1 + f_c / df)

    noise is S_e, the open-circuit noise voltage across the pins from the
    core's .noise run (V^2/Hz at f0), and R_m adds its own 4kT R_m to it
    where the caller includes it. A |Z_c| is the carrier across the pins for
    a motional amplitude A through the core impedance Z_c, so the first
    factor is the floor. Q_L = 2 pi f0 L_m / |Z_c| is the crystal's Q loaded
    by that impedance, so the second term is the motional current's own
    phase noise, S_e / (A 2 L_m 2 pi df)^2. f_c is the flicker corner of the
    core's noise sources as weighted at f0, used as Leeson's upconversion.
    """
    offset = chirp.check_positive(offset, "offset")
    noise = chirp.check_positive(noise, "pin noise")
    flicker_corner = chirp.check_number(flicker_corner, "flicker corner")
    if flicker_corner < 0:
        raise MeasureError("flicker corner must be 0 or more")
    amplitude = chirp.check_positive(amplitude, "amplitude")
    magnitude = chirp.check_positive(abs(impedance), "core impedance")
    loaded_q = 2 * math.pi * frequency * L_M / magnitude
    floor = noise / (amplitude * magnitude) ** 2
    value = floor * (1 + (frequency / (2 * loaded_q * offset)) ** 2) * (1 + flicker_corner / offset)
    return 10 * math.log10(value)


def crystal_noise(temp_c):
    """Thermal noise of R_m, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * R_M


# ---------------------------------------------------------------------------
# Detector threshold
# ---------------------------------------------------------------------------
def detector_threshold(corner, netlist=DETECTOR_NETLIST):
    """Threshold of the amplitude detector as a motional current, A, from
    the detector's own bench run at the corner."""
    if not Path(netlist).exists():
        raise MeasureError(
            f"{Path(netlist).relative_to(blockruns.ROOT)} does not exist yet, so the detector threshold "
            "and READY cannot be found"
        )
    deck = blockruns.compose(DETECTOR_BENCH, corner, "model_ampdet")
    text = blockruns.run_ngspice(deck, minutes=6)
    return 1e-6 * chirp.check_positive(blockruns.printed_figure(text, "threshold_ua", "ampdet"), "threshold")


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def rn_small_signal(corner):
    deck = blockruns.compose("benches/rn.spice", corner, "model_rn_ac")
    return blockruns.printed_figure(blockruns.run_ngspice(deck, minutes=2), "rn_ohm", "rn")


def core_curve(corner, boost=False):
    name = "model_rn_boost" if boost else "model_rn"
    deck = blockruns.compose("benches/model_rn.spice", corner, name, replace=BOOST_ON if boost else None)
    blockruns.run_ngspice(deck, minutes=10)
    data = blockruns.read_run_data(corner.directory / "model_rn.dat", ["v(xin)", "v(xout)", "v(level)", blockruns.SUPPLY],
                                   stop=STAIRCASE_STOP)
    # In the boost mode the mean of N2 follows the envelope and reaches the
    # stage 3 gates through their 0.1 MHz coupling, so the windows of a level
    # from 50 to 300 uA differ by up to about 20% and the last one is taken.
    # From 690 uA up they agree within about 1%.
    # Near the resonance of its inductive part with C_S the reactance of the
    # boost mode swings by over 100% between windows at 50 uA. Only the
    # resistance enters the growth, so the reactance is the last window's.
    if boost:
        return blockruns.core_levels(data, enough_below=R_M, tolerance=BOOST_SETTLED, settle_reactance=False)
    return blockruns.core_levels(data, enough_below=R_M)


def growth_run(corner, precharge):
    """Motional current amplitude in the two windows of a run pre-charged
    to precharge with BOOST high, A."""
    name = f"model_growth_{round(precharge * 1e6)}ua"
    deck = blockruns.compose("benches/model_growth.spice", corner, name,
                             replace={".param im_pre = 0": f".param im_pre = {precharge:.6e}"})
    blockruns.run_ngspice(deck, minutes=6)
    data = blockruns.read_run_data(corner.directory / "model_growth.dat", ["l.xcrystal.l#branch"],
                                   stop=GROWTH_WINDOWS[1] + GROWTH_PERIODS * blockruns.PERIOD)
    current = data["l.xcrystal.l#branch"]
    return tuple(abs(blockruns.fundamental(data["time"], current, start, GROWTH_PERIODS)) for start in GROWTH_WINDOWS)


def drive_resistance(corner):
    deck = blockruns.compose("benches/model_ron.spice", corner, "model_ron")
    return blockruns.driver_resistance(blockruns.run_ngspice(deck, minutes=2))


def core_noise(corner):
    deck = blockruns.compose("benches/model_noise.spice", corner, "model_noise")
    blockruns.run_ngspice(deck, minutes=2)
    noise = blockruns.pin_noise(blockruns.read_ascii_raw(corner.directory / "model_noise_24meg.raw"))
    spectrum = blockruns.read_run_data(corner.directory / "model_noise_spectrum.dat", ["onoise_spectrum"], scale="frequency")
    frequency = spectrum["frequency"]
    if not (frequency[0] <= 1e3 and frequency[-1] >= 50e6):
        raise MeasureError("the noise spectrum does not span 1 kHz to 50 MHz")
    return noise, spectrum


def whole_chirp(corner):
    defined = blockruns.defined_subcircuits(corner.netlist.read_text())
    for block in ("ampdet", "restore"):
        if block not in defined:
            raise MeasureError(f"the netlist holds no {block}, which the top level instantiates, so the whole circuit cannot run")
    deck = blockruns.compose("benches/model_chirp.spice", corner, "model_chirp")
    blockruns.run_ngspice(deck, minutes=20)
    data = blockruns.read_run_data(corner.directory / "model_chirp.dat", blockruns.CHIRP_COLUMNS)
    return data, blockruns.chirp_run(data, corner.vdd)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def figure(name, value):
    print(f"{name} = {value:.6g}")


def bench():
    corner = blockruns.environment_corner()
    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}

    # small-signal R_N and the staircase
    rn_ac = rn_small_signal(corner)
    levels = core_curve(corner)
    amplitudes = [level.amplitude for level in levels]
    resistances = [level.negative_resistance for level in levels]
    rn_small = resistances[0]
    figure("rn_ac_ohm", rn_ac)
    figure("rn_small_ohm", rn_small)
    if abs(rn_small - rn_ac) > RN_AGREEMENT * abs(rn_ac):
        raise MeasureError(
            f"|R_N| of the smallest run, {rn_small:.1f} ohm at {amplitudes[0] * 1e6:.0f} uA, is more than "
            f"{RN_AGREEMENT:.0%} from the rn AC figure of {rn_ac:.1f} ohm"
        )
    curve = RnCurve(amplitudes, resistances)
    final = curve.final_amplitude()
    figure("final_ua", final * 1e6)
    record["rn"] = {"amplitude_a": amplitudes, "rn_ohm": resistances, "rn_ac_ohm": rn_ac}

    # drivers and noise
    r_on = drive_resistance(corner)
    figure("r_on_ohm", r_on)
    noise, spectrum = core_noise(corner)

    # whole circuit with N = 2
    data, run = whole_chirp(corner)
    release = blockruns.recovery_time(data, run.release, levels[0].xin_bias, RECOVERY_TOLERANCE)
    overhead = (run.release - run.drive_on) - chirp.chirp_duration(run.periods, COMPARE_N)
    bias = run.drive_on - run.enable
    figure("t_bias_us", bias * 1e6)
    figure("t_ci_us", (run.release - run.drive_on) * 1e6)
    figure("t_release_us", release * 1e6)
    figure("lag", run.lag)
    figure("code_24mhz", chirp.nearest_code(run.periods))

    # chirp against transistors
    im_model = chirp.injected_current(run.periods, COMPARE_N, corner.vdd, r_on, run.lag)
    figure("im_model_ua", im_model * 1e6)
    figure("im_transistor_ua", run.motional * 1e6)
    figure("im_error_pct", error_percent(im_model, run.motional))

    # square-root law
    currents = {n: chirp.injected_current(run.periods, n, corner.vdd, r_on, run.lag) for n in NS}
    lengths = {n: chirp_length(run.periods, n, overhead) for n in NS}
    exponent = chirp.sqrt_exponent(run.periods, corner.vdd, r_on, run.lag)
    for n in NS:
        figure(f"im_n{n}_ua", currents[n] * 1e6)
    figure("tci_exponent", exponent)

    # phase noise estimate
    impedance = complex(
        np.interp(math.log(final), np.log(amplitudes), [level.impedance.real for level in levels]),
        np.interp(math.log(final), np.log(amplitudes), [level.impedance.imag for level in levels]),
    )
    pin_total = noise.total + crystal_noise(corner.temp)
    pn = phase_noise_estimate(PN_OFFSET, pin_total, noise.corner, final, impedance)
    figure("pn_flicker_corner_estimate_khz", noise.corner / 1e3)
    figure("pn_1khz_dbc", pn)
    print("model: pn_1khz_dbc is an estimate, from .noise at the operating point by Leeson's equation")

    # start-up to 90% amplitude, one-stage start
    startups_90 = {}
    for n in NS:
        at_release = ring_down(currents[n], release)
        startups_90[n] = bias + lengths[n] + release + growth_time(curve, at_release, FINAL_FRACTION * final)
    figure("startup_90_one_ms", startups_90[chirp.TABLE_N] * 1e3)

    times, envelope_amplitudes = envelope(curve, ring_down(currents[chirp.TABLE_N], release), FINAL_FRACTION * final)
    chirp_times, chirp_amplitudes = chirp_envelope(run.periods, chirp.TABLE_N, corner.vdd, r_on, run.lag)
    record.update({
        "periods_s": run.periods.tolist(),
        "lag": run.lag,
        "r_on_ohm": r_on,
        "t_bias_s": bias,
        "t_ci_overhead_s": overhead,
        "t_release_s": release,
        "final_a": final,
        "im_model_a": im_model,
        "im_transistor_a": run.motional,
        "tci_exponent": exponent,
        "n": list(NS),
        "t_ci_s": [lengths[n] for n in NS],
        "im_a": [currents[n] for n in NS],
        "startup_90_s": [startups_90[n] for n in NS],
        "envelope": {
            "n": chirp.TABLE_N,
            "chirp_start_s": bias,
            "chirp_time_s": chirp_times.tolist(),
            "chirp_amplitude_a": chirp_amplitudes.tolist(),
            "growth_start_s": bias + lengths[chirp.TABLE_N] + release,
            "growth_time_s": times.tolist(),
            "growth_amplitude_a": envelope_amplitudes.tolist(),
        },
        "noise": {
            "pin_v2_hz": noise.total,
            "flicker_v2_hz": noise.flicker,
            "resistor_thermal_v2_hz": noise.resistors,
            "flicker_corner_hz": noise.corner,
            "pn_1khz_dbc_estimate": pn,
            "frequency_hz": spectrum["frequency"].tolist(),
            "pin_noise_v_rthz": spectrum["onoise_spectrum"].tolist(),
        },
        "threshold_a": None,
        "startup_s": None,
    })
    write_record(corner, record)

    # READY, from the detector, one-stage start
    threshold = detector_threshold(corner)
    figure("threshold_ua", threshold * 1e6)
    results = {n: startup(curve, currents[n], bias, lengths[n], release, threshold) for n in NS}
    figure("ready_one_ms", results[chirp.TABLE_N].ready * 1e3)
    figure("startup_one_ms", results[chirp.TABLE_N].time * 1e3)
    record["threshold_a"] = threshold
    record["startup_s"] = [results[n].time for n in NS]
    record["ready_s"] = [results[n].ready for n in NS]
    write_record(corner, record)

    # dual-mode start: a failure here leaves its own rows unmeasured and
    # the one-stage figures above in place
    try:
        dual_mode(corner, record, run, curve, levels, currents, lengths, bias, release, threshold, results)
    except MeasureError as error:
        print(f"model: dual-mode start not found: {error}")
        record["dual_error"] = str(error)
        write_record(corner, record)


def dual_mode(corner, record, run, curve, levels, currents, lengths, bias, release, threshold, results):
    """Boost staircase, dual-mode start, start-up energy and the growth runs."""
    final = curve.final_amplitude()
    amplitudes = [level.amplitude for level in levels]

    # boost mode
    boost_levels = core_curve(corner, boost=True)
    boost = RnCurve([level.amplitude for level in boost_levels], [level.negative_resistance for level in boost_levels])
    figure("rn_boost_small_ohm", boost.resistances[0])
    figure("rn_boost_90_ohm", float(boost(FINAL_FRACTION * final)))
    if math.isfinite(own_final(boost)):
        figure("final_boost_ua", own_final(boost) * 1e6)
    # The detector's own bench ramps from 50 uA, below which the boost mode
    # already swings XOUT past the threshold, so the threshold with BOOST
    # high comes from the XOUT swing of the two staircases.
    threshold_boost = boost_threshold(threshold, levels, boost_levels)
    figure("threshold_boost_ua", threshold_boost * 1e6)
    print("model: threshold_boost_ua is an estimate, from the XOUT swing of the staircases with BOOST low and high")
    boost_delay = rtl_parameter("BOOST_DELAY")
    handover = rtl_parameter("HANDOVER")
    record["dual"] = {
        "rn": {"amplitude_a": boost.amplitudes.tolist(), "rn_ohm": boost.resistances.tolist()},
        "threshold_a": threshold_boost,
        "boost_delay_cycles": boost_delay,
        "handover_cycles": handover,
    }
    write_record(corner, record)

    # boost-mode growth against transistors
    errors = []
    for fraction in GROWTH_PRECHARGE:
        first, second = growth_run(corner, fraction * final)
        errors.append(growth_error(boost, first, second, GROWTH_WINDOWS[1] - GROWTH_WINDOWS[0]))
        figure(f"growth_{round(fraction * 100)}_ua", first * 1e6)
        figure(f"growth_{round(fraction * 100)}_error_pct", errors[-1])
    figure("growth_error_pct", max(errors))
    record["dual"]["growth_error_pct"] = errors
    write_record(corner, record)

    # dual-mode start
    duals = {n: dual_startup(curve, boost, currents[n], bias, lengths[n], release, (threshold, threshold_boost),
                             boost_delay, handover) for n in NS}
    dual = duals[chirp.TABLE_N]
    figure("boost_on_us", dual.boost_on * 1e6)
    figure("qualified_ms", dual.qualified * 1e3)
    figure("handover_ms", dual.handover * 1e3)
    figure("im_handover_ua", dual.at_handover * 1e6)
    figure("im_handover_pct", 100 * dual.at_handover / final)
    figure("startup_90_ms", dual.amplitude_90 * 1e3)
    figure("ready_ms", dual.ready * 1e3)
    figure("startup_ms", dual.time * 1e3)
    if dual.at_handover > curve.amplitudes[-1]:
        print(f"model: the hand-over at {dual.at_handover * 1e6:.0f} uA lies above the core staircase, which ends at "
              f"{curve.amplitudes[-1] * 1e6:.0f} uA; from the hand-over to READY the core's R_N is taken on the "
              "line of its last two levels")
    dual_times, dual_amplitudes = dual_envelope(curve, boost, dual)
    record["dual"].update({
        "envelope_time_s": dual_times.tolist(),
        "envelope_amplitude_a": dual_amplitudes.tolist(),
        "startup_90_s": [duals[n].amplitude_90 for n in NS],
        "handover_s": [duals[n].handover for n in NS],
        "at_handover_a": [duals[n].at_handover for n in NS],
        "ready_s": [duals[n].ready for n in NS],
        "startup_s": [duals[n].time for n in NS],
    })
    write_record(corner, record)

    # start-up energy
    supplies = {
        "core": SupplyCurve(amplitudes, [level.supply for level in levels]),
        "boost": SupplyCurve(boost.amplitudes, [level.supply for level in boost_levels]),
    }
    phases = ((run.bias_supply, bias), (run.chirp_supply, lengths[chirp.TABLE_N]))
    figure("idd_chirp_ua", run.chirp_supply * 1e6)
    figure("energy_uj", start_energy(corner.vdd, phases, curve, boost, supplies, dual) * 1e6)
    figure("energy_one_uj", start_energy(corner.vdd, phases, curve, boost, supplies, results[chirp.TABLE_N]) * 1e6)




def write_record(corner, record):
    (corner.directory / DATA_FILE).write_text(json.dumps(record, indent=1) + "\n")


# ---------------------------------------------------------------------------
# Start-up of one case from a bench record
# ---------------------------------------------------------------------------
def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON ({error})") from error
    if not isinstance(record, dict):
        raise MeasureError(f"{path} holds no record")
    return record


def field(record, name):
    if name not in record or record[name] is None:
        raise MeasureError(f"the model record has no {name}")
    return record[name]


def case_startup(record, n):
    """Start-up of one N from a bench record, recomputed from its inputs."""
    n = chirp.check_cycles(n)
    rn = field(record, "rn")
    curve = RnCurve(field(rn, "amplitude_a"), field(rn, "rn_ohm"))
    periods = chirp.check_periods(field(record, "periods_s"))
    injected = chirp.injected_current(periods, n, field(record, "vdd"), field(record, "r_on_ohm"), field(record, "lag"))
    t_ci = chirp_length(periods, n, field(record, "t_ci_overhead_s"))
    threshold = field(record, "threshold_a")
    return startup(curve, injected, field(record, "t_bias_s"), t_ci, field(record, "t_release_s"), threshold), injected, t_ci


def case_dual_startup(record, n):
    """Dual-mode start-up of one N from a bench record, recomputed from its inputs."""
    n = chirp.check_cycles(n)
    rn = field(record, "rn")
    core = RnCurve(field(rn, "amplitude_a"), field(rn, "rn_ohm"))
    dual = field(record, "dual")
    boost_rn = field(dual, "rn")
    boost = RnCurve(field(boost_rn, "amplitude_a"), field(boost_rn, "rn_ohm"))
    periods = chirp.check_periods(field(record, "periods_s"))
    injected = chirp.injected_current(periods, n, field(record, "vdd"), field(record, "r_on_ohm"), field(record, "lag"))
    t_ci = chirp_length(periods, n, field(record, "t_ci_overhead_s"))
    thresholds = (field(record, "threshold_a"), field(dual, "threshold_a"))
    return dual_startup(core, boost, injected, field(record, "t_bias_s"), t_ci, field(record, "t_release_s"),
                        thresholds, field(dual, "boost_delay_cycles"), field(dual, "handover_cycles"))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def parser():
    command = argparse.ArgumentParser(prog="python3 -m tobkick.model", description="Start-up model of the oscillator.")
    actions = command.add_subparsers(dest="action", required=True)
    actions.add_parser("bench", help="block runs and model figures at the corner that signoff gives")
    case = actions.add_parser("startup", help="start-up of one N from a bench record")
    case.add_argument("--data", required=True, help="model.json written by the bench")
    case.add_argument("--n", required=True, type=int, help="cycles a code, 1 to 16")
    return command


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.action == "bench":
            try:
                bench()
            finally:
                runs = resource.getrusage(resource.RUSAGE_CHILDREN)
                own = resource.getrusage(resource.RUSAGE_SELF)
                print(
                    f"model: block runs took {runs.ru_utime + runs.ru_stime:.1f} CPU-seconds "
                    f"and the model {own.ru_utime + own.ru_stime:.1f}"
                )
            return 0
        record = read_record(arguments.data)
        n = chirp.check_cycles(arguments.n)
        print(f"{record.get('corner', '?')}, N = {n}: 90% amplitude at {field(record, 'startup_90_s')[n - 1] * 1e3:.3f} ms")
        result, injected, t_ci = case_startup(record, n)
        print(
            f"{record.get('corner', '?')}, N = {n}, one-stage start: im {injected * 1e6:.2f} uA after t_CI "
            f"{t_ci * 1e6:.2f} us, 90% amplitude at {result.amplitude_90 * 1e3:.3f} ms, READY at {result.ready * 1e3:.3f} ms"
        )
        print(f"startup_one_ms = {result.time * 1e3:.4f}")
        dual = case_dual_startup(record, n)
        print(
            f"{record.get('corner', '?')}, N = {n}, dual-mode start: hand-over at {dual.handover * 1e3:.3f} ms with "
            f"{100 * dual.at_handover / dual.final:.1f}% of the final amplitude, 90% amplitude at "
            f"{dual.amplitude_90 * 1e3:.3f} ms, READY at {dual.ready * 1e3:.3f} ms"
        )
        print(f"startup_ms = {dual.time * 1e3:.4f}")
        return 0
    except MeasureError as error:
        print(f"model: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
