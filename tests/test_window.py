import pytest

from figures import run_deck

SUPPLY = "vmacro VDD 0 1.2\n"

# VREF settles at 0.66 V, is pushed 1.6% up and back from 85 to 135 us, and pulled 1.6% down and back
# from 150 to 200 us. READY rises at 20 us, falls at +0.6% and at -0.5%, and is back 5 us after each.
PUSHED = "vvref VREF 0 pwl(0 0 10u 0 14u 0.66 85u 0.66 110u 0.67056 135u 0.66 150u 0.66 175u 0.64944 200u 0.66 215u 0.66)\n"
READY = ("vready READY 0 pwl(0 0 20u 0 20.01u 1.2 94.375u 1.2 94.385u 0 130u 0 130.01u 1.2 "
         "157.8125u 1.2 157.8225u 0 195u 0 195.01u 1.2 215u 1.2)\n")


def window(tmp_path, sources):
    """Runs the window measure on sources that stand in for the push and pull bench."""
    return run_deck(tmp_path, "window measure on known signals", sources,
                    "save v(vdd) v(vref) v(ready)\ntran 10n 215u\nset pushfrom = 85e-6\nset pullfrom = 150e-6\n",
                    "bench/window.inc")


def test_edges_hold_and_returns(tmp_path):
    figures = window(tmp_path, SUPPLY + PUSHED + READY)
    assert figures["vref_settled"] == pytest.approx(0.66, abs=1e-6)
    assert figures["edge_high_pct"] == pytest.approx(0.6, abs=0.005)
    assert figures["edge_low_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["ready_falls"] == 0
    assert figures["ready_back_high"] == 1
    assert figures["ready_back_low"] == 1


def test_edges_scale_with_the_excursion(tmp_path):
    # READY falls at twice the deviation on both sides.
    ready = READY.replace("94.375u 1.2 94.385u", "103.75u 1.2 103.76u").replace(
        "157.8125u 1.2 157.8225u", "165.625u 1.2 165.635u")
    figures = window(tmp_path, SUPPLY + PUSHED + ready)
    assert figures["edge_high_pct"] == pytest.approx(1.2, abs=0.005)
    assert figures["edge_low_pct"] == pytest.approx(1.0, abs=0.005)


def test_edges_are_relative_to_the_settled_value(tmp_path):
    vref = PUSHED.replace("0.67056", "0.7112").replace("0.64944", "0.6888").replace("0.66", "0.70")
    figures = window(tmp_path, SUPPLY + vref + READY)
    assert figures["vref_settled"] == pytest.approx(0.70, abs=1e-6)
    assert figures["edge_high_pct"] == pytest.approx(0.6, abs=0.005)
    assert figures["edge_low_pct"] == pytest.approx(0.5, abs=0.005)


def test_swapped_directions_give_negative_edges(tmp_path):
    # VREF is pulled while the push is expected and pushed during the pull.
    swapped = PUSHED.replace("0.67056", "X").replace("0.64944", "0.67056").replace("X", "0.64944")
    figures = window(tmp_path, SUPPLY + swapped + READY)
    assert figures["edge_high_pct"] == pytest.approx(-0.6, abs=0.005)
    assert figures["edge_low_pct"] == pytest.approx(-0.5, abs=0.005)


def test_falls_during_the_hold_are_counted(tmp_path):
    chatter = READY.replace("20.01u 1.2 ", "20.01u 1.2 40u 1.2 40.01u 0 41u 0 41.01u 1.2 "
                            "60u 1.2 60.01u 0 61u 0 61.01u 1.2 ")
    figures = window(tmp_path, SUPPLY + PUSHED + chatter)
    assert figures["ready_falls"] == 2
    assert figures["edge_high_pct"] == pytest.approx(0.6, abs=0.005)


def test_short_hold_fails(tmp_path):
    # READY first rises 55 us before the push, short of the 60 us hold.
    late = READY.replace("20u 0 20.01u", "30u 0 30.01u")
    figures = window(tmp_path, SUPPLY + PUSHED + late)
    assert figures["ready_falls"] == 999


def test_ready_that_never_rises_fails(tmp_path):
    figures = window(tmp_path, SUPPLY + PUSHED + "vready READY 0 0\n")
    assert figures["edge_high_pct"] == 999
    assert figures["edge_low_pct"] == 999
    assert figures["ready_falls"] == 999
    assert figures["ready_back_high"] == 0
    assert figures["ready_back_low"] == 0


def test_ready_that_never_falls_gives_no_edge(tmp_path):
    figures = window(tmp_path, SUPPLY + PUSHED + "vready READY 0 pwl(0 0 20u 0 20.01u 1.2 215u 1.2)\n")
    assert figures["edge_high_pct"] == 999
    assert figures["edge_low_pct"] == 999
    assert figures["ready_falls"] == 0


def test_ready_that_stays_low_after_a_push_is_reported(tmp_path):
    stuck = READY.replace("130u 0 130.01u 1.2 157.8125u 1.2 157.8225u 0 195u 0 195.01u 1.2 215u 1.2", "215u 0")
    figures = window(tmp_path, SUPPLY + PUSHED + stuck)
    assert figures["edge_high_pct"] == pytest.approx(0.6, abs=0.005)
    assert figures["ready_back_high"] == 0
    assert figures["edge_low_pct"] == 999
    assert figures["ready_back_low"] == 0


def test_missing_ready_fails(tmp_path):
    figures = window(tmp_path, SUPPLY + PUSHED)
    assert figures.get("edge_high_pct", 999) == 999
    assert figures.get("edge_low_pct", 999) == 999
    assert figures.get("ready_falls", 999) == 999
    assert figures.get("ready_back_high", 0) == 0


def test_missing_vref_fails(tmp_path):
    figures = window(tmp_path, SUPPLY + READY)
    assert figures.get("edge_high_pct", 999) == 999
    assert figures.get("edge_low_pct", 999) == 999
