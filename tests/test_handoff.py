import pytest

from figures import run_deck

SUPPLY = "vmacro VDD 0 1.2\n"
KICK_ONCE = "vkick KICK 0 pwl(0 0 10u 0 10.01u 1.2 11u 1.2 11.01u 0 70u 0)\n"
CURRENTS = "vcopy COPY 0 0.5\nvunit UNIT 0 0.15\n"


def handoff(tmp_path, sources, vectors="let kick = v(kick)\nlet copy = v(copy) * 1e-6\nlet unit = v(unit) * 1e-6\n"):
    """Runs the hand-off measure on sources that stand in for a wake-up and returns its figures."""
    return run_deck(tmp_path, "hand-off measure on known signals", sources,
                    "save all\ntran 10n 70u\n" + vectors + "set edge = 1e-05\nset handoffunits = 2\n",
                    "bench/handoff.inc")


def test_one_hand_off_and_both_ratios(tmp_path):
    figures = handoff(tmp_path, SUPPLY + KICK_ONCE + CURRENTS)
    assert figures["handoffs"] == pytest.approx(1, abs=1e-6)
    assert figures["handoff_ratio"] == pytest.approx(0.5 / 0.3, rel=1e-3)
    assert figures["release_ratio"] == pytest.approx(0.5 / 0.15, rel=1e-3)


def test_every_fall_after_the_edge_counts(tmp_path):
    chatter = "vkick KICK 0 pwl(0 1.2 5u 1.2 5.01u 0 10u 0 10.01u 1.2 11u 1.2 11.01u 0 12u 0 12.01u 1.2 13u 1.2 13.01u 0 70u 0)\n"
    figures = handoff(tmp_path, SUPPLY + chatter + CURRENTS)
    assert figures["handoffs"] == pytest.approx(2, abs=1e-6)


def test_rising_kick_is_not_a_hand_off(tmp_path):
    rising = "vkick KICK 0 pwl(0 0 11u 0 11.01u 1.2 70u 1.2)\n"
    figures = handoff(tmp_path, SUPPLY + rising + CURRENTS)
    assert figures["handoffs"] == pytest.approx(0, abs=1e-6)


def test_ratio_follows_the_copy_current(tmp_path):
    double = handoff(tmp_path, SUPPLY + KICK_ONCE + "vcopy COPY 0 1.0\nvunit UNIT 0 0.15\n")
    assert double["handoff_ratio"] == pytest.approx(1.0 / 0.3, rel=1e-3)


def test_missing_reference_current_fails_by_value(tmp_path):
    figures = handoff(tmp_path, SUPPLY + KICK_ONCE + "vcopy COPY 0 0.5\nvunit UNIT 0 0\n")
    assert figures["handoff_ratio"] == 0
    assert figures["release_ratio"] == 0


def test_missing_kick_signal_fails_by_value(tmp_path):
    figures = handoff(tmp_path, SUPPLY + CURRENTS, vectors="let copy = v(copy) * 1e-6\nlet unit = v(unit) * 1e-6\n")
    assert figures.get("handoffs", -1) == -1
