import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "plumbvref.va"

FIT_TEMPERATURES = (-20.0, 27.0, 85.0)
SWEEP_TEMPERATURES = (-10.0, 0.0, 10.0, 20.0, 35.0, 45.0, 55.0, 65.0, 75.0)
R1_UNITS = 13
R2_UNITS = 24
BRIDGE = 2 * R1_UNITS / (2 * R1_UNITS + R2_UNITS)
LOAD_F = 2e-12
HEAVY_LOAD_F = 10e-12
SETTLE_BAND = 0.01

# READY BLOCK
# REPHI and REPLO sit 0.6% either side of the replica. The filter, the hand-off, the wake pole and the
# overdrive are fitted to the macro's own wake-up, from its RAW, KICK and READY into 2 and 10 pF.
READY_WINDOW = 6e-3
OVERDRIVE_RANGE = (0.0, 1e3)
TAU_WAKE_RANGE = (1e-8, 1e-4)     # s, searched for the wake pole

# SUPPLY TRANSFER AND STEP
SUPPLY_RANGE = (1.1, 1.32)
TRANSFER_BAND = (1.0, 10e6)       # Hz, the band of the supply rejection that the pole-zero pair is fitted to
FEWEST_FREQUENCIES = 40
TAU_SUPPLY_RANGE = (1e-8, 1e-2)   # s, searched for the pole
HIGH_RANGE = (1e-3, 10.0)         # V/V, searched for the high term
STEP_V = 0.06
STEP_EDGE = 1e-6
STEP_START = 50e-6                # s, the wake-up's EN edge is at 10 us
STEP_HOLD = 30e-6
STEP_SETTLED = 2e-4               # share of VREF that the 2 us before the step may differ from the 2 us before them
DRIFT_LIMIT = 20e-6    # V over the last 2 us of a settled reading, as in the tempco bench
STARTED = 0.3          # V, below which VREF sits at the core's zero-current state, as in the dc bench
MAX_STEP = "25n"       # the transistor runs' largest time step, as the wake bench: at 50 ns the sweep at typ stopped at 35 C

PARAMETER_NAMES = ("vbe_cold", "vbe_room", "vbe_hot", "t_cold", "t_room", "t_hot", "ptat_room", "ptat_slope",
                   "bridge", "tau_wake", "r_out", "idd", "ipd", "v_nominal", "line", "supply_high", "tau_supply",
                   "ready_window", "ready_filter", "ready_started", "overdrive")
WAKE_SIGNALS = ("v(vdd)", "v(en)", "v(vref)", "v(ready)", "v(xdut.xready.raw)", "v(xdut.kick)")

POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class ModelError(Exception):
    pass


# MEASURES

def read_points(text, temperatures):
    """Returns {temperature: (vref, va)} from the 'point T VREF VA DRIFT' lines of a transistor run."""
    points = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            temperature, vref, va, drift = (float(value) for value in match.groups())
        except ValueError:
            raise ModelError(f"garbled point line: {line.strip()}")
        if not all(math.isfinite(value) for value in (temperature, vref, va, drift)):
            raise ModelError(f"point line with a value that is not a number: {line.strip()}")
        # A macro left at zero current reads VREF = VA = 0, which a fit and its model would follow to an
        # error of zero.
        if not vref > STARTED:
            raise ModelError(f"the macro did not start at {temperature:g} C: VREF = {vref:.4g} V")
        if drift > DRIFT_LIMIT:
            raise ModelError(f"VREF at {temperature:g} C has not settled: it moved {drift * 1e6:.1f} uV")
        points[temperature] = (vref, va)
    missing = [t for t in temperatures if t not in points]
    if missing:
        raise ModelError("no reading at " + ", ".join(f"{t:g} C" for t in missing))
    return points


