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
DIP_FIGURES = ("t_wake_us", "vref_settle_us", "ready_fell", "ready_err_max_pct", "vref_dip_pct")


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


def supply_parameters(parameters, line_mv_per_v, vdd_regulating, temperature, knee=0.01):
    regulated = compare.model_vref(parameters, temperature)
    return {"line": line_mv_per_v * 1e-3, "v_headroom": headroom(regulated, vdd_regulating, knee), "v_knee": knee}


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
    """After settling at vdd, the supply drops to floor for length, with 1 us edges, and returns."""
    start = 40e-6
    end = start + 2 * DIP_EDGE + length
    stop = end + 60e-6
    supply = (f"pwl(0 {vdd} {start:.6g} {vdd} {start + DIP_EDGE:.6g} {floor} {end - DIP_EDGE:.6g} {floor} "
              f"{end:.6g} {vdd})")
    return ("plumbvref model, supply dip\n" + compare.model_instance(parameters, supply) + f"""
.control
pre_osdi {osdi}
option temp = {temperature:g}
save v(vdd) v(vref) v(ready) i(vmacro)
tran 10n {stop:.6g}
let before = (time ge {start - 2e-6:.6g}) * (time lt {start:.6g})
let vbefore = mean(v(vref) * before) / mean(before)
let during = (time ge {start:.6g}) * (time le {end:.6g})
let dip = 100 * vecmax(during * abs(v(vref) - vbefore)) / vbefore
let fell = vecmin(v(ready) + (1 - during) * 10) lt ({vdd} / 2)
echo "vref_dip_pct = $&dip"
echo "ready_fell = $&fell"
set settled = {start:.6g}
set vlow = {floor}
set edge = {end:.6g}
set readyfrom = {start:.6g}
set powerdown = 0
.endc
.include {compare.ROOT / 'bench' / 'brownout.inc'}
.include {compare.ROOT / 'bench' / 'settle.inc'}
.control
let vrefsettle = 1e6 * (tsettle - tedge)
echo "vref_settle_us = $&vrefsettle"
.endc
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
        fell = "yes" if figures["ready_fell"] > 0.5 else "no"
        recovery = figures["t_wake_us"] if fell == "yes" else max(figures["vref_settle_us"], 0.0)
        rows.append((corner, f"{floor:.2f} V", f"{length * 1e6:g} us", f"{figures['vref_dip_pct']:.2f}", fell,
                     number(figures["ready_err_max_pct"], "{:.2f}"), number(recovery, "{:.1f}")))
    return rows


FIT_ROWS = (("Q1's Vbe at -20 C (V)", "vbe_cold", 1, "{:.4f}"), ("Q1's Vbe at 27 C (V)", "vbe_room", 1, "{:.4f}"),
            ("Q1's Vbe at 85 C (V)", "vbe_hot", 1, "{:.4f}"), ("PTAT term at 27 C (V)", "ptat_room", 1, "{:.4f}"),
            ("PTAT slope (uV/K)", "ptat_slope", 1e6, "{:.1f}"), ("Source resistance (kOhm)", "r_out", 1e-3, "{:.0f}"),
            ("Wake pole (us)", "tau_wake", 1e6, "{:.2f}"), ("READY delay constant (us)", "tau_ready", 1e6, "{:.2f}"),
            ("Line regulation (mV/V)", "line", 1e3, "{:.2f}"), ("Headroom (V)", "v_headroom", 1, "{:.3f}"))
COMPARISON_ROWS = (("Wake-up, transistors (us)", "t_wake_us", "{:.2f}"),
                   ("Wake-up, model (us)", "model_t_wake_us", "{:.2f}"),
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
    parser.add_argument("--runs", type=Path, required=True, help="signoff sim out folder of the model, line and brownout benches")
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
        line = read_run_figure(runs / "line" / corner / "run.log", "line_mv_per_v")
        lowest = read_run_figure(runs / "brownout" / corner / "run.log", "vdd_regulating_v")
        parameters.update(supply_parameters(parameters, line, lowest, temperature))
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
            "The dip is VREF's largest excursion during the dip, the error is the worst VREF error while READY is "
            "high over the whole run, and the recovery runs from the end of the dip to VREF within 1% and READY "
            "high (VREF alone where READY stayed high).\n\n"
            + rst_table(("Corner", "Floor", "Length", "Dip (%)", "READY fell", "Error with READY (%)",
                         "Recovery (us)"), dip_rows(dips)))
    arguments.out.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
