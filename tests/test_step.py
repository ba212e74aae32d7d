import pytest

from figures import run_deck

# The supply of the step bench at typical. VREF sits at 0.66 V and READY is high unless a case says otherwise.
SUPPLY = ("vmacro VDD 0 pwl(0 1.2 60u 1.2 61u 1.26 100u 1.26 101u 1.2 140u 1.2 150u 1.1 200u 1.1 201u 1.32"
          " 260u 1.32 261u 1.1 320u 1.1)\n")
READY = "vready READY 0 1.3\n"


def pulse(start, top, end):
    """PWL points of a flat excursion of VREF to top between start and end (us), with 10 ns edges."""
    return f"{start}u 0.66 {start + 0.01}u {top} {end}u {top} {end + 0.01}u 0.66 "


def vref(*excursions):
    return "vvref VREF 0 pwl(0 0.66 " + "".join(excursions) + "320u 0.66)\n"


def step(tmp_path, sources):
    """Runs the supply-step measure on sources with known answers and returns its figures."""
    return run_deck(tmp_path, "supply-step measure on known signals", sources,
                    "save v(vdd) v(vref) v(ready)\ntran 20n 320u\n"
                    "set smallbounds = ( 60e-6 100e-6 140e-6 )\nset widebounds = ( 200e-6 260e-6 320e-6 )\n",
                    "bench/step.inc")


def test_worst_small_step_error_is_picked_in_either_order(tmp_path):
    first = step(tmp_path, SUPPLY + READY + vref(pulse(61, 0.66792, 62), pulse(101, 0.6567, 102)))
    second = step(tmp_path, SUPPLY + READY + vref(pulse(61, 0.6567, 62), pulse(101, 0.66792, 102)))
    assert first["vref_step_err_pct"] == pytest.approx(1.2, abs=0.01)
    assert second["vref_step_err_pct"] == pytest.approx(1.2, abs=0.01)


def test_an_error_below_the_settled_value_counts_as_much_as_one_above(tmp_path):
    figures = step(tmp_path, SUPPLY + READY + vref(pulse(61, 0.65208, 62)))
    assert figures["vref_step_err_pct"] == pytest.approx(1.2, abs=0.01)


def test_settled_value_is_the_end_of_each_level(tmp_path):
    # VREF creeps from 0.66 V to 0.6666 V over the first level, so its start is 0.99% off the end.
    creeping = "vvref VREF 0 pwl(0 0.66 60u 0.66 98u 0.6666 320u 0.6666)\n"
    figures = step(tmp_path, SUPPLY + READY + creeping)
    assert figures["vref_step_err_pct"] == pytest.approx(0.990, abs=0.01)


def test_clean_steps_read_zero(tmp_path):
    figures = step(tmp_path, SUPPLY + READY + vref())
    assert figures["vref_step_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ready_step_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ready_latency_us"] == 0


def test_wide_steps_give_the_largest_error_and_the_longest_run(tmp_path):
    # 2% for 0.5 us on the way up, 1.5% for 1 us on the way down, and the other way round.
    up_first = step(tmp_path, SUPPLY + READY + vref(pulse(201, 0.6732, 201.5), pulse(261, 0.6501, 262)))
    down_first = step(tmp_path, SUPPLY + READY + vref(pulse(201, 0.6501, 202), pulse(261, 0.6732, 261.5)))
    for figures in (up_first, down_first):
        assert figures["ready_step_err_pct"] == pytest.approx(2.0, abs=0.01)
        assert figures["ready_latency_us"] == pytest.approx(1.0, abs=0.05)
        assert figures["vref_step_err_pct"] == pytest.approx(0, abs=1e-6)


def test_wide_step_errors_with_ready_low_do_not_count(tmp_path):
    ready = "vready READY 0 pwl(0 1.3 200.9u 1.3 200.91u 0 202u 0 202.01u 1.3 320u 1.3)\n"
    figures = step(tmp_path, SUPPLY + ready + vref(pulse(201, 0.6732, 201.5), pulse(261, 0.6501, 262)))
    assert figures["ready_step_err_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["ready_latency_us"] == pytest.approx(1.0, abs=0.05)


def test_latency_counts_an_excursion_that_outlasts_the_flag(tmp_path):
    # VREF is 3% off from 261 to 265 us and READY falls only at 261.7 us.
    ready = "vready READY 0 pwl(0 1.3 261.7u 1.3 261.71u 0 300u 0 300.01u 1.3 320u 1.3)\n"
    figures = step(tmp_path, SUPPLY + ready + vref(pulse(261, 0.6402, 265)))
    assert figures["ready_latency_us"] == pytest.approx(0.7, abs=0.05)
    assert figures["ready_step_err_pct"] == pytest.approx(3.0, abs=0.01)


def test_ready_low_at_the_end_fails_by_value(tmp_path):
    ready = "vready READY 0 pwl(0 1.3 300u 1.3 300.01u 0 320u 0)\n"
    figures = step(tmp_path, SUPPLY + ready + vref())
    assert figures["ready_step_err_pct"] == 999
    assert figures["ready_latency_us"] == 999


def test_missing_ready_signal_fails_by_value(tmp_path):
    figures = step(tmp_path, SUPPLY + vref())
    assert figures.get("ready_step_err_pct", 999) == 999
    assert figures.get("ready_latency_us", 999) == 999


def test_missing_output_fails_by_value(tmp_path):
    figures = step(tmp_path, SUPPLY + READY)
    assert figures.get("vref_step_err_pct", 999) == 999
    assert figures.get("ready_step_err_pct", 999) == 999


def test_output_at_zero_fails_by_value(tmp_path):
    figures = step(tmp_path, SUPPLY + READY + "vvref VREF 0 0\n")
    assert figures["vref_step_err_pct"] == 999
    assert figures["ready_step_err_pct"] == 999


def test_missing_level_times_fail_by_value(tmp_path):
    figures = run_deck(tmp_path, "supply-step measure without its level times", SUPPLY + READY + vref(),
                       "save v(vdd) v(vref) v(ready)\ntran 20n 320u\n", "bench/step.inc")
    assert figures.get("vref_step_err_pct", 999) == 999
    assert figures.get("ready_step_err_pct", 999) == 999
    assert figures.get("ready_latency_us", 999) == 999