def read_figures(text, names):
    """Returns the named 'name = number' figures of a run's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"garbled figure: {line.strip()}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("the run printed no " + ", ".join(missing))
    return figures


# FIT

def fit_core(points):
    """Vbe of Q1 at the three fit temperatures, and the PTAT term's value at t_room and slope.

    VA is Q1's Vbe, and VA = VB by the loop, so VREF = BRIDGE Vbe + Rs I(MO) with Rs = R1 || R2/2. The
    PTAT term is what VREF holds beyond the bridge's share of Vbe, fitted with a straight line.
    """
    cold, room, hot = FIT_TEMPERATURES
    vbe = {t: points[t][1] for t in FIT_TEMPERATURES}
    ptat = {t: points[t][0] - BRIDGE * points[t][1] for t in FIT_TEMPERATURES}
    mean_t = sum(FIT_TEMPERATURES) / 3
    mean_p = sum(ptat.values()) / 3
    slope = (sum((t - mean_t) * (ptat[t] - mean_p) for t in FIT_TEMPERATURES)
             / sum((t - mean_t) ** 2 for t in FIT_TEMPERATURES))
    return {"vbe_cold": vbe[cold], "vbe_room": vbe[room], "vbe_hot": vbe[hot],
            "t_cold": cold, "t_room": room, "t_hot": hot,
            "ptat_room": mean_p + slope * (room - mean_t), "ptat_slope": slope, "bridge": BRIDGE}


def model_vref(parameters, celsius):
    """VREF of the model at a supply of v_nominal, as the Verilog-A writes it."""
    p = parameters
    cold, room, hot = p["t_cold"], p["t_room"], p["t_hot"]
    vbe = (p["vbe_cold"] * (celsius - room) * (celsius - hot) / ((cold - room) * (cold - hot))
           + p["vbe_room"] * (celsius - cold) * (celsius - hot) / ((room - cold) * (room - hot))
           + p["vbe_hot"] * (celsius - cold) * (celsius - room) / ((hot - cold) * (hot - room)))
    return p["bridge"] * vbe + p["ptat_room"] + p["ptat_slope"] * (celsius - room)


def settle_time(tau, rc, band=SETTLE_BAND):
    """Settling time into band of a step through two real poles, tau and rc."""
    if abs(tau - rc) < 1e-6 * max(tau, rc):
        tau = rc * (1 + 1e-6)
    low, high = 0.0, 100 * (tau + rc)
    for _ in range(80):
        t = (low + high) / 2
        tail = (tau * math.exp(-t / tau) - rc * math.exp(-t / rc)) / (tau - rc)
        if tail > band:
            low = t
        else:
            high = t
    return high


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated between samples."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def wake_events(waves):
    """The EN edge, and READY's last rise with the last RAW rise and KICK fall before it (s), of a wake-up."""
    half = max(waves["v(vdd)"]) / 2
    edges = crossings(waves["time"], waves["v(en)"], half, True)
    if not edges:
        raise ModelError("EN never rose in the wake-up")
    edge = edges[0]
    readies = [t for t in crossings(waves["time"], waves["v(ready)"], half, True) if t > edge]
    if not readies:
        raise ModelError("READY never rose in the wake-up")
    ready = readies[-1]
    raws = [t for t in crossings(waves["time"], waves["v(xdut.xready.raw)"], half, True) if edge < t < ready]
    if not raws:
        raise ModelError("RAW did not rise before READY in the wake-up")
    raw = raws[-1]
    handoffs = [t for t in crossings(waves["time"], waves["v(xdut.kick)"], half, False) if edge < t < raw]
    if not handoffs:
        raise ModelError("KICK did not fall before RAW rose in the wake-up")
    return {"edge": edge, "handoff": handoffs[-1], "raw": raw, "ready": ready}


def fit_wake(figures, heavy_figures, events, heavy_events):
    """The ready block's filter and hand-off from the 2 pF wake-up, the wake pole, the output pole and the
    overdrive from RAW's rise into 2 and 10 pF and VREF's 1% settling into 10 pF, and the supply currents."""
    for found in (figures, heavy_figures):
        if not 0 < found["vref_settle_us"] < 100:
            raise ModelError(f"the wake-up did not settle: vref_settle_us = {found['vref_settle_us']}")
    filter_time = events["ready"] - events["raw"]
    if not filter_time > 0:
        raise ModelError(f"READY rose {-filter_time * 1e6:.3g} us before RAW, so the filter cannot be read")
    handoff = events["handoff"] - events["edge"]
    if not 0 < handoff < events["raw"] - events["edge"]:
        raise ModelError(f"the hand-off at {handoff * 1e6:.3g} us is not before RAW's rise")
    parameters = {"ready_window": READY_WINDOW, "ready_filter": filter_time, "ready_started": 0.0}
    parameters.update(fit_ready(parameters, events["raw"] - events["edge"], heavy_events["raw"] - heavy_events["edge"],
                                heavy_figures["vref_settle_us"] * 1e-6))
    parameters["ready_started"] = 1 - math.exp(-handoff / parameters["tau_wake"])
    return {**parameters, "idd": figures["idd_ua"] * 1e-6, "ipd": figures["ipd_na"] * 1e-9}


