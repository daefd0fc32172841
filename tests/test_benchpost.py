# ---------------------------------------------------------------------------
# test_benchpost.py : known answers for the whole-circuit bench figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tobkick import benchpost
from tobkick.measure import MeasureError

PERIOD = 1 / 24e6
VDD = 1.8


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def step(time, at, rising=True):
    high = time >= at
    return np.where(high if rising else ~high, VDD, 0.0)


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    return tmp_path


# ---------------------------------------------------------------------------
# xo
# ---------------------------------------------------------------------------
def xo_columns(rate, start=1e-6, release=4e-6, amplitude=12e-6):
    time = np.arange(0, release + 17e-6, PERIOD / 24)
    envelope = np.where(time < release, amplitude, amplitude * np.exp(rate * (time - release)))
    return {
        "time": time,
        "v(xdut.drv_en)": step(time, start) * (time < release),
        "v(xdut.ring_en)": step(time, start) * (time < release),
        "l.xcrystal.l#branch": envelope * np.sin(2 * math.pi * 24e6 * time),
        "v(ready)": np.zeros(time.shape),
    }


def test_xo_known_answer(run):
    write(run, "xo.dat", xo_columns(rate=30000.0))
    figures = benchpost.xo(run)
    assert figures["im_chirp_ua"] == pytest.approx(12.0, rel=0.01)
    assert figures["t_ci_us"] == pytest.approx(3.0, rel=1e-3)
    assert figures["growth"] == pytest.approx(math.exp(30000.0 * 15e-6), rel=0.01)
    assert figures["ready_rises"] == 0
    assert figures["cpu_s"] == pytest.approx(12.5)


def test_xo_counts_ready_rises(run):
    columns = xo_columns(rate=3000.0)
    time = columns["time"]
    columns["v(ready)"] = np.where(((time > 8e-6) & (time < 10e-6)) | (time > 15e-6), VDD, 0.0)
    write(run, "xo.dat", columns)
    assert benchpost.xo(run)["ready_rises"] == 2


def test_xo_decay_reads_below_one(run):
    write(run, "xo.dat", xo_columns(rate=-3000.0))
    assert benchpost.xo(run)["growth"] < 1.0


def test_xo_without_release_fails(run):
    columns = xo_columns(rate=3000.0)
    columns["v(xdut.drv_en)"] = step(columns["time"], 1e-6)
    write(run, "xo.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.xo(run)


def test_xo_cut_short_fails(run):
    columns = xo_columns(rate=3000.0)
    keep = columns["time"] < 14e-6
    write(run, "xo.dat", {key: value[keep] for key, value in columns.items()})
    with pytest.raises(MeasureError):
        benchpost.xo(run)


def test_xo_missing_file_fails(run):
    with pytest.raises(MeasureError):
        benchpost.xo(run)


# ---------------------------------------------------------------------------
# clock
# ---------------------------------------------------------------------------
def clock_columns(duty, current, ready_at=3.5e-6):
    time = np.arange(0, 12e-6, PERIOD / 200)
    phase = ((time - 0.3037 * PERIOD) / PERIOD) % 1.0
    ready = step(time, ready_at)
    return {
        "time": time,
        "v(clk)": np.where((phase < duty) & (ready > 0), VDD, 0.0),
        "v(ready)": ready,
        "i(vsupply)": np.where(time < 9e-6, -current, -2 * current),
    }


@pytest.mark.parametrize("duty", [0.42, 0.57])
def test_clock_known_answer(run, duty):
    write(run, "clock.dat", clock_columns(duty, 250e-6))
    figures = benchpost.clock(run)
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.3)
    # READY to the end: 5.5 us at 250 uA, then 3 us at 500 uA
    assert figures["power_uw"] == pytest.approx(1.8 * (5.5 * 250 + 3 * 500) / 8.5, rel=0.01)
    assert figures["ready_us"] == pytest.approx(3.5, rel=1e-3)
    assert figures["bad_cycles"] == 0


