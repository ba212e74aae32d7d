import pytest

from figures import run_deck

SUPPLY = "vmacro VDD 0 1.2\n"
TRAN = "save v(vdd) v(eni)\ntran 10n 8u\nlet eni = v(eni)\n"


def off_time(tmp_path, enable, fall="2.01e-06"):
    """Runs the off-time measure on an ENI waveform with EN's fall given, and returns the figure in us."""
    control = TRAN + f'set readyfrom = "{fall}"\n'
    figures = run_deck(tmp_path, "off time on known signals", SUPPLY + enable, control, "bench/offtime.inc")
    return figures["off_time_us"]


def test_one_microsecond(tmp_path):
    enable = "veni ENI 0 pwl(0 1.2 2.02u 1.2 2.03u 0 3.0u 0 3.02u 1.2)\n"
    assert off_time(tmp_path, enable) == pytest.approx(1.0, abs=0.01)


def test_two_microseconds(tmp_path):
    enable = "veni ENI 0 pwl(0 1.2 2.02u 1.2 2.03u 0 4.0u 0 4.02u 1.2)\n"
    assert off_time(tmp_path, enable) == pytest.approx(2.0, abs=0.01)


def test_rise_before_the_fall_is_ignored(tmp_path):
    enable = "veni ENI 0 pwl(0 0 1u 0 1.02u 1.2 2.02u 1.2 2.03u 0 3.0u 0 3.02u 1.2)\n"
    assert off_time(tmp_path, enable) == pytest.approx(1.0, abs=0.01)


def test_fall_of_eni_is_not_taken(tmp_path):
    enable = "veni ENI 0 pwl(0 1.2 2.5u 1.2 2.52u 0 3.5u 0 3.52u 1.2)\n"
    assert off_time(tmp_path, enable) == pytest.approx(1.5, abs=0.01)


def test_eni_that_never_returns_fails(tmp_path):
    enable = "veni ENI 0 pwl(0 1.2 2.02u 1.2 2.03u 0)\n"
    assert off_time(tmp_path, enable) == 999


def test_eni_that_never_falls_fails(tmp_path):
    assert off_time(tmp_path, "veni ENI 0 1.2\n") == 999


def test_without_an_enable_fall_fails(tmp_path):
    enable = "veni ENI 0 pwl(0 1.2 2.02u 1.2 2.03u 0 3.0u 0 3.02u 1.2)\n"
    assert off_time(tmp_path, enable, fall="0") == 999


def test_missing_eni_fails(tmp_path):
    assert off_time(tmp_path, "") == 999
