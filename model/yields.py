import argparse
import datetime
import math
import random
import re
import statistics
import sys
from pathlib import Path

import compare
import records
import sigma
from compare import ModelError

WINDOW = (0.60, 0.75)
WAKE_LIMIT_US = 20.0
BATCH = 500
SAMPLE = re.compile(r"^sample (\S+) (\S+) (\S+) (\S+)$")
FEWEST = 20


# SPREAD FROM THE MISMATCH RUNS

def mismatch_samples(folder, bench, corner, name):
    """Every sample's figure from a signoff sim run with --samples, read from spec/BENCH/CORNER_sample_K."""
    runs = folder / "spec" / bench
    count = len(list(runs.glob(f"{corner}_sample_*")))
    if count < FEWEST:
        raise ModelError(f"{runs} holds {count} samples at {corner}; the spread needs at least {FEWEST} "
                         "(make sigma gives the dc samples)")
    try:
        return sigma.sample_figures(runs, corner, name, count)
    except (OSError, ValueError) as error:
        raise ModelError(str(error))


def spread(values):
    return statistics.fmean(values), statistics.stdev(values)


# WAKE SCALE

def model_wake(parameters, scale, load=compare.LOAD_F):
    """The model's wake-up time with its wake pole multiplied by scale.

    The output pole and the ready block's filter are not scaled, since mismatch moves neither much.
    """
    return compare.wake_time(dict(parameters, tau_wake=scale * parameters["tau_wake"]), load)


def wake_scale(parameters, t_wake):
    """The scale of the model's wake pole that gives a wake-up time of t_wake."""
    low, high = 1e-3, 1e3
    if not model_wake(parameters, low) < t_wake < model_wake(parameters, high):
        raise ModelError(f"the model cannot wake in {t_wake * 1e6:.3g} us")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if model_wake(parameters, middle) < t_wake:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def draw(parameters, vref_spread, wake_spread, nominal_wake, count, seed):
    """Parameter sets of count model samples: a VREF offset and a scale of the wake-up's time constants.

    VREF is drawn from the mean and sigma of the dc mismatch samples, about the model's own value plus the
    samples' mean shift from their nominal run. The wake-up time is drawn with the relative sigma of the wake
    mismatch samples about the corner's nominal wake-up.
    """
    generator = random.Random(seed)
    (vref_shift, vref_sigma), (wake_mean, wake_sigma) = vref_spread, wake_spread
    samples = []
    for _ in range(count):
        offset = vref_shift + vref_sigma * generator.gauss(0, 1)
        t_wake = nominal_wake * (1 + wake_sigma / wake_mean * generator.gauss(0, 1))
        scale = wake_scale(parameters, t_wake)
        samples.append(dict(parameters, offset=offset, tau_wake=scale * parameters["tau_wake"]))
    return samples


# MODEL RUNS

