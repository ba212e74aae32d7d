import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from figures import ROOT

sys.path.insert(0, str(ROOT / "model"))
import compare  # noqa: E402
import records  # noqa: E402

R_OUT = 460e3
CORE = {"vbe_cold": 0.74, "vbe_room": 0.68, "vbe_hot": 0.60, "t_cold": -20.0, "t_room": 27.0, "t_hot": 85.0,
        "ptat_room": 0.31, "ptat_slope": 6.7e-4, "bridge": compare.BRIDGE}
MODEL = dict(CORE, tau_wake=1.1e-6, r_out=R_OUT, idd=20e-6, ipd=2e-9, v_nominal=1.2, line=3.4e-3, supply_high=0.17,
             tau_supply=2.4e-6, **compare.READY_BLOCK)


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
    assert compare.read_figures("model_wake_10p_us = 4.6\n", ("model_wake_10p_us",)) == {"model_wake_10p_us": 4.6}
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


def test_the_wake_fit_and_an_unsettled_wake():
    figures = {"vref_settle_us": 6.0, "t_wake_us": 11.0, "idd_ua": 20.0, "ipd_na": 2.0}
    wake = compare.fit_wake(figures, R_OUT)
    assert compare.settle_time(wake["tau_wake"], R_OUT * compare.LOAD_F) == pytest.approx(6e-6, rel=1e-6)
    assert wake["idd"] == pytest.approx(20e-6) and wake["ipd"] == pytest.approx(2e-9)
    assert wake["r_out"] == R_OUT
    with pytest.raises(compare.ModelError, match="did not settle"):
        compare.fit_wake(dict(figures, vref_settle_us=999), R_OUT)


# READY'S TIMING

def test_ready_waits_for_the_hand_off_behind_a_fast_output():
    parameters = dict(MODEL, tau_wake=2e-6, r_out=1e-3)
    expected = 2e-6 * math.log(2) + MODEL["ready_filter"] * math.log(2)
    assert compare.ready_time(parameters, compare.LOAD_F, 27.0) == pytest.approx(expected, rel=1e-6)


def test_ready_waits_for_the_output_pole_behind_a_fast_core():
    final = compare.model_vref(MODEL, 27.0)
    parameters = dict(MODEL, tau_wake=1e-12)
    rc = MODEL["r_out"] * compare.HEAVY_LOAD_F
    expected = rc * math.log(final / MODEL["ready_window"]) + MODEL["ready_filter"] * math.log(2)
    assert compare.ready_time(parameters, compare.HEAVY_LOAD_F, 27.0) == pytest.approx(expected, rel=1e-4)
    wider = dict(parameters, ready_window=2 * MODEL["ready_window"])
    assert compare.ready_time(wider, compare.HEAVY_LOAD_F, 27.0) == pytest.approx(expected - rc * math.log(2), rel=1e-4)


def test_the_wake_time_is_the_later_of_vref_and_ready():
    light = dict(MODEL, tau_wake=2e-6, ready_filter=20e-6)
    assert compare.wake_time(light, compare.LOAD_F, 27.0) == pytest.approx(
        compare.ready_time(light, compare.LOAD_F, 27.0))
    quick = dict(MODEL, tau_wake=2e-6, ready_filter=1e-9, ready_window=0.05)
    assert compare.wake_time(quick, compare.LOAD_F, 27.0) == pytest.approx(
        compare.settle_time(2e-6, MODEL["r_out"] * compare.LOAD_F))


# SUPPLY TRANSFER

def test_the_supply_fit_returns_the_parameters_that_made_the_transfer():
    frequencies = [10 ** (k / 20) for k in range(141)]
    transfer = [compare.supply_transfer(MODEL, f) for f in frequencies]
    fitted = compare.fit_supply(frequencies, transfer, MODEL["r_out"])
    for name in ("line", "supply_high", "tau_supply"):
        assert fitted[name] == pytest.approx(MODEL[name], rel=1e-4), name
    doubled = dict(MODEL, supply_high=2 * MODEL["supply_high"], tau_supply=0.5 * MODEL["tau_supply"])
    fitted = compare.fit_supply(frequencies, [compare.supply_transfer(doubled, f) for f in frequencies], MODEL["r_out"])
    assert fitted["supply_high"] == pytest.approx(2 * MODEL["supply_high"], rel=1e-4)
    assert fitted["tau_supply"] == pytest.approx(0.5 * MODEL["tau_supply"], rel=1e-4)


