#!/usr/bin/python3
import csv
import math
import re
import statistics
import sys
from pathlib import Path

ROW = "sigma"
CORNER = "typ"
FEWEST = 30  # samples, below which the quantile approximation is off by more than 0.1%
COUNT = re.compile(r"\bsigma of (\d+) samples\b")


def chi_square_quantile(probability, freedom):
    """Wilson and Hilferty's cube-root approximation of the chi-square distribution's quantile."""
    z = statistics.NormalDist().inv_cdf(probability)
    spread = 2 / (9 * freedom)
    return freedom * (1 - spread + z * math.sqrt(spread)) ** 3


def sigma_interval(sigma, count, confidence=0.95):
    """The lower and upper bound of the true sigma behind a sample sigma of count values."""
    freedom = count - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return low, high


def sigma_row(table):
    """The sample count and the sigma that signoff wrote for the row sigma in values.csv."""
    with open(table, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{table} has no columns row, where and value")
        rows = [row for row in reader if row["row"] == ROW]
    if len(rows) != 1:
        raise ValueError(f"{table} holds {len(rows)} rows named '{ROW}', not one")
    found = COUNT.search(rows[0]["where"] or "")
    if not found:
        raise ValueError(f"{table} gives no sample count for '{ROW}': {rows[0]['where']!r}")
    return int(found.group(1)), float(rows[0]["value"])


def sample_figures(runs, corner, name, count):
    """One printed figure of each mismatch sample, read from the run logs that signoff leaves under spec/BENCH."""
    printed_as = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.MULTILINE)
    values = []
    for number in range(1, count + 1):
        log = runs / f"{corner}_sample_{number}" / "run.log"
        printed = printed_as.findall(log.read_text())
        if len(printed) != 1:
            raise ValueError(f"{log} prints {name} {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise ValueError(f"{log} gives the garbled value {name} = {printed[0]}")

        # The benches print 0 or 999 for a failed start, which would widen sigma without a word.
        if not math.isfinite(value) or value <= 0 or value >= 999:
            raise ValueError(f"{log} gives the failing value {name} = {printed[0]}")
        values.append(value)
    return values


def sample_values(runs, count):
    """VREF of each mismatch sample of the dc bench at typ."""
    return sample_figures(runs, CORNER, "vref", count)


def summary(folder):
    folder = Path(folder)
    count, _ = sigma_row(folder / "spec" / "values.csv")
    if count < FEWEST:
        raise ValueError(f"{count} samples are too few for the interval, which needs {FEWEST}")
    values = sample_values(folder / "spec" / "dc", count)
    sigma = statistics.stdev(values)
    low, high = sigma_interval(sigma, count)
    return {"samples": count, "mean_v": statistics.fmean(values), "sigma_mv": 1e3 * sigma,
            "sigma_low_mv": 1e3 * low, "sigma_high_mv": 1e3 * high}


def main(arguments):
    if len(arguments) != 1:
        print("usage: model/sigma.py OUT, the --out folder of signoff sim ... dc --samples N", file=sys.stderr)
        return 2
    try:
        figures = summary(arguments[0])
    except (OSError, ValueError) as error:
        print(f"sigma: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