def fit_pole(tau, t_settle):
    """The output pole that, behind the wake pole tau, settles to 1% in t_settle."""
    if not t_settle > settle_time(tau, 1e-15):
        raise ModelError(f"a settling time of {t_settle * 1e6:.3g} us is faster than the wake pole alone")
    low, high = 1e-15, t_settle
    for _ in range(200):
        rc = math.sqrt(low * high)
        if settle_time(tau, rc) < t_settle:
            low = rc
        else:
            high = rc
    return math.sqrt(low * high)


def fit_ready(parameters, t_light, t_heavy, settle_heavy):
    """The wake pole, the output pole and the overdrive that put the model's window entry at t_light into
    2 pF and at t_heavy into 10 pF, and VREF's 1% settling into 10 pF at settle_heavy, after the EN edge.

    For each wake pole the output pole follows from the settling and the overdrive from the 10 pF entry. The
    wake pole is then searched on a grid for the 2 pF entry and refined by halving.
    """
    def miss(log_tau):
        tau = math.exp(log_tau)
        trial = dict(parameters, tau_wake=tau, overdrive=0.0)
        try:
            trial["r_out"] = fit_pole(tau, settle_heavy) / HEAVY_LOAD_F
            trial["overdrive"] = fit_overdrive(trial, t_heavy)
        except ModelError:
            return None, trial
        return window_time(trial, LOAD_F) - t_light, trial

    low = math.log(TAU_WAKE_RANGE[0])
    high = math.log(min(TAU_WAKE_RANGE[1], settle_heavy / math.log(1 / SETTLE_BAND)))
    grid = [low + k * (high - low) / 120 for k in range(121)]
    misses = [miss(log_tau)[0] for log_tau in grid]
    for k in range(120):
        if misses[k] is not None and misses[k + 1] is not None and misses[k] <= 0 <= misses[k + 1]:
            low, high = grid[k], grid[k + 1]
            break
    else:
        raise ModelError(f"no wake pole puts the window at {t_light * 1e6:.3g} us into 2 pF and "
                         f"{t_heavy * 1e6:.3g} us into 10 pF with VREF settled at {settle_heavy * 1e6:.3g} us")
    for _ in range(60):
        middle = (low + high) / 2
        if miss(middle)[0] < 0:
            low = middle
        else:
            high = middle
    trial = miss((low + high) / 2)[1]
    return {name: trial[name] for name in ("tau_wake", "r_out", "overdrive")}


def fit_overdrive(parameters, t_window, load=HEAVY_LOAD_F):
    """The overdrive that puts the model's window entry into load at t_window after the EN edge."""
    low, high = OVERDRIVE_RANGE
    entry = lambda gain: window_time(dict(parameters, overdrive=gain), load)
    if not entry(low) <= t_window <= entry(high):
        raise ModelError(f"no overdrive from {low:g} to {high:g} puts the window at {t_window * 1e6:.3g} us: "
                         f"{entry(low) * 1e6:.3g} to {entry(high) * 1e6:.3g} us")
    for _ in range(100):
        middle = (low + high) / 2
        if entry(middle) < t_window:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def window_time(parameters, load):
    """When VREF enters the model's window for good after an EN edge, with the hand-off past.

    The core's value rises as w = 1 - exp(-t / tau_wake) of the final value and VREF follows it through
    r_out times the load, so VREF's lag behind the core is l = rc (exp(-t / tau) - exp(-t / rc)) / (tau - rc).
    The replica is w + g l and leads VREF by (1 + g) l, so the window holds once (1 + g) l < s (w + g l),
    s the window's half-width. Past the lag's peak l falls and w rises, so that point is found by halving.
    """
    p = parameters
    tau, rc, gain, share = p["tau_wake"], p["r_out"] * load, p["overdrive"], p["ready_window"]
    if abs(tau - rc) < 1e-6 * max(tau, rc):
        tau = rc * (1 + 1e-6)
    lag = lambda t: rc * (math.exp(-t / tau) - math.exp(-t / rc)) / (tau - rc)
    outside = lambda t: (1 + gain) * lag(t) > share * (1 - math.exp(-t / tau) + gain * lag(t))
    peak = math.log(tau / rc) * tau * rc / (tau - rc)
    if not outside(peak):
        inside = 0.0
    else:
        low, high = peak, peak + 200 * (tau + rc)
        for _ in range(100):
            middle = (low + high) / 2
            if outside(middle):
                low = middle
            else:
                high = middle
        inside = high
    return max(inside, -tau * math.log(1 - p["ready_started"]))


