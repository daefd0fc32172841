# ---------------------------------------------------------------------------
# startup.py : envelope equations of the two starts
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
after the envelope passes the threshold of the amplitude detector. Below
the smallest amplitude run |R_N| is taken as constant.
"""

import math
from dataclasses import dataclass

import numpy as np

from tobkick import chirp
from tobkick.chirp import L_M, R_M, F_CRYSTAL
from tobkick.measure import MeasureError, check_cycles, check_number, check_periods, check_positive

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23
COUNT = 48                      # qualified cycles of the clock-ready qualifier
READY_CYCLES = COUNT + 2        # two more for the synchroniser
FINAL_FRACTION = 0.9            # start-up ends at 90% of the final amplitude
SYNC_CYCLES = 2                 # synchroniser of done and QUAL in the slicer domain
BOOST_STAGE3 = 3.2e-6           # the boost releases its stage 3 after an RC delay, and
                                # the mean of XOUT is halfway to its boost-mode value
                                # 1.55, 2.2 and 3.2 us after BOOST rises at ff_1v98_85,
                                # tt and ss_1v62_m40 (handover deck with the boost's
                                # nodes saved, 23 December 2026); the boost mode starts
                                # then, at the slowest of the three
BOOST_FALL = 2.9e-6            # after BOOST falls the boost holds its stages 1 and 2 for
                                # an RC delay, and the qualifier's count waits for
                                # BOOST_ON; BOOST_ON fell 2.81 us after BOOST at
                                # ss_1v62_m40, -40 C, the slowest case, in the
                                # handover_clock deck with its qualifier built for 384
                                # cycles, so that the delay's RC had charged fully as
                                # in the product (24 December 2026)
STEP = 0.25e-6                  # time step of the envelope integration, s


# ---------------------------------------------------------------------------
# Growth
# ---------------------------------------------------------------------------
def growth_rate(r_n):
    """Growth rate of the envelope, 1/s, for a negative resistance r_n."""
    return (abs(check_number(r_n, "R_N")) - R_M) / (2 * L_M)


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
    start = check_positive(start, "start amplitude")
    stop = check_positive(stop, "stop amplitude")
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
        if check_number(value, name) < 0:
            raise MeasureError(f"{name} must be 0 or more, not {value:g} s")
    injected = check_positive(injected, "injected current")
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
    threshold = check_positive(threshold, "detector threshold")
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
    amplitude = check_positive(amplitude, "amplitude")
    if check_number(duration, "duration") <= 0:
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
    that the detector qualifies, and the core alone after that. READY
    rises the qualifier's count after BOOST_ON falls, BOOST_FALL after
    BOOST. thresholds holds the detector threshold as a motional current
    with BOOST low and with BOOST high, A."""
    alone, boosted = (check_positive(value, "detector threshold") for value in thresholds)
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
    ready = handover_time + BOOST_FALL + READY_CYCLES / frequency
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
    charge = sum(check_number(current, "supply current") * check_number(length, "phase")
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
    first = check_positive(first, "first amplitude")
    second = check_positive(second, "second amplitude")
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
    threshold = check_positive(threshold, "detector threshold")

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


# ---------------------------------------------------------------------------
# Chirp envelope
# ---------------------------------------------------------------------------
def chirp_envelope(periods, n, vdd, r_on, lag=chirp.LAG):
    """Times (s from the first code) and motional current amplitudes at the
    end of every code of the chirp, code 63 first."""
    periods = check_periods(periods, chirp.CODES)
    arm = chirp.crystal_arm(r_on)
    i = q = elapsed = 0.0
    times, amplitudes = [], []
    for code in range(chirp.CODES - 1, -1, -1):
        i, q = chirp.integrate(arm, chirp.three_level_period(periods[code], vdd, lag) * check_cycles(n, chirp.N_MAX), i, q)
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
    model = check_number(model, "model current")
    transistor = check_positive(transistor, "transistor current")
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
    offset = check_positive(offset, "offset")
    noise = check_positive(noise, "pin noise")
    flicker_corner = check_number(flicker_corner, "flicker corner")
    if flicker_corner < 0:
        raise MeasureError("flicker corner must be 0 or more")
    amplitude = check_positive(amplitude, "amplitude")
    magnitude = check_positive(abs(impedance), "core impedance")
    loaded_q = 2 * math.pi * frequency * L_M / magnitude
    floor = noise / (amplitude * magnitude) ** 2
    value = floor * (1 + (frequency / (2 * loaded_q * offset)) ** 2) * (1 + flicker_corner / offset)
    return 10 * math.log10(value)


def crystal_noise(temp_c):
    """Thermal noise of R_m, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * R_M
