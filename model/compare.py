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
LOAD_SINK = 10e-9      # A, on VREF in the run for the source resistance
SETTLE_BAND = 0.01
READY_WINDOW = 0.005   # the model's default ready_window
DRIFT_LIMIT = 20e-6    # V over the last 2 us of a settled reading, as in the tempco bench
STARTED = 0.3          # V, below which VREF sits at the core's zero-current state, as in the dc bench

PARAMETER_NAMES = ("vbe_cold", "vbe_room", "vbe_hot", "t_cold", "t_room", "t_hot", "ptat_room", "ptat_slope",
                   "bridge", "tau_wake", "tau_ready", "r_out", "idd", "ipd", "v_nominal")

POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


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


def output_resistance(vref, loaded, sink=LOAD_SINK):
    """The source resistance at VREF from the drop that a DC sink causes."""
    resistance = (vref - loaded) / sink
    if not 1e3 < resistance < 1e8:
        raise ModelError(f"a {sink * 1e9:g} nA sink moved VREF by {(vref - loaded) * 1e3:.4g} mV")
    return resistance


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


def fit_tau(t_settle, rc):
    """The wake pole that, behind the output's rc, settles to 1% in t_settle."""
    if not t_settle > settle_time(1e-12, rc):
        raise ModelError(f"a settling time of {t_settle * 1e6:.3g} us is faster than the output's rc alone")
    low, high = 1e-12, t_settle
    for _ in range(200):
        tau = math.sqrt(low * high)
        if settle_time(tau, rc) < t_settle:
            low = tau
        else:
            high = tau
    return math.sqrt(low * high)


def fit_wake(figures, r_out, load=LOAD_F):
    """tau_wake from VREF's own 1% settling, tau_ready from READY's later rise, and the supply currents.

    The model's flag starts when VREF enters READY_WINDOW and rises through half way tau_ready ln 2 later,
    so tau_ready puts READY's rise at the macro's wake-up time.
    """
    for name in ("vref_settle_us", "t_wake_us"):
        if not 0 < figures[name] < 100:
            raise ModelError(f"the wake-up did not settle: {name} = {figures[name]}")
    tau = fit_tau(figures["vref_settle_us"] * 1e-6, r_out * load)
    t_window = settle_time(tau, r_out * load, READY_WINDOW)
    t_ready = max(figures["t_wake_us"] * 1e-6 - t_window, 0.0)
    return {"tau_wake": tau, "tau_ready": max(t_ready / math.log(2), 1e-9),
            "r_out": r_out, "idd": figures["idd_ua"] * 1e-6, "ipd": figures["ipd_na"] * 1e-9}


def error_mv(model, transistors):
    """Largest difference in VREF between the model and the transistors over their common temperatures."""
    if set(model) != set(transistors):
        raise ModelError("the model and the transistors were run at different temperatures")
    return 1e3 * max(abs(model[t] - transistors[t]) for t in transistors)


# DECKS

MACRO = """vmacro VDD 0 {{vdd}}
vground VSS 0 0
ven ENN 0 pwl(0 {{vdd}} {edge}u {{vdd}} {edge_end}u 0)
xdrive EN ENN VDD VSS sg13g2_inv_1
xdut VDD VSS EN VREF READY plumbvref
cload VREF VSS 2p
xload READYB READY VDD VSS sg13g2_inv_1
"""


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {ROOT / 'netlist' / 'plumbvref.sp'}\n"


def temperature_deck(header, netlist, temperatures, sink=None):
    """Each temperature is its own wake-up, read over the last 2 us of 40 us as in the tempco bench.

    A sink (A) loads VREF with a DC current, for the source resistance.
    """
    load = f"isink VREF VSS {sink:g}\n" if sink else ""
    return ("plumbvref model fit, VREF and Q1's Vbe against temperature\n" + includes(header, netlist)
            + MACRO.format(edge=0.5, edge_end=0.502) + load + f"""
.control
set num_threads=1
save v(vref) v(xdut.va)
foreach t {' '.join(f'{t:g}' for t in temperatures)}
  option temp = $t
  tran 10n 40u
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


def wake_measure(setup):
    """A 70 us wake-up from an EN edge at 10 us, measured as the wake bench does, after the control lines setup."""
    return f"""
.control
{setup}save v(vdd) v(en) v(vref) v(ready) i(vmacro)
tran 10n 70u
let vhigh = v(en) gt (vecmax(v(vdd)) / 2)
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


def wake_deck(header, netlist):
    return ("plumbvref model fit, wake-up\n" + includes(header, netlist) + MACRO.format(edge=10, edge_end=10.002)
            + wake_measure("set num_threads=1\n"))


def model_instance(parameters, supply, enable=None):
    """The model with 2 pF on VREF, fed from supply, with EN from the source enable or else tied to VDD."""
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    enable_line = f"ven EN 0 {enable}\n" if enable is not None else ""
    return f""".model macro plumbvref {values}
nmacro VDD VSS {'EN' if enable is not None else 'VDD'} VREF READY macro
vmacro VDD 0 {supply}
vground VSS 0 0
{enable_line}cload VREF VSS 2p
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


def model_wake_deck(osdi, vdd, temperature, parameters):
    enable = f"pwl(0 0 10u 0 10.002u {vdd})"
    return ("plumbvref model wake-up\n" + model_instance(parameters, vdd, enable)
            + wake_measure(f"pre_osdi {osdi}\noption temp = {temperature}\n"))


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
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        raise ModelError(f"the command needs signoff's environment: {missing}")

    # TRANSISTORS
    fit_points = read_points(run_ngspice(folder, "fit", temperature_deck(header, netlist, FIT_TEMPERATURES)),
                             FIT_TEMPERATURES)
    room = FIT_TEMPERATURES[1]
    loaded = read_points(run_ngspice(folder, "load", temperature_deck(header, netlist, (room,), LOAD_SINK)),
                         (room,))
    r_out = output_resistance(fit_points[room][0], loaded[room][0])
    wake = read_figures(run_ngspice(folder, "wake", wake_deck(header, netlist)),
                        ("vref_settle_us", "t_wake_us", "idd_ua", "ipd_na"))
    sweep_points = read_points(run_ngspice(folder, "sweep", temperature_deck(header, netlist, SWEEP_TEMPERATURES)),
                               SWEEP_TEMPERATURES)
    transistors = {t: value[0] for t, value in {**fit_points, **sweep_points}.items()}

    # FIT
    parameters = {**fit_core(fit_points), **fit_wake(wake, r_out), "v_nominal": vdd}
    (folder / "parameters.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

    # MODEL
    osdi = compile_model(folder)
    temperatures = FIT_TEMPERATURES + SWEEP_TEMPERATURES
    model = {t: value[0] for t, value in
             read_points(run_ngspice(folder, "model", model_deck(osdi, vdd, parameters, temperatures)),
                         temperatures).items()}

    model_wake = read_figures(run_ngspice(folder, "model_wake", model_wake_deck(osdi, vdd, temperature, parameters)),
                              ("vref_settle_us", "t_wake_us"))

    for name in ("vbe_room", "ptat_room", "ptat_slope", "tau_wake", "tau_ready", "r_out"):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"t_wake_us = {wake['t_wake_us']:.6g}")
    print(f"model_t_wake_us = {model_wake['t_wake_us']:.6g}")
    print(f"error_mv = {error_mv(model, transistors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
