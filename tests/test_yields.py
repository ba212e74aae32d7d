import math
import statistics
import sys

import pytest

from figures import ROOT

sys.path.insert(0, str(ROOT / "model"))
import compare  # noqa: E402
import records  # noqa: E402
import yields  # noqa: E402

PARAMETERS = {"vbe_cold": 0.74, "vbe_room": 0.68, "vbe_hot": 0.60, "t_cold": -20.0, "t_room": 27.0,
              "t_hot": 85.0, "ptat_room": 0.31, "ptat_slope": 6.7e-4, "bridge": compare.BRIDGE, "tau_wake": 1e-6,
              "r_out": 550e3, "idd": 20e-6, "ipd": 2e-9, "v_nominal": 1.2, "line": 3.3e-3, "supply_high": 0.17,
              "tau_supply": 2.4e-6, "ready_window": 6e-3, "ready_filter": 1.4e-6,
              "ready_started": 0.5, "overdrive": 2.0}


def sample_logs(folder, bench, corner, name, values):
    for number, value in enumerate(values, 1):
        run = folder / "spec" / bench / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"other = 1\n{name} = {value}\n")
    return folder


# SPREAD

def test_samples_are_read_from_every_run(tmp_path):
    values = [0.66 + 0.001 * number for number in range(25)]
    assert yields.mismatch_samples(sample_logs(tmp_path, "dc", "typ", "vref", values), "dc", "typ", "vref") == values


def test_too_few_or_failed_samples_fail(tmp_path):
    with pytest.raises(compare.ModelError, match="at least"):
        yields.mismatch_samples(sample_logs(tmp_path / "few", "dc", "typ", "vref", [0.66] * 5), "dc", "typ", "vref")
    folder = sample_logs(tmp_path / "failed", "wake", "slow", "t_wake_us", [13.0] * 24 + [999])
    with pytest.raises(compare.ModelError, match="failing value"):
        yields.mismatch_samples(folder, "wake", "slow", "t_wake_us")
    folder = sample_logs(tmp_path / "garbled", "wake", "slow", "t_wake_us", [13.0] * 24 + ["1.3.0"])
    with pytest.raises(compare.ModelError, match="garbled"):
        yields.mismatch_samples(folder, "wake", "slow", "t_wake_us")


# WAKE SCALE

def test_the_wake_scale_gives_the_wake_time():
    nominal = yields.model_wake(PARAMETERS, 1.0)
    assert yields.wake_scale(PARAMETERS, nominal) == pytest.approx(1.0, rel=1e-9)
    scale = yields.wake_scale(PARAMETERS, 2 * nominal)
    assert yields.model_wake(PARAMETERS, scale) == pytest.approx(2 * nominal, rel=1e-9)
    assert 2 < scale < 4  # neither the output pole r_out C nor the ready filter scales
    with pytest.raises(compare.ModelError):
        yields.wake_scale(PARAMETERS, 1e-9)


def test_draws_repeat_with_the_seed_and_keep_the_spread():
    first = yields.draw(PARAMETERS, (0.001, 0.006), (13.5, 0.27), 12e-6, 1000, 7)
    again = yields.draw(PARAMETERS, (0.001, 0.006), (13.5, 0.27), 12e-6, 1000, 7)
    assert first == again
    offsets = [sample["offset"] for sample in first]
    assert statistics.fmean(offsets) == pytest.approx(0.001, abs=4e-4)
    assert statistics.stdev(offsets) == pytest.approx(0.006, rel=0.06)
    wakes = [yields.model_wake(sample, 1.0) for sample in first[:200]]
    assert statistics.fmean(wakes) == pytest.approx(12e-6, rel=0.01)
    assert statistics.stdev(wakes) / 12e-6 == pytest.approx(0.02, rel=0.15)


# OUTCOMES

def test_sample_lines_missing_or_garbled_fail():
    text = "sample 1 0.66 0.661 1.2\nsample 0 0.65 0.64 0\n"
    assert yields.read_samples(text, 2) == [(0.65, 0.64, 0.0), (0.66, 0.661, 1.2)]
    with pytest.raises(compare.ModelError, match="printed nothing"):
        yields.read_samples(text, 3)
    with pytest.raises(compare.ModelError):
        yields.read_samples("sample 0 0.66 x 1.2\n", 1)


@pytest.mark.parametrize("outcome, expected", [
    ((0.66, 0.66, 1.2), (True, True)),
    ((0.599, 0.599, 1.2), (False, True)),
    ((0.751, 0.751, 1.2), (False, True)),
    ((0.66, 0.66 * 0.985, 1.2), (True, False)),
    ((0.66, 0.66 * 1.015, 1.2), (True, False)),
    ((0.66, 0.66, 0.5), (True, False)),
])
def test_each_sample_is_judged_on_window_and_wake(outcome, expected):
    assert yields.judge(outcome, 1.2) == expected


# STATISTICS

