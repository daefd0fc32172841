# ---------------------------------------------------------------------------
# blockruns.py : block simulations of the start-up model
# ---------------------------------------------------------------------------
"""Decks, ngspice runs and their figures for the model bench.

Every function raises MeasureError when a run fails or its output does not
hold what the figure needs.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobkick import chirp
from tobkick.measure import MeasureError, column, crossings, mean_over, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELL_PREFIX = "sky130_fd_sc_hd__"

F_DRIVE = chirp.F_CRYSTAL
PERIOD = 1 / F_DRIVE


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    directory: Path
    header: Path
    netlist: Path


def environment_corner(environment=None):
    """The corner that signoff gives a command, from its environment."""
    environment = os.environ if environment is None else environment
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasureError(f"corner supply or temperature is not a number ({error})") from error
    corner = Corner(
        name=environment["SIGNOFF_CORNER"],
        vdd=vdd,
        temp=temp,
        directory=Path(environment["SIGNOFF_DIR"]),
        header=Path(environment["SIGNOFF_HEADER"]),
        netlist=Path(environment["SIGNOFF_NETLIST"]),
    )
    for path in (corner.directory, corner.header, corner.netlist):
        if not path.exists():
            raise MeasureError(f"{path} does not exist")
    return corner


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
KIT_INSTANCE = re.compile(r"\b(" + CELL_PREFIX + r"\w+)\b")


def defined_subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def kit_cell_text(names):
    """Subcircuits of the named kit cells, copied from the kit's library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / KIT_CELLS
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's cell library: {error}") from error
    wanted = {name.lower() for name in names}
    found = {}
    current = None
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in wanted:
            current = match.group(1).lower()
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if line.strip().lower().startswith(".ends"):
                current = None
    missing = wanted - set(found)
    if missing:
        raise MeasureError(f"kit cells not in {library}: {', '.join(sorted(missing))}")
    return "\n".join("\n".join(found[name]) for name in sorted(found)) + "\n"


def project_file_text(relative):
    """A project file as a deck reads it, with $ROOT filled in."""
    path = ROOT / relative
    try:
        return path.read_text().replace("$ROOT", str(ROOT))
    except OSError as error:
        raise MeasureError(f"cannot read {relative}: {error}") from error


def compose(template, corner, name, extra="", replace=None):
    """Deck NAME.sp in the corner's folder from a deck in benches/.

    The leaf blocks come from signoff's netlist, so includes of ip/ files
    other than the top level are dropped. Other project files are inlined,
    because ctrl_cosim.spice names the compiled RTL through $ROOT. Kit
    cells that the netlist lacks are copied from the kit's library. Each
    line of the template that equals a key of replace, stripped, is swapped
    for its value, and a key that no line matches is an error.
    """
    lines = project_file_text(template).splitlines()
    for old, new in (replace or {}).items():
        hits = [index for index, line in enumerate(lines) if line.strip() == old]
        if not hits:
            raise MeasureError(f"{template} holds no line {old!r} to replace")
        for index in hits:
            lines[index] = new
    if not lines:
        raise MeasureError(f"{template} is empty")
    title, body = lines[0], []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        target = Path(match.group(1).strip("'\""))
        relative = Path(os.path.normpath(Path(template).parent / target)) if target.parts[0] == ".." else target
        if relative.parts[0] == "ip" and relative.name != "tobkick.spice":
            continue
        body.append(f"* {relative}")
        body.extend(project_file_text(relative).splitlines())
    text = "\n".join(body) + "\n" + extra
    netlist = corner.netlist.read_text()
    defined = defined_subcircuits(netlist) | defined_subcircuits(text)
    needed = {name.lower() for name in KIT_INSTANCE.findall(text + netlist)} - defined
    kit = kit_cell_text(needed) if needed else ""
    deck = corner.directory / f"{name}.sp"
    deck.write_text(
        f"{title}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        f"{kit}"
        f"{text}"
    )
    return deck


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_ngspice(deck, minutes):
    """Run a deck in its own folder and return its log text."""
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdout=log.open("w"),
            stderr=subprocess.STDOUT,
            timeout=60 * minutes,
            check=False,
        )
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{deck.name}: ngspice ran over {minutes} minutes") from error
    except OSError as error:
        raise MeasureError(f"{deck.name}: ngspice did not start ({error})") from error
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0].strip()
        raise MeasureError(f"{deck.name}: {line} (see {log})")
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    return text