def ready_time(parameters, load):
    """When the model's READY rises after an EN edge: ready_filter after the window holds."""
    return window_time(parameters, load) + parameters["ready_filter"]


def wake_time(parameters, load):
    """The model's wake-up time into load: the later of VREF inside 1% for good and READY's rise."""
    return max(settle_time(parameters["tau_wake"], parameters["r_out"] * load), ready_time(parameters, load))


# SUPPLY TRANSFER

def read_transfer(path):
    """Frequency (Hz) and the complex transfer from VDD to VREF, from an AC run's wrdata of v(vref)."""
    if not Path(path).is_file():
        raise ModelError(f"the supply rejection run wrote no {Path(path).name}")
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            raise ModelError(f"garbled line in {Path(path).name}: {line.strip()}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"garbled line in {Path(path).name}: {line.strip()}")
        rows.append(values)
    low, high = TRANSFER_BAND
    band = [(f, complex(re, im)) for f, re, im in rows if low * 0.999 <= f <= high * 1.001]
    if len(band) < FEWEST_FREQUENCIES:
        raise ModelError(f"the supply rejection run gave {len(band)} frequencies from {low:g} to {high:g} Hz")
    return [f for f, _ in band], [h for _, h in band]


def supply_transfer(parameters, frequency, load=LOAD_F):
    """The model's transfer from VDD to VREF with load on VREF."""
    p = parameters
    s = 2j * math.pi * frequency
    return ((p["line"] + p["supply_high"] * s * p["tau_supply"]) / (1 + s * p["tau_supply"])
            / (1 + s * p["r_out"] * load))


def fit_supply(frequencies, transfer, r_out, load=LOAD_F):
    """line, supply_high and tau_supply of the model's supply transfer, fitted to the measured one.

    line is the transfer at the lowest frequency, which must be real and positive. The pole and the high
    term are fitted to the magnitude alone, as the squared error of its logarithm weighted by the measured
    magnitude squared, so that the band where VREF moves most counts most. The macro's transfer peaks
    near the loop's crossover with a phase that one pole-zero pair cannot follow, and a complex fit there
    halved the peak and the step.
    """
    rc = r_out * load
    first = transfer[0]
    if not first.real > 0 or abs(first.imag) > 0.05 * first.real:
        raise ModelError(f"the supply transfer at {frequencies[0]:g} Hz is {first:.3g}, not a positive line term")
    line = first.real
    top = max(abs(h) for h in transfer)
    points = [(2j * math.pi * f, math.log(abs(h)), (abs(h) / top) ** 2) for f, h in zip(frequencies, transfer)]

    def error(log_tau, log_high):
        tau, high = math.exp(log_tau), math.exp(log_high)
        return sum(weight * (math.log(abs((line + high * s * tau) / ((1 + s * tau) * (1 + s * rc)))) - measured) ** 2
                   for s, measured, weight in points)

    taus = [math.log(TAU_SUPPLY_RANGE[0]) + k * math.log(TAU_SUPPLY_RANGE[1] / TAU_SUPPLY_RANGE[0]) / 120
            for k in range(121)]
    highs = [math.log(HIGH_RANGE[0]) + k * math.log(HIGH_RANGE[1] / HIGH_RANGE[0]) / 80 for k in range(81)]
    best = min(((error(t, h), i, j) for i, t in enumerate(taus) for j, h in enumerate(highs)))
    _, i, j = best
    if i in (0, len(taus) - 1) or j in (0, len(highs) - 1):
        raise ModelError("the supply transfer's fit lies at the edge of its search: "
                         f"pole {math.exp(taus[i]):.3g} s, high {math.exp(highs[j]):.3g}")

    point = simplex(lambda x: error(*x), (taus[i], highs[j]), (taus[1] - taus[0], highs[1] - highs[0]))
    return {"line": line, "supply_high": math.exp(point[1]), "tau_supply": math.exp(point[0])}


def simplex(function, start, steps, rounds=400):
    """Nelder and Mead's downhill simplex in two dimensions, from start with the given first steps."""
    points = [list(start), [start[0] + steps[0], start[1]], [start[0], start[1] + steps[1]]]
    values = [function(x) for x in points]
    for _ in range(rounds):
        order = sorted(range(3), key=values.__getitem__)
        points, values = [points[k] for k in order], [values[k] for k in order]
        centre = [(points[0][axis] + points[1][axis]) / 2 for axis in (0, 1)]
        toward = lambda share: [centre[axis] + share * (points[2][axis] - centre[axis]) for axis in (0, 1)]
        reflected = toward(-1)
        value = function(reflected)
        if value < values[0]:
            expanded = toward(-2)
            grown = function(expanded)
            points[2], values[2] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[1]:
            points[2], values[2] = reflected, value
        else:
            contracted = toward(0.5)
            shrunk = function(contracted)
            if shrunk < values[2]:
                points[2], values[2] = contracted, shrunk
            else:
                for k in (1, 2):
                    points[k] = [(points[0][axis] + points[k][axis]) / 2 for axis in (0, 1)]
                    values[k] = function(points[k])
    return points[min(range(3), key=values.__getitem__)]


# SUPPLY STEP

def step_supply(vdd):
    """The corner's supply and the 60 mV step towards the inside of the supply range."""
    return vdd + (STEP_V if vdd <= sum(SUPPLY_RANGE) / 2 else -STEP_V)


def read_waves(path, names):
    """Time and the named columns of a transient's wrdata with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise ModelError(f"the transient wrote no {Path(path).name}")
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ModelError(f"{Path(path).name} is empty")
    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if missing:
        raise ModelError(f"{Path(path).name} holds no " + ", ".join(missing))
    columns = {name: [] for name in header}
    for line in lines[1:]:
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            raise ModelError(f"garbled line in {Path(path).name}: {line.strip()}")
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"garbled line in {Path(path).name}: {line.strip()}")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 10:
        raise ModelError(f"{Path(path).name} holds {len(columns['time'])} time points")
    return {name: columns[name] for name in ("time", *names)}


def window_mean(time, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule."""
    area = span = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        width = time[k] - time[k - 1]
        at = lambda t: values[k - 1] + (values[k] - values[k - 1]) * (t - time[k - 1]) / width
        area += (at(left) + at(right)) / 2 * (right - left)
        span += right - left
    if not span > 0.99 * (stop - start):
        raise ModelError(f"no samples from {start * 1e6:g} to {stop * 1e6:g} us")
    return area / span


def step_error_pct(time, vref, start, stop):
    """Worst VREF error (%) from start to stop against its mean over the 2 us before start.

    The 2 us before that must agree within STEP_SETTLED, so that a wake-up still settling fails.
    """
    before = window_mean(time, vref, start - 2e-6, start)
    earlier = window_mean(time, vref, start - 4e-6, start - 2e-6)
    if not before > STARTED:
        raise ModelError(f"VREF sat at {before:.4g} V before the step")
    if abs(before - earlier) > STEP_SETTLED * before:
        raise ModelError(f"VREF had not settled before the step: it moved {(before - earlier) * 1e6:.0f} uV")
    if not time[-1] >= stop * (1 - 1e-6):
        raise ModelError(f"the run ended at {time[-1] * 1e6:g} us, before {stop * 1e6:g} us")
    worst = max(abs(v - before) for t, v in zip(time, vref) if start <= t <= stop)
    return 100 * worst / before


def worst_difference(model, transistors):
    """Absolute difference of two figures, and 999 where either side holds a failing value."""
    for value in (model, transistors):
        if not math.isfinite(value) or abs(value) >= 998:
            return 999.0
    return abs(model - transistors)


def error_mv(model, transistors):
    """Largest difference in VREF between the model and the transistors over their common temperatures."""
    if set(model) != set(transistors):
        raise ModelError("the model and the transistors were run at different temperatures")
    return 1e3 * max(abs(model[t] - transistors[t]) for t in transistors)


# DECKS

MACRO = """vmacro VDD 0 {supply}
vground VSS 0 0
ven ENN 0 pwl(0 {{vdd}} {edge}u {{vdd}} {edge_end}u 0)
xdrive EN ENN VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS {load:g}
xload READYB READY VDD VSS sg13g2_inv_1
"""


def macro(edge, supply="{vdd}", load=LOAD_F):
    return MACRO.format(supply=supply, edge=edge, edge_end=edge + 0.002, load=load)


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {ROOT / 'netlist' / 'plumbvref.sp'}\n"


def temperature_deck(header, netlist, temperatures):
    """Each temperature is its own wake-up from zero, read over the last 2 us of 40 us as in the tempco bench."""
    return ("plumbvref model fit, VREF and Q1's Vbe against temperature\n" + includes(header, netlist)
            + macro(1.5, supply="pwl(0 0 1u {vdd})") + f"""
.control
set num_threads=1
save v(vref) v(xdut.va)
foreach t {' '.join(f'{t:g}' for t in temperatures)}
  option temp = $t
  tran {MAX_STEP} 40u uic
  let last = time ge 38u
  let before = (time ge 36u) * (time lt 38u)
  let vref = mean(v(vref) * last) / mean(last)
  let va = mean(v(xdut.va) * last) / mean(last)
  let drift = abs(vref - mean(v(vref) * before) / mean(before))
  echo "point $t $&vref $&va $&drift"
  destroy
end
.endc
.end
""")


def wake_measure(setup, data=None):
    """A 70 us wake-up from an EN edge at 10 us, measured as the wake bench does, after the control lines setup.

    With data, the macro's wake signals are also written to that file.
    """
    signals = " ".join(WAKE_SIGNALS)
    saved = f"save {signals} i(vmacro)" if data else "save v(vdd) v(en) v(vref) v(ready) i(vmacro)"
    written = f"set wr_singlescale\nset wr_vecnames\nwrdata {data} {signals}\n" if data else ""
    return f"""
.control
{setup}{saved}
tran {MAX_STEP} 70u
{written}let vhigh = v(en) gt (vecmax(v(vdd)) / 2)
let tedge = vecmin(vhigh * time + (1 - vhigh) * 1)
set edge = "$&tedge"
set readyfrom = "$&tedge"
set powerdown = 1
.endc
.include {ROOT / 'bench' / 'settle.inc'}
.control
* tsettle and tedge are left by the settling measure.
let vrefsettle = 1e6 * (tsettle - tedge)
echo "vref_settle_us = $&vrefsettle"
.endc
.end
"""


def wake_deck(header, netlist, data, load=LOAD_F):
    return ("plumbvref model fit, wake-up\n" + includes(header, netlist) + macro(10, load=load)
            + wake_measure("set num_threads=1\n", data))


def supply_deck(header, netlist):
    """The supply rejection from VDD to VREF into 2 pF, on an operating point handed back from a wake-up.

    The deck must run as run.sp in a folder of its own, because the handback includes run.sp again, and
    its title is a comment, because in that second reading it is an ordinary line.
    """
    low, high = TRANSFER_BAND
    return ("* plumbvref model fit, supply transfer\n" + includes(header, netlist) + f"""vmacro VDD 0 dc {{vdd}} ac 1 pwl(0 0 1u {{vdd}})
vground VSS 0 0
vwake WAKE 0 dc 0 pwl(0 0 1u {{vdd}} 4u {{vdd}} 4.002u 0)
xdrive EN WAKE VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS {LOAD_F:g}
xload READYB READY VDD VSS sg13g2_inv_1
.options klu

.control
set num_threads=1
if $?handback

  * OPERATING POINT PASS
  * Newton and gmin stepping only from the handed-back nodesets, so a failed solve writes no data.
  reset
  optran 1 1 0 0 1u 0
  op
  if $sim_status = 0
    let drift = abs(v(vref) - $vrefend)
    let started = v(vref) gt {STARTED}
    if (drift lt 100u) and (started gt 0)
      ac dec 20 {low:g} {high:g}
      if $sim_status = 0
        set wr_singlescale
        set wr_vecnames
        let transfer_real = real(v(vref))
        let transfer_imag = imag(v(vref))
        wrdata supply.data transfer_real transfer_imag
      end
    end
  end

else

  * TRANSIENT PASS
  set handback
  optran 1 1 1 0 1u 0
  save v(vref)
  tran {MAX_STEP} 50u uic
  if $sim_status = 0
    let last = length(time) - 1
    let vrefend = v(vref)[last]
    set vrefend = "$&vrefend"
.include {ROOT / 'bench' / 'handback.inc'}
  end

end
.endc
.end
""")


def step_measure(setup, data):
    """A wake-up, then the supply step and its return, written to the file data."""
    stop = STEP_START + 2 * STEP_EDGE + 2 * STEP_HOLD
    return f"""
.control
{setup}save v(vdd) v(vref) v(ready)
tran {MAX_STEP} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {data} v(vdd) v(vref) v(ready)
.endc
.end
"""


def step_source(vdd):
    other = step_supply(vdd)
    up, high = STEP_START + STEP_EDGE, STEP_START + STEP_EDGE + STEP_HOLD
    down = high + STEP_EDGE
    return f"pwl(0 {vdd} {STEP_START:.6g} {vdd} {up:.6g} {other:.6g} {high:.6g} {other:.6g} {down:.6g} {vdd})"


def step_window():
    return STEP_START, STEP_START + 2 * STEP_EDGE + 2 * STEP_HOLD


def step_deck(header, netlist, vdd):
    return ("plumbvref model fit, supply step\n" + includes(header, netlist) + macro(10, supply=step_source(vdd))
            + step_measure("set num_threads=1\n", "step.data"))


def model_instance(parameters, supply, enable=None, load=LOAD_F):
    """The model with load on VREF, fed from supply, with EN from the source enable or else tied to VDD."""
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    enable_line = f"ven EN 0 {enable}\n" if enable is not None else ""
    return f""".model macro plumbvref {values}
nmacro VDD VSS {'EN' if enable is not None else 'VDD'} VREF READY macro
vmacro VDD 0 {supply}
vground VSS 0 0
{enable_line}cload VREF VSS {load:g}
rready READY VSS 1meg
"""


def model_deck(osdi, vdd, parameters, temperatures):
    return "plumbvref model against temperature\n" + model_instance(parameters, vdd, vdd) + f"""
.control
pre_osdi {osdi}
foreach t {' '.join(f'{t:g}' for t in temperatures)}
  option temp = $t
  op
  echo "point $t $&v(vref) 0 0"
end
.endc
.end
"""


MODEL_ENABLE = "pwl(0 0 10u 0 10.002u {vdd})"


def model_wake_deck(osdi, vdd, temperature, parameters, load=LOAD_F):
    return ("plumbvref model wake-up\n" + model_instance(parameters, vdd, MODEL_ENABLE.format(vdd=vdd), load)
            + wake_measure(f"pre_osdi {osdi}\noption temp = {temperature}\n"))


def model_step_deck(osdi, vdd, temperature, parameters):
    return ("plumbvref model supply step\n"
            + model_instance(parameters, step_source(vdd), MODEL_ENABLE.format(vdd=vdd))
            + step_measure(f"pre_osdi {osdi}\noption temp = {temperature}\n", "model_step.data"))


def model_supply_deck(osdi, vdd, temperature, parameters):
    """The model's own supply transfer into 2 pF, written to model_supply.data as the transistors' is."""
    low, high = TRANSFER_BAND
    instance = model_instance(parameters, f"dc {vdd} ac 1", vdd)
    return "plumbvref model supply transfer\n" + instance + f"""
.control
pre_osdi {osdi}
option temp = {temperature}
ac dec 20 {low:g} {high:g}
set wr_singlescale
set wr_vecnames
let transfer_real = real(v(vref))
let transfer_imag = imag(v(vref))
wrdata model_supply.data transfer_real transfer_imag
.endc
.end
"""


# RUNS

def run_ngspice(folder, name, deck):
    path = (folder / f"{name}.sp").resolve()
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"ngspice stopped on {name}.sp with exit code {run.returncode}; see {name}.log")
    return run.stdout


