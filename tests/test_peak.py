import pytest

from figures import run_deck

FALL = "set readyfrom = 4e-05\n"


def figures_of(tmp_path, vref, pulse=FALL):
    """Runs the peak measure on a known VREF waveform and returns its figures."""
    return run_deck(tmp_path, "peak VREF error on known signals", vref,
                    pulse + "save v(vref)\ntran 10n 80u\nlinearize v(vref)\n", "bench/peak.inc")


def peak(tmp_path, vref, pulse=FALL):
    return figures_of(tmp_path, vref, pulse)["vref_peak_err_pct"]


def test_overshoot_after_the_pulse(tmp_path):
    vref = "vref VREF 0 pwl(0 0 10u 0.6 20u 0.66 41u 0.66 45u 0.682 50u 0.66 80u 0.66)\n"
    assert peak(tmp_path, vref) == pytest.approx(100 * 0.022 / 0.66, abs=0.02)


def test_undershoot_counts_as_well(tmp_path):
    vref = "vref VREF 0 pwl(0 0 20u 0.66 41u 0.66 42u 0.33 50u 0.66 80u 0.66)\n"
    assert peak(tmp_path, vref) == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.627, 0.6732), (0.6732, 0.627)])
def test_worst_of_both_orders(tmp_path, first, second):
    vref = f"vref VREF 0 pwl(0 0.66 41u 0.66 44u {first} 47u 0.66 50u {second} 53u 0.66 80u 0.66)\n"
    assert peak(tmp_path, vref) == pytest.approx(5, abs=0.02)


def test_error_before_the_pulse_is_left_out(tmp_path):
    vref = "vref VREF 0 pwl(0 0 20u 0.66 30u 0.726 35u 0.66 41u 0.66 45u 0.6666 50u 0.66 80u 0.66)\n"
    assert peak(tmp_path, vref) == pytest.approx(1, abs=0.02)


def test_final_value_from_the_end_of_the_run(tmp_path):
    vref = "vref VREF 0 pwl(0 0.60 40u 0.60 45u 0.66 80u 0.66)\n"
    assert peak(tmp_path, vref) == pytest.approx(100 * 0.06 / 0.66, abs=0.05)


def test_without_a_pulse_it_fails(tmp_path):
    vref = "vref VREF 0 pwl(0 0 20u 0.66 80u 0.66)\n"
    assert peak(tmp_path, vref, pulse="set readyfrom = 0\n") == 999


def test_overshoot_has_its_sign(tmp_path):
    vref = "vref VREF 0 pwl(0 0.66 41u 0.66 42u 0.33 45u 0.6732 50u 0.66 80u 0.66)\n"
    figures = figures_of(tmp_path, vref)
    assert figures["vref_peak_err_pct"] == pytest.approx(50, abs=0.1)
    assert figures["vref_overshoot_pct"] == pytest.approx(2, abs=0.02)


def test_undershoot_alone_is_no_overshoot(tmp_path):
    vref = "vref VREF 0 pwl(0 0.66 41u 0.66 42u 0 50u 0.66 80u 0.66)\n"
    assert figures_of(tmp_path, vref)["vref_overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_missing_vref_fails(tmp_path):
    figures = run_deck(tmp_path, "peak VREF error without VREF", "vother OTHER 0 0.66\n",
                       FALL + "save v(other)\ntran 10n 80u\n", "bench/peak.inc")
    assert figures["vref_peak_err_pct"] == 999
    assert figures["vref_overshoot_pct"] == 999


def test_dead_reference_fails(tmp_path):
    vref = "vref VREF 0 pwl(0 0.66 40u 0.66 41u 0 80u 0)\n"
    assert peak(tmp_path, vref) == 999
