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
             tau_supply=2.4e-6, ready_window=compare.READY_WINDOW, ready_filter=1.4e-6, ready_started=0.5,
             overdrive=2.0)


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


EVENTS = {"edge": 10e-6, "handoff": 11e-6, "raw": 19e-6, "ready": 20.4e-6}
FIGURES = {"vref_settle_us": 7.0, "t_wake_us": 10.4, "idd_ua": 20.0, "ipd_na": 2.0}


def fitted_events(parameters):
    """Wake-up events and settling that the model with parameters would give into 2 and 10 pF."""
    light = dict(EVENTS, raw=EVENTS["edge"] + compare.window_time(parameters, compare.LOAD_F))
    light["ready"] = light["raw"] + parameters["ready_filter"]
    heavy = dict(EVENTS, raw=EVENTS["edge"] + compare.window_time(parameters, compare.HEAVY_LOAD_F))
    heavy["ready"] = heavy["raw"] + parameters["ready_filter"]
    settle = compare.settle_time(parameters["tau_wake"], parameters["r_out"] * compare.HEAVY_LOAD_F)
    return light, heavy, dict(FIGURES, vref_settle_us=1e6 * settle)


@pytest.mark.parametrize("tau, r_out, gain", [(1.4e-6, 443e3, 1.2), (2.6e-6, 455e3, 1.5), (1.4e-6, 300e3, 3.0)])
def test_the_wake_fit_returns_the_parameters_that_made_the_wake(tau, r_out, gain):
    made = dict(MODEL, tau_wake=tau, r_out=r_out, overdrive=gain, ready_started=0.0)
    light, heavy, heavy_figures = fitted_events(made)
    wake = compare.fit_wake(FIGURES, heavy_figures, light, heavy)
    assert wake["tau_wake"] == pytest.approx(tau, rel=1e-3)
    assert wake["r_out"] == pytest.approx(r_out, rel=1e-3)
    assert wake["overdrive"] == pytest.approx(gain, rel=1e-2)
    assert wake["ready_filter"] == pytest.approx(MODEL["ready_filter"])
    assert wake["ready_started"] == pytest.approx(1 - math.exp(-1e-6 / tau), rel=1e-3)
    assert wake["ready_window"] == 6e-3
    assert wake["idd"] == pytest.approx(20e-6) and wake["ipd"] == pytest.approx(2e-9)


def test_the_wake_fit_reads_each_load_in_its_place():
    made = dict(MODEL, tau_wake=1.4e-6, r_out=443e3, overdrive=1.2, ready_started=0.0)
    light, heavy, heavy_figures = fitted_events(made)
    with pytest.raises(compare.ModelError, match="no wake pole"):
        compare.fit_wake(FIGURES, heavy_figures, heavy, light)


def test_an_unsettled_wake_fails():
    with pytest.raises(compare.ModelError, match="did not settle"):
        compare.fit_wake(dict(FIGURES, vref_settle_us=999), FIGURES, EVENTS, EVENTS)
    with pytest.raises(compare.ModelError, match="did not settle"):
        compare.fit_wake(FIGURES, dict(FIGURES, vref_settle_us=999), EVENTS, EVENTS)


def test_a_hand_off_after_raw_or_a_filter_that_runs_backwards_fails():
    with pytest.raises(compare.ModelError, match="hand-off"):
        compare.fit_wake(FIGURES, FIGURES, dict(EVENTS, handoff=19.5e-6), EVENTS)
    with pytest.raises(compare.ModelError, match="filter"):
        compare.fit_wake(FIGURES, FIGURES, dict(EVENTS, raw=20.4e-6, ready=19e-6), EVENTS)


def test_the_output_pole_reproduces_the_settling_time():
    rc = compare.fit_pole(1.1e-6, 6.87e-6)
    assert compare.settle_time(1.1e-6, rc) == pytest.approx(6.87e-6, rel=1e-6)
    assert compare.fit_pole(1.1e-6, 2 * 6.87e-6) > 2 * rc
    with pytest.raises(compare.ModelError):
        compare.fit_pole(1.1e-6, 1e-6)


