import pytest

from figures import run_deck

# Supplies and a READY edge that every case shares unless it says otherwise.
SUPPLY = "vmacro VDD 0 1.2\niload VDD 0 pwl(0 10n 10u 10n 10.01u 20u 70u 20u)\n"
SETTLING = "vvref VREF 0 pwl(0 0 10u 0 14u 0.66 70u 0.66)\n"
READY_LATE = "vready READY 0 pwl(0 0 16u 0 16.01u 1.2 70u 1.2)\n"


def settle(tmp_path, sources, edge="1e-05", powerdown=1):
    """Runs the settling measure on sources that stand in for a wake-up and returns its figures."""
    return run_deck(tmp_path, "settling measure on known signals", sources,
                    "save v(vdd) v(vref) v(ready) i(vmacro)\ntran 10n 70u\n"
                    f"set edge = {edge}\nset readyfrom = {edge}\nset powerdown = {powerdown}\n",
                    "bench/settle.inc")


def test_wake_ends_at_ready_when_ready_is_later(tmp_path):
    figures = settle(tmp_path, SUPPLY + SETTLING + READY_LATE)
    assert figures["vref_final"] == pytest.approx(0.66, abs=1e-6)
    assert figures["t_wake_us"] == pytest.approx(6.0, abs=0.03)
    assert figures["started"] == 1
    assert figures["vref_err_at_ready_pct"] == pytest.approx(0, abs=0.01)
    assert figures["ready_max_before_v"] == pytest.approx(0, abs=1e-9)


def test_wake_ends_at_vref_when_ready_is_early(tmp_path):
    ready = "vready READY 0 pwl(0 0 12u 0 12.01u 1.2 70u 1.2)\n"
    figures = settle(tmp_path, SUPPLY + SETTLING + ready)
    # VREF enters 1% of 0.66 V at 99% of its 4 us ramp.
    assert figures["t_wake_us"] == pytest.approx(3.96, abs=0.03)
    assert figures["vref_err_at_ready_pct"] == pytest.approx(50, abs=0.5)
    assert figures["started"] == 1


def test_error_at_ready_is_a_magnitude_both_ways(tmp_path):
    below = settle(tmp_path, SUPPLY + SETTLING + "vready READY 0 pwl(0 0 12u 0 12.01u 1.2 70u 1.2)\n")
    above = "vvref VREF 0 pwl(0 0 10u 0 11u 0.99 12u 0.99 14u 0.66 70u 0.66)\n"
    over = settle(tmp_path, SUPPLY + above + "vready READY 0 pwl(0 0 12u 0 12.01u 1.2 70u 1.2)\n")
    assert below["vref_err_at_ready_pct"] == pytest.approx(50, abs=0.5)
    assert over["vref_err_at_ready_pct"] == pytest.approx(50, abs=0.5)


def test_currents_scale_with_the_load(tmp_path):
    single = settle(tmp_path, SUPPLY + SETTLING + READY_LATE)
    double = settle(tmp_path, SUPPLY.replace("10n", "20n").replace("20u", "40u") + SETTLING + READY_LATE)
    assert single["idd_ua"] == pytest.approx(20, rel=1e-3)
    assert single["ipd_na"] == pytest.approx(10, rel=1e-3)
    assert double["idd_ua"] == pytest.approx(40, rel=1e-3)
    assert double["ipd_na"] == pytest.approx(20, rel=1e-3)


def test_no_ready_rise_fails_by_value(tmp_path):
    figures = settle(tmp_path, SUPPLY + SETTLING + "vready READY 0 0\n")
    assert figures["t_wake_us"] == 999
    assert figures["vref_err_at_ready_pct"] == 999
    assert figures["started"] == 0


def test_late_excursion_counts_from_its_end(tmp_path):
    ringing = "vvref VREF 0 pwl(0 0 10u 0 14u 0.66 40u 0.66 40.5u 0.6 41u 0.66 70u 0.66)\n"
    figures = settle(tmp_path, SUPPLY + ringing + READY_LATE)
    assert figures["t_wake_us"] == pytest.approx(30.95, abs=0.05)