def test_the_failure_bound_with_none_and_with_one_failure():
    assert yields.failure_bound(0, 10000) == pytest.approx(1 - 0.05 ** (1 / 10000), rel=1e-6)
    # one failure in ten: the one-sided 95% Clopper-Pearson bound is 0.3942
    assert yields.failure_bound(1, 10) == pytest.approx(0.3942, abs=2e-4)
    assert yields.failure_bound(1, 10) > yields.failure_bound(0, 10)
    with pytest.raises(compare.ModelError):
        yields.failure_bound(11, 10)


# SUPPLY RECORDS

def test_the_headroom_puts_the_one_percent_drop_at_the_lowest_supply():
    regulated, lowest, knee = 0.66, 1.016, 0.01
    room = records.headroom(regulated, lowest, knee)
    deficit = knee * math.log1p(math.exp((regulated - lowest + room) / knee))
    assert deficit == pytest.approx(0.01 * regulated, rel=1e-9)
    assert records.headroom(regulated, lowest + 0.1, knee) == pytest.approx(room + 0.1)


def test_parameters_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    with pytest.raises(compare.ModelError, match="run the model bench"):
        records.read_parameters(path)
    path.write_text("".join(f"{name} = {value}\n" for name, value in PARAMETERS.items()))
    assert records.read_parameters(path) == PARAMETERS
    path.write_text("".join(f"{name} = {value}\n" for name, value in PARAMETERS.items() if name != "tau_wake"))
    with pytest.raises(compare.ModelError, match="tau_wake"):
        records.read_parameters(path)


def test_a_slow_ramp_on_the_model_starts(tmp_path):
    osdi = compare.compile_model(tmp_path)
    parameters = dict(PARAMETERS, **records.supply_parameters(PARAMETERS, 1.02, 27.0))
    text = compare.run_ngspice(tmp_path, "ramp", records.ramp_deck(osdi, parameters, 1.2, 27.0, 100e-6))
    figures = compare.read_figures(text, records.RAMP_FIGURES)
    assert figures["started"] == 1
    assert figures["vref_final"] == pytest.approx(compare.model_vref(PARAMETERS, 27.0), abs=1e-4)
    assert figures["vref_err_at_ready_pct"] < 1


def test_the_fit_table_keeps_each_corner_in_its_column():
    fitted = {corner: dict(PARAMETERS, vbe_cold=0.70 + 0.01 * number, line=3e-3, v_headroom=0.35)
              for number, corner in enumerate(reversed(records.CORNERS))}
    compared = {corner: {name: 10.0 + number for _, name, _ in records.COMPARISON_ROWS}
                for number, corner in enumerate(records.CORNERS)}
    for number, corner in enumerate(records.CORNERS):
        compared[corner].update(model_t_wake_10p_us=20.5 + number, error_mv=0.1 * number)
    rows = {row[0]: row[1:] for row in records.fit_rows(fitted, compared)}
    assert rows["Q1's Vbe at -20 C (V)"] == ("0.7400", "0.7300", "0.7200", "0.7100", "0.7000")
    assert rows["Wake-up into 2 pF, transistors (us)"] == ("10.00", "11.00", "12.00", "13.00", "14.00")
    assert rows["Wake-up into 10 pF, model (us)"] == ("20.50", "21.50", "22.50", "23.50", "24.50")
    assert rows["Supply transfer pole (us)"][0] == "2.40"
    assert rows["PTAT slope (uV/K)"][0] == "670.0"


# TRANSISTORS BESIDE THE MODEL

def beside(fall=2.62, ready_low=8.9, started=1.0):
    dip = {"vref_fall_pct": fall, "vref_rise_pct": 1.70, "ready_low_us": ready_low, "ready_fell": 1.0,
           "ready_err_max_pct": 1.52}
    ramp = {"started": started, "t_wake_us": 0.0, "vref_err_at_ready_pct": 0.02, "vref_final": 0.6605}
    return {"dip": dip, "ramp": ramp}


def test_the_beside_table_gives_model_less_transistors():
    rows = {row[0]: row[1:] for row in records.beside_rows(beside(), beside(fall=1.31, ready_low=10.9))}
    assert rows["VREF fall (%)"] == ("2.62", "1.31", "-1.31")
    assert rows["READY low (us)"] == ("8.9", "10.9", "2.0")
    assert rows["VREF (V)"] == ("0.6605", "0.6605", "0.0000")


def test_a_failing_side_leaves_no_difference():
    rows = {row[0]: row[1:] for row in records.beside_rows(beside(ready_low=999), beside())}
    assert rows["READY low (us)"] == ("none", "8.9", "none")
    rows = {row[0]: row[1:] for row in records.beside_rows(beside(), beside(fall=999))}
    assert rows["VREF fall (%)"] == ("2.62", "none", "none")


def test_a_missing_transistor_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vref_fall_pct = 2.6\nvref_rise_pct = 1.7\n")
    with pytest.raises(compare.ModelError, match="ready_low_us"):
        records.read_run_figures(path, records.DIP_FIGURES)
    with pytest.raises(compare.ModelError, match="no run log"):
        records.read_run_figures(tmp_path / "none.log", records.DIP_FIGURES)