def test_the_simplex_finds_a_tilted_valley():
    valley = lambda x: (x[0] - 2) ** 2 + 10 * (x[1] + 1 - 0.5 * x[0]) ** 2
    assert compare.simplex(valley, (0.0, 0.0), (0.1, 0.1)) == pytest.approx([2.0, 0.0], abs=1e-5)


def test_an_inverted_supply_transfer_fails():
    frequencies = [10 ** (k / 20) for k in range(141)]
    transfer = [-compare.supply_transfer(MODEL, f) for f in frequencies]
    with pytest.raises(compare.ModelError, match="positive line term"):
        compare.fit_supply(frequencies, transfer, MODEL["r_out"])


def transfer_file(path, rows):
    path.write_text("frequency transfer_real transfer_imag\n" + "".join(f"{f} {h.real} {h.imag}\n" for f, h in rows))
    return path


def test_the_transfer_is_read_inside_its_band(tmp_path):
    frequencies = [10 ** (k / 20) for k in range(-20, 181)]
    rows = [(f, compare.supply_transfer(MODEL, f)) for f in frequencies]
    read, transfer = compare.read_transfer(transfer_file(tmp_path / "supply.data", rows))
    assert read[0] == pytest.approx(1.0) and read[-1] == pytest.approx(10e6)
    assert transfer[0] == pytest.approx(compare.supply_transfer(MODEL, 1.0))


def test_a_missing_garbled_or_short_transfer_fails(tmp_path):
    with pytest.raises(compare.ModelError, match="wrote no"):
        compare.read_transfer(tmp_path / "supply.data")
    rows = [(10 ** (k / 20), compare.supply_transfer(MODEL, 10 ** (k / 20))) for k in range(141)]
    path = transfer_file(tmp_path / "garbled.data", rows)
    path.write_text(path.read_text() + "1e8 0.1\n")
    with pytest.raises(compare.ModelError, match="garbled"):
        compare.read_transfer(path)
    with pytest.raises(compare.ModelError, match="frequencies"):
        compare.read_transfer(transfer_file(tmp_path / "short.data", rows[:30]))


# SUPPLY STEP

def test_the_step_goes_towards_the_inside_of_the_range():
    assert compare.step_supply(1.1) == pytest.approx(1.16)
    assert compare.step_supply(1.2) == pytest.approx(1.26)
    assert compare.step_supply(1.32) == pytest.approx(1.26)


def test_transistors_and_model_take_the_same_step():
    source = compare.step_source(1.32)
    assert source == "pwl(0 1.32 5e-05 1.32 5.1e-05 1.26 8.1e-05 1.26 8.2e-05 1.32)"
    transistors = compare.step_deck("header.spice", "cells.spice", 1.32)
    model = compare.model_step_deck(Path("model.osdi"), 1.32, 85.0, MODEL)
    assert f"vmacro VDD 0 {source}" in transistors and f"vmacro VDD 0 {source}" in model
    start, stop = compare.step_window()
    assert (start, stop) == pytest.approx((50e-6, 112e-6))
    assert f"tran 10n {stop:.6g}" in transistors and f"tran 10n {stop:.6g}" in model


def test_the_supply_deck_can_be_read_again_by_its_handback():
    deck = compare.supply_deck("header.spice", "cells.spice")
    assert deck.startswith("*") and "handback.inc" in deck and "ac dec 20 1 1e+07" in deck


