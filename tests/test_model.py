import math
import os
import subprocess
import sys

import pytest

from figures import ROOT

sys.path.insert(0, str(ROOT / "model"))
import compare  # noqa: E402

R_OUT = 460e3
CORE = {"vbe_cold": 0.74, "vbe_room": 0.68, "vbe_hot": 0.60, "t_cold": -20.0, "t_room": 27.0, "t_hot": 85.0,
        "ptat_room": 0.31, "ptat_slope": 6.7e-4, "bridge": compare.BRIDGE}


def points_of(core, temperatures):
    """Transistor readings that the model's own equations would give, with VA as the Vbe term."""
    vbe_only = dict(core, ptat_room=0.0, ptat_slope=0.0, bridge=1.0)
    return {t: (compare.model_vref(core, t), compare.model_vref(vbe_only, t)) for t in temperatures}


def point_lines(points, drift=1e-15):
    return "".join(f"point {t:g} {vref} {va} {drift}\n" for t, (vref, va) in points.items())


# READINGS

def test_points_are_read_by_temperature_in_any_order():
    points = points_of(CORE, compare.FIT_TEMPERATURES)
    text = "Doing analysis\n" + point_lines(dict(reversed(list(points.items()))))
    assert compare.read_points(text, compare.FIT_TEMPERATURES) == points


def test_a_missing_temperature_fails():
    points = points_of(CORE, (-20.0, 85.0))
    with pytest.raises(compare.ModelError, match="27 C"):
        compare.read_points(point_lines(points), compare.FIT_TEMPERATURES)


@pytest.mark.parametrize("line", ["point -20 0.66 abc 0", "point -20 nan 0.7 0"])
def test_a_garbled_point_fails(line):
    with pytest.raises(compare.ModelError):
        compare.read_points(line + "\n", (-20.0,))


def test_a_macro_at_zero_current_fails():
    with pytest.raises(compare.ModelError, match="did not start at 85 C"):
        compare.read_points("point 27 0.66 0.68 0\npoint 85 2e-6 1e-6 0\n", (27.0, 85.0))


def test_an_unsettled_reading_fails():
    with pytest.raises(compare.ModelError, match="not settled"):
        compare.read_points("point 27 0.66 0.68 5e-5\n", (27.0,))


def test_figures_missing_or_garbled_fail():
    assert compare.read_figures("t_wake_us = 11.5\nother = 2\n", ("t_wake_us",)) == {"t_wake_us": 11.5}
    with pytest.raises(compare.ModelError, match="t_wake_us"):
        compare.read_figures("idd_ua = 20\n", ("t_wake_us",))
    with pytest.raises(compare.ModelError):
        compare.read_figures("t_wake_us = 1..5\n", ("t_wake_us",))


# FIT

def test_the_fit_returns_the_parameters_that_made_the_points():
    fitted = compare.fit_core(points_of(CORE, compare.FIT_TEMPERATURES))
    for name, value in CORE.items():
        assert fitted[name] == pytest.approx(value, abs=1e-12), name


def test_a_doubled_ptat_slope_is_fitted_doubled():
    doubled = dict(CORE, ptat_slope=2 * CORE["ptat_slope"])
    fitted = compare.fit_core(points_of(doubled, compare.FIT_TEMPERATURES))
    assert fitted["ptat_slope"] == pytest.approx(2 * CORE["ptat_slope"], rel=1e-9)


def test_swapped_cold_and_hot_points_give_another_vbe():
    points = points_of(CORE, compare.FIT_TEMPERATURES)
    points[-20.0], points[85.0] = points[85.0], points[-20.0]
    fitted = compare.fit_core(points)
    assert fitted["vbe_cold"] == pytest.approx(CORE["vbe_hot"])
    assert fitted["vbe_hot"] == pytest.approx(CORE["vbe_cold"])


def test_the_vbe_term_passes_through_its_three_points():
    for t, name in zip(compare.FIT_TEMPERATURES, ("vbe_cold", "vbe_room", "vbe_hot")):
        assert compare.model_vref(dict(CORE, ptat_room=0, ptat_slope=0, bridge=1), t) == pytest.approx(CORE[name])