# WAKE SIGNALS

def test_crossings_by_direction():
    time = [0, 1, 2, 3, 4]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert compare.crossings(time, values, 0.25, True) == pytest.approx([0.25, 2.25])
    assert compare.crossings(time, values, 0.25, False) == pytest.approx([1.75, 3.75])
    assert compare.crossings(time, values, 2.0, True) == []


def wake_waves(raw=((15e-6, 15.5e-6), (16e-6, None)), kick_fall=11e-6, ready=(17.4e-6,)):
    """A wake-up at 1.2 V sampled every 10 ns: EN at 10 us, KICK falling at kick_fall, RAW high over the
    given spans and READY rising at the given times."""
    time = [k * 10e-9 for k in range(3001)]
    high = lambda t, spans: any(start <= t and (stop is None or t < stop) for start, stop in spans)
    return {"time": time, "v(vdd)": [1.2] * len(time), "v(en)": [1.2 * (t >= 10e-6) for t in time],
            "v(xdut.kick)": [1.2 * (10e-6 <= t < kick_fall) for t in time],
            "v(xdut.xready.raw)": [1.2 * high(t, raw) for t in time],
            "v(ready)": [1.2 * high(t, [(start, None) for start in ready[-1:]] + [(start, start + 0.2e-6) for start in ready[:-1]])
                         for t in time]}


def test_wake_events_take_the_last_raw_before_the_last_ready():
    events = compare.wake_events(wake_waves())
    assert events["edge"] == pytest.approx(10e-6, abs=10e-9)
    assert events["handoff"] == pytest.approx(11e-6, abs=10e-9)
    assert events["raw"] == pytest.approx(16e-6, abs=10e-9)
    assert events["ready"] == pytest.approx(17.4e-6, abs=10e-9)
    twice = compare.wake_events(wake_waves(raw=((12e-6, 13e-6), (20e-6, None)), ready=(13.2e-6, 21e-6)))
    assert twice["raw"] == pytest.approx(20e-6, abs=10e-9) and twice["ready"] == pytest.approx(21e-6, abs=10e-9)


def test_a_wake_file_without_raw_fails(tmp_path):
    path = tmp_path / "wake.data"
    path.write_text(" time v(vdd) v(en) v(vref) v(ready) v(xdut.kick)\n"
                    + "".join(f" {k * 1e-8} 1.2 1.2 0.66 1.2 0\n" for k in range(20)))
    with pytest.raises(compare.ModelError, match="raw"):
        compare.read_waves(path, compare.WAKE_SIGNALS)


def test_wake_events_missing_fail():
    with pytest.raises(compare.ModelError, match="READY never rose"):
        compare.wake_events(wake_waves(ready=(5e-6,)))
    with pytest.raises(compare.ModelError, match="RAW did not rise"):
        compare.wake_events(wake_waves(raw=((18e-6, None),)))
    with pytest.raises(compare.ModelError, match="KICK did not fall"):
        compare.wake_events(wake_waves(kick_fall=17e-6))
    flat = wake_waves()
    flat["v(en)"] = [0.0] * len(flat["time"])
    with pytest.raises(compare.ModelError, match="EN never rose"):
        compare.wake_events(flat)


# READY'S TIMING

def test_the_window_holds_once_the_replica_lead_is_inside():
    # Behind a core at its final value at once, VREF's lag is exp(-t / rc), and the window holds once
    # (1 + g) l < s (1 + g l).
    rc = MODEL["r_out"] * compare.HEAVY_LOAD_F
    share = compare.READY_WINDOW
    for gain in (0.0, 3.0):
        parameters = dict(MODEL, tau_wake=1e-12, overdrive=gain)
        expected = rc * math.log((1 + gain - share * gain) / share)
        assert compare.window_time(parameters, compare.HEAVY_LOAD_F) == pytest.approx(expected, rel=1e-4), gain
        assert compare.ready_time(parameters, compare.HEAVY_LOAD_F) == pytest.approx(expected + 1.4e-6, rel=1e-4)