def compile_model(folder):
    osdi = folder / "plumbvref.osdi"
    run = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not osdi.is_file():
        raise ModelError("OpenVAF did not compile the model; see openvaf.log")
    return osdi


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        raise ModelError(f"the command needs signoff's environment: {missing}")

    # TRANSISTORS
    fit_points = read_points(run_ngspice(folder, "fit", temperature_deck(header, netlist, FIT_TEMPERATURES)),
                             FIT_TEMPERATURES)
    wake_names = ("vref_settle_us", "t_wake_us", "idd_ua", "ipd_na")
    wake = read_figures(run_ngspice(folder, "wake", wake_deck(header, netlist, "wake.data")), wake_names)
    events = wake_events(read_waves(folder / "wake.data", WAKE_SIGNALS))
    heavy = read_figures(run_ngspice(folder, "wake_10p", wake_deck(header, netlist, "wake_10p.data", HEAVY_LOAD_F)),
                         wake_names)
    heavy_events = wake_events(read_waves(folder / "wake_10p.data", WAKE_SIGNALS))
    supply_folder = folder / "supply"
    supply_folder.mkdir(exist_ok=True)
    run_ngspice(supply_folder, "run", supply_deck(header, netlist))
    frequencies, transfer = read_transfer(supply_folder / "supply.data")
    run_ngspice(folder, "step", step_deck(header, netlist, vdd))
    start, stop = step_window()
    waves = read_waves(folder / "step.data", ("v(vref)",))
    step = step_error_pct(waves["time"], waves["v(vref)"], start, stop)
    sweep_points = read_points(run_ngspice(folder, "sweep", temperature_deck(header, netlist, SWEEP_TEMPERATURES)),
                               SWEEP_TEMPERATURES)
    transistors = {t: value[0] for t, value in {**fit_points, **sweep_points}.items()}

    # FIT
    parameters = {**fit_core(fit_points), **fit_wake(wake, heavy, events, heavy_events), "v_nominal": vdd}
    parameters.update(fit_supply(frequencies, transfer, parameters["r_out"]))
    (folder / "parameters.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

    # MODEL
    osdi = compile_model(folder)
    temperatures = FIT_TEMPERATURES + SWEEP_TEMPERATURES
    model = {t: value[0] for t, value in
             read_points(run_ngspice(folder, "model", model_deck(osdi, vdd, parameters, temperatures)),
                         temperatures).items()}
    model_wake = read_figures(run_ngspice(folder, "model_wake", model_wake_deck(osdi, vdd, temperature, parameters)),
                              ("vref_settle_us", "t_wake_us"))
    model_heavy = read_figures(run_ngspice(folder, "model_wake_10p",
                                           model_wake_deck(osdi, vdd, temperature, parameters, HEAVY_LOAD_F)),
                               ("vref_settle_us", "t_wake_us"))
    run_ngspice(folder, "model_step", model_step_deck(osdi, vdd, temperature, parameters))
    waves = read_waves(folder / "model_step.data", ("v(vref)",))
    model_step = step_error_pct(waves["time"], waves["v(vref)"], start, stop)

    print(f"error_mv = {error_mv(model, transistors):.6g}")
    for name in ("vbe_room", "ptat_room", "ptat_slope", "tau_wake", "r_out", "line", "supply_high", "tau_supply",
                 "ready_filter", "ready_started", "overdrive"):
        print(f"{name} = {parameters[name]:.6g}")
    for name, load, found in (("2p", LOAD_F, events), ("10p", HEAVY_LOAD_F, heavy_events)):
        print(f"t_handoff_{name}_us = {1e6 * (found['handoff'] - found['edge']):.6g}")
        print(f"t_raw_{name}_us = {1e6 * (found['raw'] - found['edge']):.6g}")
        print(f"model_t_window_{name}_us = {1e6 * window_time(parameters, load):.6g}")
        print(f"t_ready_{name}_us = {1e6 * (found['ready'] - found['edge']):.6g}")
    print(f"vref_settle_2p_us = {wake['vref_settle_us']:.6g}")
    print(f"model_vref_settle_2p_us = {model_wake['vref_settle_us']:.6g}")
    print(f"vref_settle_10p_us = {heavy['vref_settle_us']:.6g}")
    print(f"model_vref_settle_10p_us = {model_heavy['vref_settle_us']:.6g}")
    print(f"t_wake_2p_us = {wake['t_wake_us']:.6g}")
    print(f"model_t_wake_2p_us = {model_wake['t_wake_us']:.6g}")
    print(f"t_wake_10p_us = {heavy['t_wake_us']:.6g}")
    print(f"model_t_wake_10p_us = {model_heavy['t_wake_us']:.6g}")
    print(f"step_err_pct = {step:.6g}")
    print(f"model_step_err_pct = {model_step:.6g}")
    print(f"model_wake_2p_us = {worst_difference(model_wake['t_wake_us'], wake['t_wake_us']):.6g}")
    print(f"model_wake_10p_us = {worst_difference(model_heavy['t_wake_us'], heavy['t_wake_us']):.6g}")
    print(f"model_step_pp = {worst_difference(model_step, step):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
