import argparse
import datetime
import math
import sys
from pathlib import Path

import compare
from compare import ModelError

CORNERS = ("typ", "slow", "fast", "slow_hot", "fast_cold")
CORNER_CONDITIONS = {"typ": (1.2, 27.0), "slow": (1.1, -20.0), "fast": (1.32, 85.0),
                     "slow_hot": (1.1, 85.0), "fast_cold": (1.32, -20.0)}
RAMPS = (1e-6, 10e-6, 100e-6, 1e-3, 10e-3)
DIP_FLOORS = (1.05, 1.0, 0.9, 0.75, 0.5)
DIP_LENGTHS = (2e-6, 20e-6, 200e-6)
DIP_EDGE = 1e-6
RAMP_FIGURES = ("started", "t_wake_us", "vref_err_at_ready_pct", "vref_final")
DIP_FIGURES = ("vref_fall_pct", "vref_rise_pct", "ready_low_us", "ready_fell", "ready_err_max_pct")
DIP_START = 40e-6

# TRANSISTOR RECORDS
# One dip and one ramp at typ on the transistors (the dip bench with its defaults, the ramp bench with
# tramp = 1 ms), each beside the model's run of the same case.
BESIDE_CORNER = "typ"
BESIDE_DIP = (1.05, 2e-6)
BESIDE_RAMP = 1e-3
BESIDE_RAMP_RUN = "typ_tramp_0.001"


# INPUTS

def read_parameters(path):
    """The model's parameters that the model bench fitted at one corner (parameters.txt of its run folder)."""
    if not path.is_file():
        raise ModelError(f"no fitted parameters at {path}; run the model bench at that corner first")
    parameters = compare.read_figures(path.read_text(), compare.PARAMETER_NAMES)
    if not all(math.isfinite(value) for value in parameters.values()):
        raise ModelError(f"a parameter in {path} is not a number")
    return parameters


def read_run_figure(path, name):
    """One printed figure of a bench's run at one corner (its run.log)."""
    return read_run_figures(path, (name,))[name]


def read_run_figures(path, names):
    if not path.is_file():
        raise ModelError(f"no run log at {path}")
    return compare.read_figures(path.read_text(), names)


def headroom(regulated, vdd_regulating, knee):
    """The headroom that puts the model's 1% drop of VREF at the macro's lowest regulating supply.

    The model's deficit below the supply is knee ln(1 + exp((regulated - vdd + headroom) / knee)).
    """
    deficit = 0.01 * regulated / knee
    if deficit > 30:
        return vdd_regulating - regulated
    return vdd_regulating - regulated + knee * math.log(math.expm1(deficit))


def supply_parameters(parameters, vdd_regulating, temperature, knee=0.01):
    regulated = compare.model_vref(parameters, temperature)
    return {"v_headroom": headroom(regulated, vdd_regulating, knee), "v_knee": knee}


# DECKS

def ramp_deck(osdi, parameters, vdd, temperature, ramp):
    """VDD rises from 0 in ramp with EN tied to it, measured as the ramp bench does."""
    stop = ramp + 60e-6
    supply = f"pwl(0 0 {ramp:.6g} {vdd})"
    return ("plumbvref model, supply ramp\n" + compare.model_instance(parameters, supply) + f"""
.control
pre_osdi {osdi}
option temp = {temperature:g}
save v(vdd) v(vref) v(ready) i(vmacro)
tran {stop / 6000:.6g} {stop:.6g} uic
set edge = {ramp:.6g}
set readyfrom = 0
set powerdown = 0
.endc
.include {compare.ROOT / 'bench' / 'settle.inc'}
.end
""")


def dip_deck(osdi, parameters, vdd, temperature, floor, length):
    """After settling at vdd, the supply drops to floor for length, with 1 us edges, and returns, measured
    as the dip bench measures the transistors."""
    end = DIP_START + 2 * DIP_EDGE + length
    stop = end + 60e-6
    supply = (f"pwl(0 {vdd} {DIP_START:.6g} {vdd} {DIP_START + DIP_EDGE:.6g} {floor} {end - DIP_EDGE:.6g} {floor} "
              f"{end:.6g} {vdd})")
    return ("plumbvref model, supply dip\n" + compare.model_instance(parameters, supply) + f"""
.control
pre_osdi {osdi}
option temp = {temperature:g}
save v(vdd) v(vref) v(ready)
tran 10n {stop:.6g}
set start = {DIP_START:.6g}
.endc
.include {compare.ROOT / 'bench' / 'dip.inc'}
.end
""")


# TABLES

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule]) + "\n"


