import pytest

from figures import run_deck

# VDD falls from 1.1 V at 40 us to 0.75 V at 390 us and returns by 760 us. VREF holds 0.66 V down to
# 1.0 V of supply and then falls at 640 V/s, so it leaves 1% 10.3 us later, at 0.9897 V, both ways.
SUPPLY = "vmacro VDD 0 pwl(0 1.1 40u 1.1 390u 0.75 410u 0.75 760u 1.1 800u 1.1)\n"
SAGGING = "vvref VREF 0 pwl(0 0.66 140u 0.66 390u 0.5 410u 0.5 660u 0.66 800u 0.66)\n"
READY_GOOD = "vready READY 0 pwl(0 1.2 130u 1.2 130.01u 0 700u 0 700.01u 1.2 800u 1.2)\n"


def brownout(tmp_path, sources):
    """Runs the supply-fall measure on sources with known answers and returns its figures."""
    return run_deck(tmp_path, "supply-fall measure on known signals", sources,
                    "save v(vdd) v(vref) v(ready)\ntran 100n 800u\nset settled = 40e-6\nset vlow = 0.75\n",
                    "bench/brownout.inc")


def test_regulating_minimum_and_a_clean_flag(tmp_path):
    figures = brownout(tmp_path, SUPPLY + SAGGING + READY_GOOD)
    assert figures["vdd_regulating_v"] == pytest.approx(0.9897, abs=0.002)
    assert figures["ready_err_max_pct"] == pytest.approx(0, abs=0.01)


def test_ready_held_too_long_reports_its_error(tmp_path):
    # READY falls only at 200 us, where VREF is 0.6216 V, 5.82% low.
    late = "vready READY 0 pwl(0 1.2 200u 1.2 200.01u 0 700u 0 700.01u 1.2 800u 1.2)\n"
    figures = brownout(tmp_path, SUPPLY + SAGGING + late)
    assert figures["ready_err_max_pct"] == pytest.approx(5.82, abs=0.05)


def test_ready_raised_early_on_the_return_reports_its_error(tmp_path):
    # READY rises at 610 us, where VREF is 0.628 V, 4.85% low.
    early = "vready READY 0 pwl(0 1.2 130u 1.2 130.01u 0 610u 0 610.01u 1.2 800u 1.2)\n"
    figures = brownout(tmp_path, SUPPLY + SAGGING + early)
    assert figures["ready_err_max_pct"] == pytest.approx(4.85, abs=0.05)


def test_a_later_loss_raises_the_minimum(tmp_path):
    # VREF that sags from 1.05 V of supply leaves 1% at 1.0397 V.
    sooner = "vvref VREF 0 pwl(0 0.66 90u 0.66 340u 0.5 460u 0.5 710u 0.66 800u 0.66)\n"
    figures = brownout(tmp_path, SUPPLY + sooner + READY_GOOD)
    assert figures["vdd_regulating_v"] == pytest.approx(1.0397, abs=0.002)


def test_output_that_never_leaves_prints_the_bottom_of_the_fall(tmp_path):
    figures = brownout(tmp_path, SUPPLY + "vvref VREF 0 0.66\n" + READY_GOOD)
    assert figures["vdd_regulating_v"] == pytest.approx(0.75, abs=1e-6)


def test_ready_low_at_the_end_fails_by_value(tmp_path):
    stuck = "vready READY 0 pwl(0 1.2 130u 1.2 130.01u 0 800u 0)\n"
    figures = brownout(tmp_path, SUPPLY + SAGGING + stuck)
    assert figures["ready_err_max_pct"] == 999


def test_missing_ready_signal_fails_by_value(tmp_path):
    figures = brownout(tmp_path, SUPPLY + SAGGING)
    assert figures.get("ready_err_max_pct", 999) == 999