def test_ready_waits_for_the_hand_off_behind_a_fast_output():
    parameters = dict(MODEL, tau_wake=2e-6, r_out=1e-3)
    expected = 2e-6 * math.log(2) + MODEL["ready_filter"]
    assert compare.ready_time(parameters, compare.LOAD_F) == pytest.approx(expected, rel=1e-6)


def test_the_overdrive_is_fitted_back():
    for gain in (0.5, 4.0):
        t_window = compare.window_time(dict(MODEL, overdrive=gain), compare.HEAVY_LOAD_F)
        assert compare.fit_overdrive(MODEL, t_window) == pytest.approx(gain, rel=1e-4)
    with pytest.raises(compare.ModelError, match="no overdrive"):
        compare.fit_overdrive(MODEL, 0.5 * compare.window_time(dict(MODEL, overdrive=0.0), compare.HEAVY_LOAD_F))


def test_the_wake_time_is_the_later_of_vref_and_ready():
    light = dict(MODEL, tau_wake=2e-6, ready_filter=20e-6)
    assert compare.wake_time(light, compare.LOAD_F) == pytest.approx(compare.ready_time(light, compare.LOAD_F))
    quick = dict(MODEL, tau_wake=2e-6, ready_filter=1e-9, ready_window=0.05, overdrive=0.0)
    assert compare.wake_time(quick, compare.LOAD_F) == pytest.approx(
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
    assert f"tran {compare.MAX_STEP} {stop:.6g}" in transistors and f"tran {compare.MAX_STEP} {stop:.6g}" in model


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
    assert figures["t_wake_us"] == pytest.approx(1e6 * compare.wake_time(MODEL, load), abs=0.1)


@pytest.mark.parametrize("gain", [0.0, 4.0])
def test_the_compiled_model_delays_ready_by_its_overdrive_alone(osdi, tmp_path, gain):
    parameters = dict(MODEL, overdrive=gain)
    text = compare.run_ngspice(tmp_path, "wake", compare.model_wake_deck(osdi, 1.2, 27, parameters,
                                                                         compare.HEAVY_LOAD_F))
    figures = compare.read_figures(text, ("vref_settle_us", "t_wake_us"))
    rc = MODEL["r_out"] * compare.HEAVY_LOAD_F
    assert figures["vref_settle_us"] == pytest.approx(1e6 * compare.settle_time(MODEL["tau_wake"], rc), abs=0.05)
    assert figures["t_wake_us"] == pytest.approx(1e6 * compare.ready_time(parameters, compare.HEAVY_LOAD_F), abs=0.1)


def test_the_compiled_model_holds_ready_for_its_filter(osdi, tmp_path):
    slow = dict(MODEL, ready_filter=8e-6)
    text = compare.run_ngspice(tmp_path, "wake", compare.model_wake_deck(osdi, 1.2, 27, slow))
    figures = compare.read_figures(text, ("vref_settle_us", "t_wake_us"))
    assert figures["t_wake_us"] == pytest.approx(1e6 * compare.ready_time(slow, compare.LOAD_F), abs=0.1)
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
    # 3 mV in 1 us leaves VREF about 2.8 mV behind, inside the 4 mV window without overdrive and outside
    # it with the replica leading by three times that.
    flat = dict(MODEL, line=0.05, supply_high=0.05, overdrive=0.0)
    error, ready = model_step(osdi, tmp_path, flat)
    assert error == pytest.approx(100 * 0.05 * 0.06 / compare.model_vref(MODEL, 27.0), rel=1e-3)
    assert ready > 1.1
    _, ready = model_step(osdi, tmp_path, dict(flat, overdrive=2.0))
    assert ready < 0.1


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