def test_settling_of_one_and_of_two_equal_poles():
    assert compare.settle_time(1e-6, 1e-15) == pytest.approx(1e-6 * math.log(100), rel=1e-6)
    # (1 + x) exp(-x) = 0.01 at x = 6.6384
    assert compare.settle_time(1e-6, 1e-6) == pytest.approx(6.6384e-6, rel=1e-4)
    assert compare.settle_time(3e-6, 1e-6) == pytest.approx(compare.settle_time(1e-6, 3e-6), rel=1e-9)


def test_the_wake_pole_reproduces_the_settling_time():
    tau = compare.fit_tau(6.87e-6, 1.1e-6)
    assert compare.settle_time(tau, 1.1e-6) == pytest.approx(6.87e-6, rel=1e-6)
    assert compare.fit_tau(2 * 6.87e-6, 1.1e-6) > 2 * tau
    with pytest.raises(compare.ModelError):
        compare.fit_tau(1e-6, 1.1e-6)


def test_the_ready_delay_and_an_unsettled_wake():
    tau = compare.fit_tau(6e-6, R_OUT * compare.LOAD_F)
    window = compare.settle_time(tau, R_OUT * compare.LOAD_F, compare.READY_WINDOW)
    assert 6e-6 < window < 6e-6 + 2 * math.log(2) * max(tau, R_OUT * compare.LOAD_F)
    figures = {"vref_settle_us": 6.0, "t_wake_us": 1e6 * window + 4 * math.log(2), "idd_ua": 20.0, "ipd_na": 2.0}
    wake = compare.fit_wake(figures, R_OUT)
    assert wake["tau_wake"] == pytest.approx(tau)
    assert wake["tau_ready"] == pytest.approx(4e-6)
    assert wake["idd"] == pytest.approx(20e-6) and wake["ipd"] == pytest.approx(2e-9)
    with pytest.raises(compare.ModelError, match="did not settle"):
        compare.fit_wake(dict(figures, t_wake_us=999), R_OUT)


def test_the_source_resistance_from_a_loaded_reading():
    assert compare.output_resistance(0.6606, 0.6560) == pytest.approx(460e3)
    assert compare.output_resistance(0.6606, 0.6560, sink=20e-9) == pytest.approx(230e3)
    with pytest.raises(compare.ModelError, match="moved VREF"):
        compare.output_resistance(0.6560, 0.6606)


def test_the_error_is_the_worst_in_either_order():
    transistors = {-20.0: 0.660, 27.0: 0.661, 85.0: 0.659}
    assert compare.error_mv({-20.0: 0.6621, 27.0: 0.661, 85.0: 0.6585}, transistors) == pytest.approx(2.1)
    assert compare.error_mv({-20.0: 0.6605, 27.0: 0.661, 85.0: 0.6559}, transistors) == pytest.approx(3.1)
    with pytest.raises(compare.ModelError):
        compare.error_mv({-20.0: 0.66}, transistors)


# THE VERILOG-A MODEL

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return compare.compile_model(tmp_path_factory.mktemp("osdi"))


def test_the_compiled_model_gives_the_bridge_at_each_temperature(osdi, tmp_path):
    parameters = dict(CORE, v_nominal=1.2)
    text = compare.run_ngspice(tmp_path, "model", compare.model_deck(osdi, 1.2, parameters, (-20.0, 40.0, 85.0)))
    for t, (vref, _) in compare.read_points(text, (-20.0, 40.0, 85.0)).items():
        assert vref == pytest.approx(compare.model_vref(CORE, t), abs=1e-6), t


def test_the_compiled_model_wakes_with_its_pole_and_ready_delay(osdi, tmp_path):
    parameters = dict(CORE, v_nominal=1.2, tau_wake=2e-6, tau_ready=3e-6)
    text = compare.run_ngspice(tmp_path, "wake", compare.model_wake_deck(osdi, 1.2, 27, parameters))
    figures = compare.read_figures(text, ("vref_settle_us", "t_wake_us"))
    assert figures["vref_settle_us"] == pytest.approx(1e6 * compare.settle_time(2e-6, 1.1e-6), abs=0.05)
    window = 1e6 * compare.settle_time(2e-6, 1.1e-6, compare.READY_WINDOW)
    assert figures["t_wake_us"] == pytest.approx(window + 3 * math.log(2), abs=0.1)


def test_the_command_fails_without_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "model" / "compare.py")], env=environment,
                         capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode != 0 and "environment" in run.stderr
