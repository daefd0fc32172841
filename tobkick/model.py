# ---------------------------------------------------------------------------
# model.py : block runs and figures of the start-up model
# ---------------------------------------------------------------------------
"""Bench of the start-up model at one corner.

|R_N| against A comes from short runs of the core with its bias and slicer
and C_S = 2 pF, in which a 24 MHz current of fixed amplitude replaces the
motional arm. That is the limit of a crystal pre-charged to the amplitude,
because Q = 1e5 moves the amplitude by under 1% in 10 us. |R_N| is
-Re(V1/I1) of the fundamental over whole periods, once the bias point has
settled.

The phase noise is an estimate. ngspice has no periodic noise analysis, so
the noise of the core comes from a .noise run at its operating point and is
put into Leeson's equation (see tobkick.startup.phase_noise_estimate).
"""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from tobkick import blockruns, chirp
from tobkick.chirp import R_M
from tobkick.measure import MeasureError, check_cycles, check_periods, check_positive
from tobkick.startup import (FINAL_FRACTION, RnCurve, SupplyCurve, boost_threshold, chirp_envelope, chirp_length,
                             crystal_noise, dual_envelope, dual_startup, envelope, error_percent, growth_error,
                             growth_time, own_final, phase_noise_estimate, ring_down, start_energy, startup)

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------
RN_AGREEMENT = 0.10             # smallest run against the rn AC figure
NS = tuple(range(1, chirp.N_MAX + 1))
COMPARE_N = 2                   # N of the whole-circuit run
PN_OFFSET = 1e3                 # phase noise offset, Hz
RECOVERY_TOLERANCE = 0.02       # XIN back within 20 mV of its bias
STAIRCASE_STOP = 55.5e-6        # end of the boost-mode staircase run, s
CORE_STOP = 47.25e-6            # end of the core's staircase run, after its 2.45 mA level, s
DATA_FILE = "model.json"
QUALIFIER_RTL = blockruns.ROOT / "rtl" / "tobkick_qual.sv"
GROWTH_PRECHARGE = (0.5, 0.8)   # pre-charge of the growth runs, fraction of the final amplitude
GROWTH_WINDOWS = (2e-6, 12e-6)  # starts of the two amplitude windows of a growth run, s
GROWTH_PERIODS = 24             # whole periods in each window
BOOST_ON = {".param boost_on = 0": ".param boost_on = 1"}
BOOST_SETTLED = 0.3             # relative change that counts as settled in the boost mode
DETECTOR_NETLIST = blockruns.ROOT / "ip" / "ampdet.spice"
DETECTOR_BENCH = "benches/ampdet.spice"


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
    return 1e-6 * check_positive(blockruns.printed_figure(text, "threshold_ua", "ampdet"), "threshold")


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def rn_small_signal(corner):
    deck = blockruns.compose("benches/rn.spice", corner, "model_rn_ac")
    return blockruns.printed_figure(blockruns.run_ngspice(deck, minutes=2), "rn_ohm", "rn")


def core_curve(corner, boost=False):
    name = "model_rn_boost" if boost else "model_rn"
    stop = STAIRCASE_STOP if boost else CORE_STOP
    replace = BOOST_ON if boost else {"set staircase_end = 55.5u": f"set staircase_end = {stop * 1e6:g}u"}
    deck = blockruns.compose("benches/model_rn.spice", corner, name, replace=replace)
    blockruns.run_ngspice(deck, minutes=14)
    data = blockruns.read_run_data(corner.directory / "model_rn.dat", ["v(xin)", "v(xout)", "v(level)", blockruns.SUPPLY],
                                   stop=stop)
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
    blockruns.run_ngspice(deck, minutes=10)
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
    blockruns.run_ngspice(deck, minutes=30)
    data = blockruns.read_run_data(corner.directory / "model_chirp.dat", blockruns.CHIRP_COLUMNS)
    return data, blockruns.chirp_run(data, corner.vdd)


# ---------------------------------------------------------------------------
# Qualifier parameters
# ---------------------------------------------------------------------------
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
    n = check_cycles(n, chirp.N_MAX)
    rn = field(record, "rn")
    curve = RnCurve(field(rn, "amplitude_a"), field(rn, "rn_ohm"))
    periods = check_periods(field(record, "periods_s"), chirp.CODES)
    injected = chirp.injected_current(periods, n, field(record, "vdd"), field(record, "r_on_ohm"), field(record, "lag"))
    t_ci = chirp_length(periods, n, field(record, "t_ci_overhead_s"))
    threshold = field(record, "threshold_a")
    return startup(curve, injected, field(record, "t_bias_s"), t_ci, field(record, "t_release_s"), threshold), injected, t_ci


def case_dual_startup(record, n):
    """Dual-mode start-up of one N from a bench record, recomputed from its inputs."""
    n = check_cycles(n, chirp.N_MAX)
    rn = field(record, "rn")
    core = RnCurve(field(rn, "amplitude_a"), field(rn, "rn_ohm"))
    dual = field(record, "dual")
    boost_rn = field(dual, "rn")
    boost = RnCurve(field(boost_rn, "amplitude_a"), field(boost_rn, "rn_ohm"))
    periods = check_periods(field(record, "periods_s"), chirp.CODES)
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
        n = check_cycles(arguments.n, chirp.N_MAX)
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