def ramp_rows(results):
    rows = []
    for (corner, ramp), figures in results.items():
        started = "yes" if figures["started"] > 0.5 else "no"
        length = f"{ramp * 1e3:g} ms" if ramp >= 1e-3 else f"{ramp * 1e6:g} us"
        rows.append((corner, length, started, number(figures["t_wake_us"], "{:.1f}"),
                     number(figures["vref_err_at_ready_pct"], "{:.2f}"), f"{figures['vref_final']:.4f}"))
    return rows


def dip_rows(results):
    rows = []
    for (corner, floor, length), figures in results.items():
        rows.append((corner, f"{floor:.2f} V", f"{length * 1e6:g} us", number(figures["vref_fall_pct"], "{:.2f}"),
                     number(figures["vref_rise_pct"], "{:.2f}"), number(figures["ready_low_us"], "{:.1f}"),
                     number(figures["ready_err_max_pct"], "{:.2f}")))
    return rows


BESIDE_ROWS = (("dip", "VREF fall (%)", "vref_fall_pct", "{:.2f}"), ("dip", "VREF rise (%)", "vref_rise_pct", "{:.2f}"),
               ("dip", "READY low (us)", "ready_low_us", "{:.1f}"),
               ("dip", "Worst VREF error with READY high (%)", "ready_err_max_pct", "{:.2f}"),
               ("ramp", "Started", "started", "{:.0f}"), ("ramp", "Wake-up after the ramp (us)", "t_wake_us", "{:.1f}"),
               ("ramp", "VREF error at READY (%)", "vref_err_at_ready_pct", "{:.2f}"),
               ("ramp", "VREF (V)", "vref_final", "{:.4f}"))


def beside_rows(transistors, model):
    """The transistor and model figures of the dip and the ramp, with their difference (model less
    transistors), and none where either side holds a failing value."""
    rows = []
    for case, label, name, form in BESIDE_ROWS:
        ours, theirs = model[case][name], transistors[case][name]
        failed = max(abs(ours), abs(theirs)) >= 998
        difference = "none" if failed else form.format(ours - theirs)
        rows.append((label, number(theirs, form), number(ours, form), difference))
    return rows


FIT_ROWS = (("Q1's Vbe at -20 C (V)", "vbe_cold", 1, "{:.4f}"), ("Q1's Vbe at 27 C (V)", "vbe_room", 1, "{:.4f}"),
            ("Q1's Vbe at 85 C (V)", "vbe_hot", 1, "{:.4f}"), ("PTAT term at 27 C (V)", "ptat_room", 1, "{:.4f}"),
            ("PTAT slope (uV/K)", "ptat_slope", 1e6, "{:.1f}"), ("Output resistance (kOhm)", "r_out", 1e-3, "{:.0f}"),
            ("Wake pole (us)", "tau_wake", 1e6, "{:.2f}"), ("Line regulation (mV/V)", "line", 1e3, "{:.2f}"),
            ("Supply transfer above the loop (mV/V)", "supply_high", 1e3, "{:.0f}"),
            ("Supply transfer pole (us)", "tau_supply", 1e6, "{:.2f}"), ("Headroom (V)", "v_headroom", 1, "{:.3f}"),
            ("READY window half-width (%)", "ready_window", 1e2, "{:.2f}"),
            ("READY filter (us)", "ready_filter", 1e6, "{:.2f}"), ("Hand-off share", "ready_started", 1, "{:.3f}"),
            ("Overdrive gain", "overdrive", 1, "{:.2f}"))
COMPARISON_ROWS = (("Wake-up into 2 pF, transistors (us)", "t_wake_2p_us", "{:.2f}"),
                   ("Wake-up into 2 pF, model (us)", "model_t_wake_2p_us", "{:.2f}"),
                   ("Wake-up into 10 pF, transistors (us)", "t_wake_10p_us", "{:.2f}"),
                   ("Wake-up into 10 pF, model (us)", "model_t_wake_10p_us", "{:.2f}"),
                   ("60 mV supply step, worst VREF error, transistors (%)", "step_err_pct", "{:.2f}"),
                   ("60 mV supply step, worst VREF error, model (%)", "model_step_err_pct", "{:.2f}"),
                   ("Largest VREF difference, -20 to 85 C (mV)", "error_mv", "{:.3f}"))


def fit_rows(fitted, compared):
    rows = [(label, *(form.format(fitted[corner][name] * scale) for corner in CORNERS))
            for label, name, scale, form in FIT_ROWS]
    rows += [(label, *(form.format(compared[corner][name]) for corner in CORNERS))
             for label, name, form in COMPARISON_ROWS]
    return rows