def test_clock_lost_pulse_is_counted(run):
    columns = clock_columns(0.5, 250e-6)
    late = columns["time"] > 6e-6
    columns["v(clk)"][late & (columns["time"] < 6e-6 + PERIOD)] = 0.0
    write(run, "clock.dat", columns)
    assert benchpost.clock(run)["bad_cycles"] == 1


def test_clock_late_first_pulse_is_counted(run):
    columns = clock_columns(0.5, 250e-6)
    columns["v(clk)"][columns["time"] < 3.5e-6 + 1.6 * PERIOD] = 0.0
    write(run, "clock.dat", columns)
    assert benchpost.clock(run)["bad_cycles"] == 1


def test_clock_window_starts_at_late_ready(run):
    write(run, "clock.dat", clock_columns(0.5, 250e-6, ready_at=9e-6))
    figures = benchpost.clock(run)
    assert figures["power_uw"] == pytest.approx(1.8 * 500, rel=0.01)
    assert figures["ready_us"] == pytest.approx(9.0, rel=1e-3)


def test_clock_without_ready_fails(run):
    columns = clock_columns(0.5, 250e-6)
    columns["v(ready)"] = np.zeros(columns["time"].shape)
    write(run, "clock.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.clock(run)


def test_clock_without_supply_current_fails(run):
    columns = clock_columns(0.5, 250e-6)
    del columns["i(vsupply)"]
    write(run, "clock.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.clock(run)


# ---------------------------------------------------------------------------
# ready
# ---------------------------------------------------------------------------
ENABLE = 0.3e-6
RELEASE = 3e-6


def ready_columns(case, ready_rise=None, clk_during_off=False):
    """Slicer rises at RELEASE + (k + 0.25) periods, READY just after rise ready_rise."""
    time = np.arange(0, RELEASE + 90 * PERIOD, PERIOD / 48)
    phase = ((time - RELEASE) / PERIOD) % 1.0
    clk_raw = np.where((time > RELEASE) & (phase >= 0.25) & (phase < 0.75), VDD, 0.0)
    ready = np.zeros(time.shape)
    if ready_rise is not None:
        ready = step(time, RELEASE + (ready_rise - 1 + 0.3) * PERIOD)
    en = step(time, ENABLE)
    clk = np.where(ready > 0, clk_raw, 0.0)
    if clk_during_off:
        clk = np.where(time < 0.1e-6, VDD, clk)
    return {
        "time": time,
        "v(case)": np.full(time.shape, float(case)),
        "v(en)": en,
        "v(clk)": clk,
        "v(ready)": ready,
        "v(xdut.clk_raw)": clk_raw,
        "v(xdut.drv_en)": step(time, 1e-6) * (time < RELEASE),
    }


@pytest.mark.parametrize("rise", [37, 50])
def test_ready_cycles_known_answer(run, rise):
    write(run, "ready.dat", ready_columns(2, ready_rise=rise))
    figures = benchpost.ready(run)
    assert figures["ready_cycles"] == rise
    assert figures["off_level_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bad_cycles"] == 0
    assert "ready_early" not in figures


def test_ready_lost_gated_pulse_is_counted(run):
    columns = ready_columns(2, ready_rise=50)
    lost = RELEASE + 60 * PERIOD
    gap = (columns["time"] > lost) & (columns["time"] < lost + PERIOD)
    columns["v(clk)"][gap] = 0.0
    write(run, "ready.dat", columns)
    figures = benchpost.ready(run)
    assert figures["bad_cycles"] == 1
    assert figures["ready_cycles"] == 50


def test_ready_cycles_catches_swapped_edge(run):
    # with CLK_RAW inverted its rises come half a period later, so one fewer
    # lies before READY
    columns = ready_columns(2, ready_rise=50)
    columns["v(xdut.clk_raw)"] = VDD - columns["v(xdut.clk_raw)"]
    write(run, "ready.dat", columns)
    assert benchpost.ready(run)["ready_cycles"] == 49


@pytest.mark.parametrize("rise, early", [(None, 0), (60, 1), (80, 0)])
def test_ready_early_known_answer(run, rise, early):
    write(run, "ready.dat", ready_columns(1, ready_rise=rise))
    assert benchpost.ready(run)["ready_early"] == early


def test_ready_level_before_enable(run):
    write(run, "ready.dat", ready_columns(1, clk_during_off=True))
    assert benchpost.ready(run)["off_level_pct"] == pytest.approx(100.0)


def test_ready_never_rising_fails(run):
    write(run, "ready.dat", ready_columns(2))
    with pytest.raises(MeasureError):
        benchpost.ready(run)


def test_ready_short_run_fails(run):
    columns = ready_columns(1)
    keep = columns["time"] < RELEASE + 40 * PERIOD
    write(run, "ready.dat", {key: value[keep] for key, value in columns.items()})
    with pytest.raises(MeasureError):
        benchpost.ready(run)


def test_ready_unknown_case_fails(run):
    write(run, "ready.dat", ready_columns(3, ready_rise=50))
    with pytest.raises(MeasureError):
        benchpost.ready(run)


def test_ready_missing_file_fails(run):
    with pytest.raises(MeasureError):
        benchpost.ready(run)


def test_ready_garbled_file_fails(run):
    (run / "ready.dat").write_text("time v(case) v(en)\n0 1 zero\n")
    with pytest.raises(MeasureError):
        benchpost.ready(run)


# ---------------------------------------------------------------------------
# powerup
# ---------------------------------------------------------------------------
def powerup_columns(first_code, done_edges, watch=0.0):
    time = np.linspace(0, 40e-6, 40001)
    start = watch + 5e-6
    columns = {"time": time, "v(watch)": np.where(time >= watch + 1e-9, 1.0, 0.0)}
    columns["v(xdut.ring_en)"] = step(time, start) * (time < start + 3e-6)
    done = np.zeros(time.shape)
    for edge in range(done_edges):
        done[(time >= start + 3e-6 + 6e-6 * edge) & (time < start + 6e-6 + 6e-6 * edge)] = VDD
    columns["v(xdut.done)"] = done
    for bit in range(6):
        columns[f"v(xdut.code{bit})"] = np.full(time.shape, VDD if first_code >> bit & 1 else 0.0)
    return columns


def test_powerup_known_answer(run):
    write(run, "powerup.dat", powerup_columns(63, 1))
    figures = benchpost.powerup(run)
    assert figures["first_code"] == 63
    assert figures["done_count"] == 1


def test_powerup_wrong_code_and_two_done(run):
    write(run, "powerup.dat", powerup_columns(0b011110, 2, watch=2e-6))
    figures = benchpost.powerup(run)
    assert figures["first_code"] == 30
    assert figures["done_count"] == 2


def test_powerup_without_ring_fails(run):
    columns = powerup_columns(63, 1)
    columns["v(xdut.ring_en)"] = np.zeros(columns["time"].shape)
    write(run, "powerup.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.powerup(run)


# ---------------------------------------------------------------------------
# handover
# ---------------------------------------------------------------------------
def handover_columns(release=0.5e-6, rise_cycles=26, fall_cycles=200,
                     rise_step=0.004, fall_step=-0.007, ok_dip=False, qual_cycle=3):
    time = np.arange(0, 14e-6, PERIOD / 40)
    first_clock = release + PERIOD / 4
    qualified = first_clock + (qual_cycle - 1.5) * PERIOD
    rise = first_clock + (rise_cycles - 1) * PERIOD + 1e-9
    fall = first_clock + (fall_cycles - 1) * PERIOD + 1e-9
    vbp = 0.9 + 0.02 * np.sin(2 * math.pi * 24e6 * time)
    vbp = vbp + np.where(time >= rise, rise_step * np.exp(-(time - rise) / 0.2e-6), 0.0)
    vbp = vbp + np.where(time >= fall, fall_step * np.exp(-(time - fall) / 0.2e-6), 0.0)
    bias_ok = np.full(time.shape, VDD)
    if ok_dip:
        bias_ok[(time > fall + 0.1e-6) & (time < fall + 0.2e-6)] = 0.0
    phase = (time - first_clock) / PERIOD
    clock = np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)
    return {
        "time": time,
        "v(done)": step(time, release),
        "v(boost)": step(time, rise) * (time < fall),
        "v(vbp)": vbp,
        "v(bias_ok)": bias_ok,
        "v(clk_raw)": clock,
        "v(qual)": step(time, qualified),
    }


def period_mean(step_mv, settle=0.2e-6):
    """One-period mean just after a step that decays with settle: the
    largest departure that the bench reads, without the 20 mV ripple."""
    x = PERIOD / settle
    return step_mv * (1 - math.exp(-x)) / x


def test_handover_known_answer(run):
    write(run, "handover.dat", handover_columns())
    figures = benchpost.handover(run)
    assert figures["boost_delay_cycles"] == 26
    assert figures["handover_cycles"] == 197
    assert figures["boost_rises"] == 1
    assert figures["vbp_step_mv"] == pytest.approx(period_mean(7.0), rel=0.01)
    assert figures["bias_ok_falls"] == 0


@pytest.mark.parametrize("rise_step, fall_step", [(0.012, -0.003), (-0.003, 0.012)])
def test_handover_takes_the_larger_vbp_step_at_either_edge(run, rise_step, fall_step):
    write(run, "handover.dat", handover_columns(rise_step=rise_step, fall_step=fall_step))
    assert benchpost.handover(run)["vbp_step_mv"] == pytest.approx(period_mean(12.0), rel=0.01)


def test_handover_sees_a_step_of_vbp_late_in_the_window(run):
    # the boost turns its stage 3 on about 3 us after BOOST rises at ss
    columns = handover_columns(rise_step=0.0, fall_step=0.0)
    time = columns["time"]
    rise = time[np.argmax(columns["v(boost)"] > VDD / 2)]
    late = rise + 3.5e-6
    columns["v(vbp)"] = columns["v(vbp)"] + np.where(time >= late, 0.009 * np.exp(-(time - late) / 0.2e-6), 0.0)
    write(run, "handover.dat", columns)
    assert benchpost.handover(run)["vbp_step_mv"] == pytest.approx(period_mean(9.0), rel=0.05)


def test_handover_counts_a_fall_of_bias_ok(run):
    write(run, "handover.dat", handover_columns(ok_dip=True))
    assert benchpost.handover(run)["bias_ok_falls"] == 1


def test_handover_without_a_fall_of_boost_fails(run):
    columns = handover_columns()
    columns["v(boost)"] = step(columns["time"], 2e-6)
    write(run, "handover.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.handover(run)


def test_handover_missing_column_fails(run):
    columns = handover_columns()
    del columns["v(vbp)"]
    write(run, "handover.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.handover(run)


def test_handover_counts_from_the_first_clock_that_finds_qual_high(run):
    write(run, "handover.dat", handover_columns(qual_cycle=10))
    assert benchpost.handover(run)["handover_cycles"] == 190


def test_handover_without_qual_fails(run):
    columns = handover_columns()
    columns["v(qual)"] = np.zeros(columns["time"].shape)
    write(run, "handover.dat", columns)
    with pytest.raises(MeasureError, match="QUAL"):
        benchpost.handover(run)


# ---------------------------------------------------------------------------
# handover_clock
# ---------------------------------------------------------------------------
def handover_clock_columns(boost_rise=1.6e-6, boost_fall=8.7e-6, boost_off=11.3e-6, ready_after=2.1e-6,
                           duties=None, lost=None, gap=0.0):
    """CLK gated from READY at 50% duty, with the duties of some cycles
    after READY given as {cycle: fraction}, a lost pulse at cycle lost, and
    the first pulse gap later than the first rise after READY."""
    ready_at = boost_off + ready_after
    first = ready_at + PERIOD / 4 + gap
    time = np.arange(0, first + 34 * PERIOD, PERIOD / 200)
    cycle = np.floor((time - first) / PERIOD)
    phase = np.mod((time - first) / PERIOD, 1.0)
    duty = np.full(time.shape, 0.5)
    for index, fraction in (duties or {}).items():
        duty[cycle == index] = fraction
    clock = np.where((time >= first) & (phase < duty), VDD, 0.0)
    if lost is not None:
        clock[cycle == lost] = 0.0
    return {
        "time": time,
        "v(case)": np.ones(time.shape),
        "v(clk)": clock,
        "v(ready)": step(time, ready_at),
        "v(xdut.boost)": step(time, boost_rise) * (time < boost_fall),
        "v(xdut.boost_on)": step(time, boost_rise) * (time < boost_off),
    }


def test_handover_clock_known_answer(run):
    write(run, "handover_clock.dat", handover_clock_columns(duties={3: 0.47, 20: 0.53}))
    figures = benchpost.handover_clock(run)
    assert figures["duty_low_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["duty_high_pct"] == pytest.approx(53.0, abs=0.05)
    assert figures["bad_cycles"] == 0
    assert figures["boost_off_us"] == pytest.approx(2.6, rel=1e-3)
    assert figures["ready_lag_us"] == pytest.approx(2.1, rel=1e-3)
    assert figures["cpu_s"] == pytest.approx(12.5)


@pytest.mark.parametrize("duties", [{2: 0.40, 25: 0.62}, {2: 0.62, 25: 0.40}])
def test_handover_clock_takes_the_worst_duty_in_either_order(run, duties):
    write(run, "handover_clock.dat", handover_clock_columns(duties=duties))
    figures = benchpost.handover_clock(run)
    assert figures["duty_low_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["duty_high_pct"] == pytest.approx(62.0, abs=0.05)


def test_handover_clock_reads_only_the_first_thirty_cycles(run):
    write(run, "handover_clock.dat", handover_clock_columns(duties={31: 0.30}))
    assert benchpost.handover_clock(run)["duty_low_pct"] == pytest.approx(50.0, abs=0.05)


def test_handover_clock_counts_a_lost_pulse_and_a_late_first_pulse(run):
    write(run, "handover_clock.dat", handover_clock_columns(lost=12))
    assert benchpost.handover_clock(run)["bad_cycles"] == 1
    write(run, "handover_clock.dat", handover_clock_columns(gap=1.5 * PERIOD))
    assert benchpost.handover_clock(run)["bad_cycles"] == 1


def test_handover_clock_ready_before_the_boost_stops_reads_negative(run):
    write(run, "handover_clock.dat", handover_clock_columns(ready_after=-1e-6))
    assert benchpost.handover_clock(run)["ready_lag_us"] == pytest.approx(-1.0, rel=1e-3)


def test_handover_clock_without_a_fall_of_boost_on_fails(run):
    columns = handover_clock_columns()
    columns["v(xdut.boost_on)"] = step(columns["time"], 1.6e-6)
    write(run, "handover_clock.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.handover_clock(run)


def test_handover_clock_short_run_or_missing_column_fails(run):
    columns = handover_clock_columns()
    short = {name: values[: values.size - 8 * 200] for name, values in columns.items()}
    write(run, "handover_clock.dat", short)
    with pytest.raises(MeasureError):
        benchpost.handover_clock(run)
    del columns["v(clk)"]
    write(run, "handover_clock.dat", columns)
    with pytest.raises(MeasureError):
        benchpost.handover_clock(run)
