import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model/sigma.py"
spec = importlib.util.spec_from_file_location("sigma", SCRIPT)
sigma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sigma)

# Exact chi-square quantiles (2.5% and 97.5%) from a statistics table.
EXACT = {29: (16.0471, 45.7223), 49: (31.5549, 70.2224), 299: (252.9924, 348.7943)}

# Thirty samples 1 mV either side of 0.66 V, whose sample sigma is sqrt(30/29) mV.
VALUES = [0.66 + (-1) ** number * 1e-3 for number in range(30)]
KNOWN = math.sqrt(30 / 29)


def results(folder, values, count=None, reported=None):
    """Writes what signoff sim leaves for the dc bench's mismatch samples."""
    count = len(values) if count is None else count
    reported = spread(values) if reported is None else reported
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "vref,typ,0.66051,V,schematic\n"
        f'sigma,"typ, sigma of {count} samples",{reported!r},V,schematic\n')
    for number, value in enumerate(values, 1):
        run = folder / f"spec/dc/typ_sample_{number}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(f"handback drift: 1E-08 V\nvref = {value}\nvref_pg_low = 0.65\n"
                                     "start_spread_mv = 4.2\n")
    return folder


def spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def run(*arguments):
    return subprocess.run(["/usr/bin/python3", str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("freedom", sorted(EXACT))
def test_quantiles_match_the_table(freedom):
    low, high = EXACT[freedom]
    assert sigma.chi_square_quantile(0.025, freedom) == pytest.approx(low, rel=1e-3)
    assert sigma.chi_square_quantile(0.975, freedom) == pytest.approx(high, rel=1e-3)


def test_interval_at_300_samples():
    low, high = sigma.sigma_interval(2.0, 300)
    assert low == pytest.approx(2.0 * math.sqrt(299 / 348.7943), rel=1e-4)
    assert high == pytest.approx(2.0 * math.sqrt(299 / 252.9924), rel=1e-4)
    assert low < 2.0 < high


def test_values_of_known_sigma(tmp_path):
    figures = sigma.summary(results(tmp_path, VALUES))
    assert figures["samples"] == 30
    assert figures["mean_v"] == pytest.approx(0.66, abs=1e-9)
    assert figures["sigma_mv"] == pytest.approx(KNOWN, rel=1e-6)
    assert figures["sigma_low_mv"] == pytest.approx(KNOWN * math.sqrt(29 / 45.7223), rel=1e-3)
    assert figures["sigma_high_mv"] == pytest.approx(KNOWN * math.sqrt(29 / 16.0471), rel=1e-3)


def test_doubled_spread_doubles_sigma_and_its_bounds(tmp_path):
    single = sigma.summary(results(tmp_path / "single", VALUES))
    double = sigma.summary(results(tmp_path / "double", [0.66 + 2 * (value - 0.66) for value in VALUES]))
    for name in ("sigma_mv", "sigma_low_mv", "sigma_high_mv"):
        assert double[name] == pytest.approx(2 * single[name], rel=1e-6)
    assert double["mean_v"] == pytest.approx(single["mean_v"], abs=1e-9)


def test_order_of_the_samples_does_not_matter(tmp_path):
    values = VALUES[:29] + [0.6705]
    forward = sigma.summary(results(tmp_path / "forward", values))
    backward = sigma.summary(results(tmp_path / "backward", values[::-1]))
    assert forward == pytest.approx(backward)


def test_script_prints_the_figures(tmp_path):
    done = run(results(tmp_path, VALUES))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(printed["samples"]) == 30
    assert float(printed["sigma_mv"]) == pytest.approx(KNOWN, rel=1e-5)


def test_missing_results_fail(tmp_path):
    done = run(tmp_path / "nothing")
    assert done.returncode != 0
    assert "values.csv" in done.stderr


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\nvref,typ,0.66051,V,schematic\n",
    "row,where,value,unit,netlist\nsigma,typ,0.0067,V,schematic\n",
    "row;where;value\nsigma;typ, sigma of 30 samples;0.0067\n",
    'row,where,value,unit,netlist\nsigma,"typ, sigma of 30 samples",about 7 mV,V,schematic\n',
])
def test_garbled_table_fails(tmp_path, text):
    results(tmp_path, VALUES)
    (tmp_path / "spec/values.csv").write_text(text)
    assert run(tmp_path).returncode != 0


def test_missing_sample_log_fails(tmp_path):
    results(tmp_path, VALUES, count=31)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "typ_sample_31" in done.stderr


@pytest.mark.parametrize("printed, message", [
    ("vref = 0\n", "failing value"),
    ("vref = nan\n", "failing value"),
    ("vref = 0.66\nvref = 0.66\n", "2 times"),
    ("vref =\n", "0 times"),
    ("", "0 times"),
])
def test_failed_or_garbled_sample_fails(tmp_path, printed, message):
    # The sample must be named, since the table's sigma of the good values would stop the run too.
    results(tmp_path, VALUES)
    (tmp_path / "spec/dc/typ_sample_3/run.log").write_text(printed)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "typ_sample_3" in done.stderr and message in done.stderr


def test_too_few_samples_fail(tmp_path):
    done = run(results(tmp_path, VALUES[:29]))
    assert done.returncode != 0
    assert "too few" in done.stderr


def test_wrong_arguments_stop(tmp_path):
    assert run().returncode != 0
    assert run(tmp_path, tmp_path).returncode != 0