def batch_deck(osdi, samples, vdd, temperature):
    lines = ["plumbvref model, mismatch samples"]
    for number, parameters in enumerate(samples):
        values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
        lines += [f".model macro{number} plumbvref {values}",
                  f"nmacro{number} VDD VSS EN VREF{number} READY{number} macro{number}",
                  f"cload{number} VREF{number} VSS 2p", f"rready{number} READY{number} VSS 1meg"]
    lines += ["vmacro VDD 0 " + f"{vdd}", "vground VSS 0 0", f"ven EN 0 pwl(0 0 10u 0 10.002u {vdd})",
              ".control", f"pre_osdi {osdi}", f"option temp = {temperature:g}", "tran 50n 70u", "linearize",
              "let last = time ge 68u", "let at20 = (time ge 30.001u) * (time lt 30.051u)"]
    for number in range(len(samples)):
        lines += [f"let final = mean(v(vref{number}) * last) / mean(last)",
                  f"let vref20 = mean(v(vref{number}) * at20) / mean(at20)",
                  f"let ready20 = mean(v(ready{number}) * at20) / mean(at20)",
                  f'echo "sample {number} $&final $&vref20 $&ready20"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_samples(text, count):
    """(final VREF, VREF 20 us after EN, READY then) of each sample of a batch."""
    found = {}
    for line in text.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        try:
            number = int(match.group(1))
            values = tuple(float(value) for value in match.groups()[1:])
        except ValueError:
            raise ModelError(f"garbled sample line: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"sample line with a value that is not a number: {line.strip()}")
        found[number] = values
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise ModelError(f"{len(missing)} of {count} samples printed nothing, the first {missing[0]}")
    return [found[number] for number in range(count)]


def judge(outcome, vdd):
    """Whether a sample's VREF lies in the window, and whether it woke to 1% with READY high within 20 us."""
    final, vref20, ready20 = outcome
    in_window = WINDOW[0] <= final <= WINDOW[1]
    woke = abs(vref20 - final) <= 0.01 * final and ready20 > vdd / 2
    return in_window, woke


# STATISTICS

def binomial_below(failures, count, p):
    """Probability of at most failures in count trials with failure probability p."""
    if p <= 0:
        return 1.0
    if p >= 1:
        return 0.0 if failures < count else 1.0
    return sum(math.exp(math.lgamma(count + 1) - math.lgamma(k + 1) - math.lgamma(count - k + 1)
                        + k * math.log(p) + (count - k) * math.log1p(-p)) for k in range(failures + 1))


def failure_bound(failures, count, confidence=0.95):
    """The one-sided upper bound on the failure rate behind failures in count samples (Clopper and Pearson)."""
    if not 0 <= failures <= count or count < 1:
        raise ModelError(f"{failures} failures in {count} samples")
    if failures == count:
        return 1.0
    low, high = failures / count, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if binomial_below(failures, count, middle) > 1 - confidence:
            low = middle
        else:
            high = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yield of the output window and the wake-up on the model.")
    parser.add_argument("--dc", type=Path, required=True, help="signoff sim out folder of dc with samples at typ")
    parser.add_argument("--wake", type=Path, required=True, help="signoff sim out folder of wake with samples")
    parser.add_argument("--wake-corner", default="slow")
    parser.add_argument("--models", type=Path, required=True, help="signoff sim out folder of the model bench")
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", default="make yield")
    arguments = parser.parse_args(argv)
    arguments.work = arguments.work.resolve()
    arguments.work.mkdir(parents=True, exist_ok=True)

    # SPREADS
    dc_values = mismatch_samples(arguments.dc, "dc", "typ", "vref")
    dc_mean, dc_sigma = spread(dc_values)
    nominal = records.read_run_figure(arguments.dc / "spec" / "dc" / "typ" / "run.log", "vref")
    wake_values = mismatch_samples(arguments.wake, "wake", arguments.wake_corner, "t_wake_us")
    wake_mean, wake_sigma = spread(wake_values)

    osdi = compare.compile_model(arguments.work)
    rows = []
    for corner in ("typ", arguments.wake_corner):
        vdd, temperature = records.CORNER_CONDITIONS[corner]
        parameters = records.read_parameters(arguments.models / "spec" / "model" / corner / "parameters.txt")
        nominal_wake = model_wake(parameters, 1.0)
        samples = draw(parameters, (dc_mean - nominal, dc_sigma), (wake_mean, wake_sigma), nominal_wake,
                       arguments.samples, arguments.seed)
        outcomes = []
        for start in range(0, len(samples), BATCH):
            batch = samples[start:start + BATCH]
            text = compare.run_ngspice(arguments.work, f"yield_{corner}_{start}",
                                       batch_deck(osdi, batch, vdd, temperature))
            outcomes += read_samples(text, len(batch))
        judged = [judge(outcome, vdd) for outcome in outcomes]
        window_fails = sum(1 for in_window, _ in judged if not in_window)
        wake_fails = sum(1 for _, woke in judged if not woke)
        finals = [outcome[0] for outcome in outcomes]
        rows.append((corner, len(outcomes), f"{statistics.fmean(finals):.4f}", f"{1e3 * statistics.stdev(finals):.2f}",
                     f"{window_fails}", f"{100 * failure_bound(window_fails, len(outcomes)):.3f}",
                     f"{wake_fails}", f"{100 * failure_bound(wake_fails, len(outcomes)):.3f}"))

    today = datetime.date.today().isoformat()
    text = (f".. Generated by model/yields.py through `{arguments.command}` on {today}; do not edit.\n\n"
            f"Yield on the model (`{arguments.command}`, {today}, seed {arguments.seed}). VREF is spread by the "
            f"{len(dc_values)} dc mismatch samples at typ (mean {dc_mean:.5f} V against {nominal:.5f} V nominal, "
            f"sigma {1e3 * dc_sigma:.2f} mV), and the wake-up by the {len(wake_values)} wake mismatch samples at "
            f"{arguments.wake_corner} (mean {wake_mean:.2f} us, sigma {wake_sigma:.3f} us), taken as normal. "
            "A sample fails the window outside 0.60 to 0.75 V, and fails the wake-up unless VREF is within 1% of "
            "its final value and READY is high 20 us after EN. The bound is the one-sided 95% upper bound of the "
            "failure rate.\n\n"
            + records.rst_table(("Corner", "Samples", "VREF mean (V)", "VREF sigma (mV)", "Window fails",
                                 "Bound (%)", "Wake-up fails", "Bound (%)"), rows))
    arguments.out.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