def step_wave(excursions, settled=True):
    """VREF at 0.66 V with excursions (time in us, share of VREF) after a step at 50 us."""
    time = [0.0, 44e-6, 46e-6, 48e-6, 50e-6]
    vref = [0.66, 0.66 * (1.01 if not settled else 1), 0.66, 0.66, 0.66]
    for at, share in excursions:
        time.append(at * 1e-6)
        vref.append(0.66 * (1 + share))
    time.append(112e-6)
    vref.append(0.66)
    return time, vref


def test_the_step_error_is_the_worst_excursion_either_way():
    start, stop = compare.step_window()
    time, vref = step_wave([(52, -0.01), (82, 0.005)])
    assert compare.step_error_pct(time, vref, start, stop) == pytest.approx(1.0, rel=1e-6)
    time, vref = step_wave([(52, 0.005), (82, -0.02)])
    assert compare.step_error_pct(time, vref, start, stop) == pytest.approx(2.0, rel=1e-6)


def test_an_unsettled_or_short_step_run_fails():
    start, stop = compare.step_window()
    time, vref = step_wave([(52, -0.01)], settled=False)
    vref[2] = 0.67
    with pytest.raises(compare.ModelError, match="not settled"):
        compare.step_error_pct(time, vref, start, stop)
    time, vref = step_wave([(52, -0.01)])
    with pytest.raises(compare.ModelError, match="ended"):
        compare.step_error_pct(time[:-1], vref[:-1], start, stop)


def test_the_mean_before_the_step_is_weighted_by_time():
    time = [0.0, 1e-6, 1.1e-6, 3e-6]
    values = [1.0, 1.0, 2.0, 2.0]
    # 1 us at 1, 0.1 us ramp averaging 1.5, 1.9 us at 2
    assert compare.window_mean(time, values, 0.0, 3e-6) == pytest.approx((1 + 0.15 + 3.8) / 3)
    with pytest.raises(compare.ModelError):
        compare.window_mean(time, values, 2e-6, 5e-6)


def test_waves_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "step.data"
    with pytest.raises(compare.ModelError, match="wrote no"):
        compare.read_waves(path, ("v(vref)",))
    rows = "".join(f"{k * 1e-6} 1.2 0.66 1.2\n" for k in range(20))
    path.write_text("time v(vdd) v(vref) v(ready)\n" + rows)
    waves = compare.read_waves(path, ("v(vref)",))
    assert waves["v(vref)"][3] == 0.66 and waves["time"][3] == pytest.approx(3e-6)
    with pytest.raises(compare.ModelError, match="v\\(vref\\)"):
        path.write_text("time v(vdd) v(ready)\n" + rows)
        compare.read_waves(path, ("v(vref)",))
    path.write_text("time v(vdd) v(vref) v(ready)\n" + rows + "2e-5 1.2 nan 1.2\n")
    with pytest.raises(compare.ModelError, match="garbled"):
        compare.read_waves(path, ("v(vref)",))


def test_a_difference_in_either_order_and_a_failing_side():
    assert compare.worst_difference(11.5, 10.2) == pytest.approx(1.3)
    assert compare.worst_difference(10.2, 11.5) == pytest.approx(1.3)
    assert compare.worst_difference(999, 11.5) == 999
    assert compare.worst_difference(11.5, 999) == 999
    assert compare.worst_difference(float("nan"), 11.5) == 999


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


@pytest.mark.parametrize("load", [compare.LOAD_F, compare.HEAVY_LOAD_F])
def test_the_compiled_model_wakes_as_its_equations_say(osdi, tmp_path, load):
    text = compare.run_ngspice(tmp_path, "wake", compare.model_wake_deck(osdi, 1.2, 27, MODEL, load))
    figures = compare.read_figures(text, ("vref_settle_us", "t_wake_us"))
    rc = MODEL["r_out"] * load
    assert figures["vref_settle_us"] == pytest.approx(1e6 * compare.settle_time(MODEL["tau_wake"], rc), abs=0.05)
    assert figures["t_wake_us"] == pytest.approx(1e6 * compare.wake_time(MODEL, load, 27.0), abs=0.1)