def number(value, form):
    return "none" if value >= 998 else form.format(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long supply-ramp and supply-dip records on the model.")
    parser.add_argument("--runs", type=Path, required=True, help="signoff sim out folder of the model and brownout benches")
    parser.add_argument("--dip", type=Path, required=True, help="signoff sim out folder of the dip bench at typ")
    parser.add_argument("--ramp", type=Path, required=True, help="signoff sim out folder of the ramp bench at typ, tramp = 1 ms")
    parser.add_argument("--out", type=Path, required=True, help="reStructuredText file to write")
    parser.add_argument("--work", type=Path, required=True, help="folder for the model's decks and logs")
    parser.add_argument("--command", default="make records", help="the command named in the output")
    arguments = parser.parse_args(argv)
    arguments.work = arguments.work.resolve()
    arguments.work.mkdir(parents=True, exist_ok=True)
    osdi = compare.compile_model(arguments.work)

    ramps, dips, fitted, compared = {}, {}, {}, {}
    for corner in CORNERS:
        vdd, temperature = CORNER_CONDITIONS[corner]
        runs = arguments.runs / "spec"
        parameters = read_parameters(runs / "model" / corner / "parameters.txt")
        lowest = read_run_figure(runs / "brownout" / corner / "run.log", "vdd_regulating_v")
        parameters.update(supply_parameters(parameters, lowest, temperature))
        fitted[corner] = parameters
        compared[corner] = read_run_figures(runs / "model" / corner / "command.log",
                                            [name for _, name, _ in COMPARISON_ROWS])
        for ramp in RAMPS:
            name = f"ramp_{corner}_{ramp:g}"
            text = compare.run_ngspice(arguments.work, name, ramp_deck(osdi, parameters, vdd, temperature, ramp))
            ramps[corner, ramp] = compare.read_figures(text, RAMP_FIGURES)
        for floor in DIP_FLOORS:
            for length in DIP_LENGTHS:
                name = f"dip_{corner}_{floor:g}_{length:g}"
                deck = dip_deck(osdi, parameters, vdd, temperature, floor, length)
                dips[corner, floor, length] = compare.read_figures(compare.run_ngspice(arguments.work, name, deck),
                                                                   DIP_FIGURES)

    transistors = {"dip": read_run_figures(arguments.dip / "spec" / "dip" / BESIDE_CORNER / "run.log", DIP_FIGURES),
                   "ramp": read_run_figures(arguments.ramp / "spec" / "ramp" / BESIDE_RAMP_RUN / "run.log",
                                            RAMP_FIGURES)}
    model = {"dip": dips[(BESIDE_CORNER, *BESIDE_DIP)], "ramp": ramps[BESIDE_CORNER, BESIDE_RAMP]}

    today = datetime.date.today().isoformat()
    text = (f".. Generated by model/records.py through `{arguments.command}` on {today}; do not edit.\n\n"
            f"The model fitted at each corner (`{arguments.command}`, {today}), and its comparison with the "
            "transistors.\n\n"
            + rst_table(("Parameter", *CORNERS), fit_rows(fitted, compared)) + "\n"
            f"Supply ramps on the model, EN tied to VDD (`{arguments.command}`, {today}). The wake-up time runs from "
            "the end of the ramp, and is 0 where READY was high before the ramp ended. Started means VREF within 1% "
            "and READY high 20 us after the end of the ramp.\n\n"
            + rst_table(("Corner", "Ramp", "Started", "Wake-up (us)", "VREF error at READY (%)", "VREF (V)"),
                        ramp_rows(ramps))
            + f"\nSupply dips on the model from the corner's supply, with 1 us edges (`{arguments.command}`, {today}). "
            "The fall and rise are VREF's largest excursions below and above its value before the dip, READY low is "
            "the time READY spends low from the start of the dip, and the error is the worst VREF error while READY "
            "is high from then on (none where READY did not come back).\n\n"
            + rst_table(("Corner", "Floor", "Length", "Fall (%)", "Rise (%)", "READY low (us)",
                         "Error with READY (%)"), dip_rows(dips))
            + f"\nThe dip to {BESIDE_DIP[0]:g} V for {BESIDE_DIP[1] * 1e6:g} us and the {BESIDE_RAMP * 1e3:g} ms ramp at "
            f"{BESIDE_CORNER} on the transistors (E, `{arguments.command}`, {today}) beside the model (M), measured "
            "alike. The difference is the model's figure less the transistors'.\n\n"
            + rst_table(("Figure", "Transistors", "Model", "Difference"), beside_rows(transistors, model)))
    arguments.out.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
