import pytest

from figures import run_deck

SUPPLY = "vmacro VDD 0 1.2\n"
PRINT = ('let edgeus = $edge * 1e6\nlet fromus = $readyfrom * 1e6\n'
         'echo "pulse_edge_us = $&edgeus"\necho "pulse_from_us = $&fromus"\n')


def edges(tmp_path, enable):
    """Runs the pulse edges on an EN waveform and returns EN's last rise and fall in microseconds."""
    return run_deck(tmp_path, "pulse edges on known signals", SUPPLY + enable,
                    "save v(vdd) v(en)\ntran 10n 60u\n", "bench/pulse.inc", after=PRINT)


def test_edges_of_a_pulse_after_the_wake(tmp_path):
    enable = "ven EN 0 pwl(0 0 10u 0 10.01u 1.2 40u 1.2 40.01u 0 42u 0 42.01u 1.2 60u 1.2)\n"
    figures = edges(tmp_path, enable)
    assert figures["pulse_edge_us"] == pytest.approx(42.01, abs=0.02)
    assert figures["pulse_from_us"] == pytest.approx(40.01, abs=0.02)


def test_short_pulse_keeps_its_order(tmp_path):
    enable = "ven EN 0 pwl(0 0 10u 0 10.01u 1.2 40u 1.2 40.01u 0 40.03u 0 40.04u 1.2 60u 1.2)\n"
    figures = edges(tmp_path, enable)
    assert figures["pulse_from_us"] < figures["pulse_edge_us"]
    assert figures["pulse_edge_us"] - figures["pulse_from_us"] == pytest.approx(0.03, abs=0.015)


def test_without_a_pulse_every_ready_rise_counts(tmp_path):
    figures = edges(tmp_path, "ven EN 0 pwl(0 0 10u 0 10.01u 1.2 60u 1.2)\n")
    assert figures["pulse_edge_us"] == pytest.approx(10.01, abs=0.02)
    assert figures["pulse_from_us"] == 0


def test_missing_enable_gives_no_edges(tmp_path):
    figures = edges(tmp_path, "")
    assert "pulse_edge_us" not in figures or figures["pulse_edge_us"] == 0