def test_output_outside_its_window_has_not_started(tmp_path):
    high = "vvref VREF 0 pwl(0 0 10u 0 14u 0.8 70u 0.8)\n"
    figures = settle(tmp_path, SUPPLY + high + READY_LATE)
    assert figures["started"] == 0


def test_ready_glitch_before_the_edge_is_reported(tmp_path):
    glitch = "vready READY 0 pwl(0 0 5u 0 5.01u 0.5 5.5u 0.5 5.51u 0 16u 0 16.01u 1.2 70u 1.2)\n"
    figures = settle(tmp_path, SUPPLY + SETTLING + glitch)
    assert figures["ready_max_before_v"] == pytest.approx(0.5, abs=1e-6)


def test_ipd_is_printed_only_from_power_down(tmp_path):
    figures = settle(tmp_path, SUPPLY + SETTLING + READY_LATE, powerdown=0)
    assert "ipd_na" not in figures
    assert figures["idd_ua"] == pytest.approx(20, rel=1e-3)


def test_missing_ready_signal_gives_no_passing_wake(tmp_path):
    figures = settle(tmp_path, SUPPLY + SETTLING)
    assert figures.get("t_wake_us", 999) == 999
    assert figures.get("started", 0) == 0


def test_error_while_ready_is_high_reads_the_early_rise(tmp_path):
    early = settle(tmp_path, SUPPLY + SETTLING + "vready READY 0 pwl(0 0 12u 0 12.01u 1.2 70u 1.2)\n")
    late = settle(tmp_path, SUPPLY + SETTLING + READY_LATE)
    # VREF is half way up its ramp when READY rises at 12 us.
    assert early["ready_err_max_pct"] == pytest.approx(50, abs=0.5)
    assert late["ready_err_max_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.6732, 0.6402), (0.6402, 0.6732)])
def test_error_while_ready_is_high_takes_the_worst_excursion(tmp_path, first, second):
    # Excursions of +2% and -3% while READY is high, in either order.
    vref = (f"vvref VREF 0 pwl(0 0 10u 0 14u 0.66 30u 0.66 30.5u {first} 31u 0.66 "
            f"40u 0.66 40.5u {second} 41u 0.66 70u 0.66)\n")
    figures = settle(tmp_path, SUPPLY + vref + READY_LATE)
    assert figures["ready_err_max_pct"] == pytest.approx(3.0, abs=0.05)


def test_error_while_ready_is_low_does_not_count(tmp_path):
    vref = "vvref VREF 0 pwl(0 0 10u 0 14u 0.66 30u 0.66 30.5u 0.6402 31u 0.66 70u 0.66)\n"
    ready = "vready READY 0 pwl(0 0 16u 0 16.01u 1.2 29u 1.2 29.01u 0 32u 0 32.01u 1.2 70u 1.2)\n"
    figures = settle(tmp_path, SUPPLY + vref + ready)
    assert figures["ready_err_max_pct"] == pytest.approx(0, abs=0.01)


def test_error_while_ready_is_high_counts_from_readyfrom(tmp_path):
    # READY high through an excursion before readyfrom, as in a settled macro before an EN pulse.
    vref = "vvref VREF 0 pwl(0 0.66 20u 0.66 20.5u 0.6402 21u 0.66 30u 0.66 30.5u 0.6732 31u 0.66 70u 0.66)\n"
    ready = "vready READY 0 1.2\n"
    figures = settle(tmp_path, SUPPLY + vref + ready, edge="2.5e-05")
    assert figures["ready_err_max_pct"] == pytest.approx(2.0, abs=0.05)


def test_error_while_ready_is_high_fails_without_ready(tmp_path):
    never = settle(tmp_path, SUPPLY + SETTLING + "vready READY 0 0\n")
    missing = settle(tmp_path, SUPPLY + SETTLING)
    assert never["ready_err_max_pct"] == 999
    assert missing.get("ready_err_max_pct", 999) == 999