def test_the_compiled_model_holds_ready_for_its_filter(osdi, tmp_path):
    slow = dict(MODEL, ready_filter=8e-6)
    text = compare.run_ngspice(tmp_path, "wake", compare.model_wake_deck(osdi, 1.2, 27, slow))
    figures = compare.read_figures(text, ("vref_settle_us", "t_wake_us"))
    assert figures["t_wake_us"] == pytest.approx(1e6 * compare.ready_time(slow, compare.LOAD_F, 27.0), abs=0.1)
    assert figures["t_wake_us"] > figures["vref_settle_us"] + 4


def test_the_compiled_model_follows_its_supply_transfer(osdi, tmp_path):
    compare.run_ngspice(tmp_path, "supply", compare.model_supply_deck(osdi, 1.2, 27, MODEL))
    frequencies, transfer = compare.read_transfer(tmp_path / "model_supply.data")
    for f, h in zip(frequencies, transfer):
        assert h == pytest.approx(compare.supply_transfer(MODEL, f), rel=1e-3), f


def model_step(osdi, tmp_path, parameters):
    compare.run_ngspice(tmp_path, "step", compare.model_step_deck(osdi, 1.2, 27, parameters))
    waves = compare.read_waves(tmp_path / "model_step.data", ("v(vref)", "v(ready)"))
    start, stop = compare.step_window()
    inside = [ready for t, ready in zip(waves["time"], waves["v(ready)"]) if start <= t <= stop]
    return compare.step_error_pct(waves["time"], waves["v(vref)"], start, stop), min(inside)


def test_the_compiled_model_steps_by_its_line_alone(osdi, tmp_path):
    flat = dict(MODEL, line=0.05, supply_high=0.05)
    error, ready = model_step(osdi, tmp_path, flat)
    assert error == pytest.approx(100 * 0.05 * 0.06 / compare.model_vref(MODEL, 27.0), rel=1e-3)
    assert ready > 1.1


def test_the_compiled_model_steps_by_its_high_frequency_transfer(osdi, tmp_path):
    # With the output pole and the line out of the way, VREF jumps by supply_high times the step and
    # decays through tau_supply, which is long here, and READY stays high because VREF follows internal.
    fast = dict(MODEL, r_out=1e3, line=1e-4, supply_high=0.2, tau_supply=1e-3)
    error, ready = model_step(osdi, tmp_path, fast)
    assert error == pytest.approx(100 * 0.2 * 0.06 / compare.model_vref(MODEL, 27.0), rel=0.01)
    assert ready > 1.1


def test_the_compiled_model_drops_ready_when_vref_lags_internal(osdi, tmp_path):
    # 0.2 of 60 mV in 1 us through 0.92 us leaves VREF about 9 mV behind internal, outside 3 mV.
    lagging = dict(MODEL, line=1e-4, supply_high=0.2, tau_supply=1e-3)
    _, ready = model_step(osdi, tmp_path, lagging)
    assert ready < 0.1


def test_the_compiled_model_drops_ready_below_its_headroom(osdi, tmp_path):
    parameters = dict(MODEL, supply_high=MODEL["line"], v_headroom=0.35, v_knee=0.01)
    deep = compare.read_figures(compare.run_ngspice(tmp_path, "deep", records.dip_deck(
        osdi, parameters, 1.2, 27.0, 0.9, 20e-6)), records.DIP_FIGURES)
    shallow = compare.read_figures(compare.run_ngspice(tmp_path, "shallow", records.dip_deck(
        osdi, parameters, 1.2, 27.0, 1.15, 20e-6)), records.DIP_FIGURES)
    assert deep["ready_fell"] == 1 and deep["vref_fall_pct"] > 5
    assert deep["ready_err_max_pct"] < 1
    assert shallow["ready_fell"] == 0
    assert shallow["vref_fall_pct"] == pytest.approx(100 * MODEL["line"] * 0.05 / compare.model_vref(MODEL, 27.0),
                                                     rel=0.02)


def test_the_command_fails_without_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "model" / "compare.py")], env=environment,
                         capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode != 0 and "environment" in run.stderr