def printed_figure(text, name, source):
    """The last value printed as "name = number" in a log."""
    values = [value for key, value in FIGURE.findall(text) if key == name]
    if not values:
        raise MeasureError(f"{source} printed no {name}")
    try:
        value = float(values[-1])
    except ValueError as error:
        raise MeasureError(f"{source}: {name} is not a number ({values[-1]!r})") from error
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} is {value}")
    return value


def read_run_data(path, names, stop=None, scale="time"):
    """Columns of a wrdata file, checked to reach stop when it is given."""
    data = read_wrdata(path)
    columns = {name: column(data, name) for name in [scale, *names]}
    if stop is not None and columns[scale][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {columns[scale][-1]:g} s, before {stop:g} s")
    return columns


# ---------------------------------------------------------------------------
# Fundamental over whole periods
# ---------------------------------------------------------------------------
def fundamental(time, signal, start, periods, frequency=F_DRIVE):
    """Complex amplitude of the component at frequency over whole periods
    from start: a cos(w t) + b sin(w t) gives a - j b."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if periods < 1:
        raise MeasureError("need one or more whole periods")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 256 * periods + 1)
    values = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(values * phasor, grid) / (stop - start)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
SETTLED = 1e-4         # relative change that counts as settled already
SETTLING_RATIO = 0.9   # largest ratio of successive changes that extrapolates


def settled_value(first, second, third, tolerance=SETTLED):
    """Final value of a quantity that settles geometrically, from three
    samples at equal spacing (Aitken's extrapolation).

    With x_k = x_inf + c q^k, the changes d1 = x2 - x1 and d2 = x3 - x2 have
    the ratio q, and x_inf = x3 + d2 q / (1 - q).
    """
    values = [float(value) for value in (first, second, third)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"samples {values} are not finite")
    change_1 = values[1] - values[0]
    change_2 = values[2] - values[1]
    if abs(change_2) <= tolerance * max(abs(values[2]), 1.0):
        return values[2]
    if change_1 == 0:
        raise MeasureError(f"samples {values} do not settle geometrically")
    ratio = change_2 / change_1
    if not 0 < ratio < SETTLING_RATIO:
        raise MeasureError(f"samples {values} do not settle (ratio of changes {ratio:.3f})")
    return values[2] + change_2 * ratio / (1 - ratio)


# ---------------------------------------------------------------------------
# R_N against amplitude
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class CoreLevel:
    amplitude: float               # drive current amplitude, A
    impedance: complex             # V1/I1 at the pins, settled, ohm
    xin_bias: float                # mean of XIN over the last window, V
    xout_swing: float = math.nan   # fundamental of XOUT over the drive, last window, V/A
    supply: float = math.nan       # mean supply current over the last window, A

    @property
    def negative_resistance(self):
        return -self.impedance.real


def plateaus(time, level, least):
    """(start, stop, value) of each run of constant level lasting least or more."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    same = np.isclose(level[1:], level[:-1], rtol=1e-9, atol=1e-12)
    runs = []
    start = None
    for index, flat in enumerate(same):
        if flat and start is None:
            start = index
        if not flat and start is not None:
            runs.append((start, index))
            start = None
    if start is not None:
        runs.append((start, len(level) - 1))
    return [
        (float(time[a]), float(time[b]), float(level[a]))
        for a, b in runs
        if time[b] - time[a] >= least and level[a] > 0
    ]


SUPPLY = "i(vsup)"      # supply current column of the staircase, into the source


def core_levels(data, periods_held=60, enough_below=None, tolerance=SETTLED, settle_reactance=True):
    """Settled impedance of the core at each drive level of the staircase.

    Each level is held for periods_held periods. Three windows of a fifth of
    that end at 0.4, 0.7 and 1.0 of the hold, and the impedance found in
    them is extrapolated to its settled value. Levels above the second one
    whose |R_N| is enough_below or less are left out, because far into
    compression the bias point settles too slowly to extrapolate.
    """
    time = data["time"]
    level = data["v(level)"]
    drive = data["v(xin)"] - data["v(xout)"]
    hold = periods_held * PERIOD
    window = periods_held // 5
    found = plateaus(time, level, 0.95 * hold)
    if len(found) < 2:
        raise MeasureError(f"the staircase holds {len(found)} drive levels, need two or more")
    levels = []
    for start, stop, value in found:
        if enough_below is not None and sum(-level.impedance.real <= enough_below for level in levels) >= 2:
            break
        impedances = []
        for end in (0.4, 0.7, 1.0):
            first = start + end * hold - window * PERIOD
            voltage = fundamental(time, drive, first, window)
            current = fundamental(time, level * np.sin(2 * np.pi * F_DRIVE * time), first, window)
            impedances.append(voltage / current)
        try:
            resistance = settled_value(*(z.real for z in impedances), tolerance=tolerance)
            if settle_reactance:
                reactance = settled_value(*(z.imag for z in impedances), tolerance=tolerance)
            else:
                reactance = impedances[-1].imag
        except MeasureError as error:
            raise MeasureError(f"R_N at {value * 1e6:.1f} uA: {error}") from error
        end = min(start + hold, time[-1])
        last = end - window * PERIOD
        bias = mean_over(time, data["v(xin)"], last, end)
        swing = abs(fundamental(time, data["v(xout)"], last, window)) / value
        supply = -mean_over(time, data[SUPPLY], last, end) if SUPPLY in data else math.nan
        levels.append(CoreLevel(value, complex(resistance, reactance), bias, swing, supply))
    amplitudes = [entry.amplitude for entry in levels]
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise MeasureError("the staircase levels do not rise")
    return levels


# ---------------------------------------------------------------------------
# Driver resistance
# ---------------------------------------------------------------------------
def driver_resistance(text, source="model_ron"):
    """Series resistance of both drivers seen by the arm, per driver, in ohm.

    The +VDD state uses XIN up and XOUT down, the -VDD state XIN down and
    XOUT up, and the zero state both down, each for about a third of the
    period, so the mean of the three paths counts the pull-downs twice.
    """
    up_in = printed_figure(text, "r_xin_up", source)
    down_in = printed_figure(text, "r_xin_down", source)
    up_out = printed_figure(text, "r_xout_up", source)
    down_out = printed_figure(text, "r_xout_down", source)
    values = [up_in, down_in, up_out, down_out]
    if min(values) <= 0:
        raise MeasureError(f"{source}: a driver resistance is not above 0 ({values})")
    return (up_in + up_out + 2 * down_in + 2 * down_out) / 6


# ---------------------------------------------------------------------------
# Noise at the pins
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class PinNoise:
    total: float           # V^2/Hz across XIN and XOUT at 24 MHz
    flicker: float         # part of total from 1/f sources
    resistors: float       # thermal part of the poly resistors

    @property
    def corner(self):
        """Flicker corner, Hz: where the 1/f part, weighted as at 24 MHz,
        would equal the white part."""
        return F_DRIVE * self.flicker / (self.total - self.flicker)


def read_ascii_raw(path):
    """Variables of a one-point ascii raw file, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError as error:
        raise MeasureError(f"{path} is not an ascii raw file") from error
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    values = []
    for line in lines[values_at + 1:]:
        if not line.strip():
            continue
        try:
            values.append(float(line.split()[-1]))
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value line {line!r}") from error
    if len(values) != len(names):
        raise MeasureError(f"{path}: {len(values)} values for {len(names)} variables (one point expected)")
    return dict(zip(names, values))


def pin_noise(variables):
    """Noise at the pins split into flicker and white parts by source.

    ngspice gives each device's total and its parts; only the parts are
    summed. A name is a total when other names extend it.
    """
    if "onoise_spectrum" not in variables:
        raise MeasureError("the noise run holds no onoise_spectrum")
    total = variables["onoise_spectrum"] ** 2
    names = [name for name in variables if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = set()
    for name in names:
        for cut in range(len(name)):
            if name[cut] in "._":
                prefixes.add(name[:cut])
    parts = [name for name in names if name not in prefixes]
    if not parts:
        raise MeasureError("the noise run lists no noise sources")
    flicker = sum(variables[name] ** 2 for name in parts if name.endswith("1overf"))
    summed = sum(variables[name] ** 2 for name in parts)
    resistors = sum(variables[name] ** 2 for name in parts if name.startswith("onoise_r") and name.endswith("thermal"))
    if not math.isclose(summed, total, rel_tol=0.02):
        raise MeasureError(f"noise sources sum to {summed:.3e} V^2/Hz, not the total {total:.3e}")
    if not resistors > 0:
        raise MeasureError("the poly resistors make no thermal noise in the noise run")
    if not total > flicker:
        raise MeasureError("the noise at the pins holds no white part")
    return PinNoise(total, flicker, resistors)


# ---------------------------------------------------------------------------
# Whole-circuit chirp
# ---------------------------------------------------------------------------
CODE_BITS = ["v(xdut.code5)", "v(xdut.code4)", "v(xdut.code3)", "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)"]
CHIRP_COLUMNS = [
    "v(en)", "v(xdut.drv_en)", "v(xdut.chirp)", "v(xdut.chirp_late)", *CODE_BITS,
    "v(xin)", "v(xout)", "v(xcrystal.m2)", "l.xcrystal.l#branch", "i(vsupply)",
]


@dataclass(frozen=True)
class ChirpRun:
    periods: np.ndarray    # CHIRP period of every code, s, indexed by code
    lag: float             # CHIRP_LATE behind CHIRP, fraction of a period
    enable: float          # EN rise, s
    drive_on: float        # DRV_EN rise, s
    release: float         # DRV_EN fall, s
    motional: float        # motional current amplitude at the release, A
    bias_supply: float = math.nan    # mean supply current from EN to DRV_EN, A
    chirp_supply: float = math.nan   # mean supply current while DRV_EN is high, A


def code_at(data, times, vdd):
    bits = [np.interp(times, data["time"], data[name]) > vdd / 2 for name in CODE_BITS]
    code = np.zeros(np.shape(times), dtype=int)
    for bit in bits:
        code = 2 * code + bit.astype(int)
    return code


def chirp_run(data, vdd):
    """Periods, lag, times and motional current of a whole-circuit chirp."""
    time = data["time"]
    half = vdd / 2
    enable = first_rise(time, data["v(en)"], half, None, "EN")
    drive_on = first_rise(time, data["v(xdut.drv_en)"], half, enable, "DRV_EN")
    falls = crossings(time, data["v(xdut.drv_en)"], half, "fall")
    falls = falls[falls > drive_on]
    if falls.size == 0:
        raise MeasureError("DRV_EN never falls: no release in the run")
    release = float(falls[0])

    rises = crossings(time, data["v(xdut.chirp)"], half, "rise")
    rises = rises[(rises > drive_on) & (rises < release)]
    if rises.size < 2 * chirp.CODES:
        raise MeasureError(f"only {rises.size} rises of CHIRP during the chirp")
    intervals = np.diff(rises)
    codes = code_at(data, (rises[:-1] + rises[1:]) / 2, vdd)
    if np.any(np.diff(codes) > 0):
        raise MeasureError("the code rises during the chirp")
    periods = np.zeros(chirp.CODES)
    for code in range(chirp.CODES):
        held = intervals[codes == code]
        if held.size == 0:
            raise MeasureError(f"no whole CHIRP period at code {code}")
        periods[code] = held.mean()

    late = crossings(time, data["v(xdut.chirp_late)"], half, "rise")
    lags = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = late[(late > start) & (late < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} rises of CHIRP_LATE in the CHIRP period from {start:g} s")
        lags.append((inside[0] - start) / (stop - start))

    current = np.interp(release, time, data["l.xcrystal.l#branch"])
    charge = chirp.C_M * np.interp(release, time, data["v(xcrystal.m2)"] - data["v(xout)"])
    motional = math.sqrt(current**2 + charge**2 / (chirp.L_M * chirp.C_M))

    supplies = [math.nan, math.nan]
    if "i(vsupply)" in data:
        supplies = [-mean_over(time, data["i(vsupply)"], start, stop)
                    for start, stop in ((enable, drive_on), (drive_on, release))]
    return ChirpRun(periods, float(np.mean(lags)), enable, drive_on, release, motional, *supplies)


def first_rise(time, signal, level, after, name):
    times = crossings(time, signal, level, "rise")
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"{name} never rises")
    return float(times[0])


def recovery_time(data, release, bias, tolerance):
    """Time after the release until the mean of XIN over each period stays
    within tolerance of its small-signal bias to the end of the run."""
    time = data["time"]
    starts = release + PERIOD * np.arange(int((time[-1] - release) / PERIOD))
    if starts.size < 4:
        raise MeasureError("the run ends too soon after the release to see the bias recover")
    means = []
    for start in starts:
        grid = np.linspace(start, start + PERIOD, 65)
        means.append(np.trapezoid(np.interp(grid, time, data["v(xin)"]), grid) / PERIOD)
    outside = np.abs(np.asarray(means) - bias) > tolerance
    if outside[-1]:
        raise MeasureError(
            f"XIN has not recovered its bias of {bias:.3f} V within {tolerance * 1e3:.0f} mV "
            f"{(time[-1] - release) * 1e6:.1f} us after the release"
        )
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(starts[last] + PERIOD - release)
