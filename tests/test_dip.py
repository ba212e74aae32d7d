import pytest

from figures import run_deck

SUPPLY = "vmacro VDD 0 pwl(0 1.2 40u 1.2 41u 1.05 43u 1.05 44u 1.2 100u 1.2)\n"
# VREF falls 2% by 41 us, rises 1% above by 43 us and is back at 45 us.
DIP = "vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6468 43u 0.6666 45u 0.66 100u 0.66)\n"
# READY falls at 40.5 us, with VREF 1% low, and is back at 49.5 us.
READY = "vready READY 0 pwl(0 1.2 40.5u 1.2 40.51u 0 49.5u 0 49.51u 1.2 100u 1.2)\n"


def dip(tmp_path, sources, start="40u"):
    return run_deck(tmp_path, "supply dip measure on known signals", sources,
                    f"save v(vdd) v(vref) v(ready)\ntran 10n 100u\nset start = {start}\n", "bench/dip.inc")


def test_a_dip_with_both_excursions(tmp_path):
    figures = dip(tmp_path, SUPPLY + DIP + READY)
    assert figures["vref_fall_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["vref_rise_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["ready_low_us"] == pytest.approx(9.0, abs=0.05)
    assert figures["ready_fell"] == 1
    assert figures["ready_err_max_pct"] == pytest.approx(1.0, abs=0.03)


def test_the_excursions_swap_with_the_sign(tmp_path):
    mirrored = "vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6732 43u 0.6534 45u 0.66 100u 0.66)\n"
    figures = dip(tmp_path, SUPPLY + mirrored + READY)
    assert figures["vref_fall_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["vref_rise_pct"] == pytest.approx(2.0, abs=0.01)


def test_a_ready_that_stays_high_reads_the_whole_excursion(tmp_path):
    figures = dip(tmp_path, SUPPLY + DIP + "vready READY 0 1.2\n")
    assert figures["ready_fell"] == 0
    assert figures["ready_low_us"] == pytest.approx(0, abs=1e-6)
    assert figures["ready_err_max_pct"] == pytest.approx(2.0, abs=0.01)


def test_a_ready_low_before_the_dip_fails(tmp_path):
    late = "vready READY 0 pwl(0 0 45u 0 45.01u 1.2 100u 1.2)\n"
    figures = dip(tmp_path, SUPPLY + DIP + late)
    assert figures["vref_fall_pct"] == 999
    assert figures["ready_low_us"] == 999
    assert figures["ready_err_max_pct"] == 999


def test_a_ready_that_never_returns_fails(tmp_path):
    stuck = "vready READY 0 pwl(0 1.2 40.5u 1.2 40.51u 0 100u 0)\n"
    figures = dip(tmp_path, SUPPLY + DIP + stuck)
    assert figures["ready_err_max_pct"] == 999
    assert figures["ready_fell"] == 1


def test_a_missing_ready_fails(tmp_path):
    figures = dip(tmp_path, SUPPLY + DIP + "rready READY2 0 1k\nvready2 READY2 0 1.2\n")
    assert figures["vref_fall_pct"] == 999
    assert figures["ready_err_max_pct"] == 999


def test_a_macro_back_in_its_window_has_recovered(tmp_path):
    figures = dip(tmp_path, SUPPLY + DIP + READY)
    assert figures["vref_err_end_pct"] == pytest.approx(0, abs=0.01)
    assert figures["recovered"] == 1


def test_a_vref_that_ends_two_percent_low_has_not_recovered(tmp_path):
    low = "vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6468 100u 0.6468)\n"
    figures = dip(tmp_path, SUPPLY + low + READY)
    assert figures["vref_err_end_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["recovered"] == 0


def test_a_vref_just_inside_one_percent_has_recovered_in_both_directions(tmp_path):
    for end in (0.6541, 0.6659):
        shifted = f"vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6468 60u {end} 100u {end})\n"
        folder = tmp_path / str(end)
        folder.mkdir()
        figures = dip(folder, SUPPLY + shifted + READY)
        assert figures["vref_err_end_pct"] == pytest.approx(100 * abs(end - 0.66) / 0.66, abs=0.01)
        assert figures["recovered"] == 1


def test_a_ready_that_falls_again_before_the_end_has_not_recovered(tmp_path):
    again = "vready READY 0 pwl(0 1.2 40.5u 1.2 40.51u 0 49.5u 0 49.51u 1.2 99.5u 1.2 99.51u 0 100u 0)\n"
    figures = dip(tmp_path, SUPPLY + DIP + again)
    assert figures["vref_err_end_pct"] == pytest.approx(0, abs=0.01)
    assert figures["recovered"] == 0


def test_a_missing_ready_has_not_recovered(tmp_path):
    figures = dip(tmp_path, SUPPLY + DIP + "rready READY2 0 1k\nvready2 READY2 0 1.2\n")
    assert figures["vref_err_end_pct"] == 999
    assert figures["recovered"] == 0


def test_the_error_after_the_supply_returns_leaves_out_the_fall(tmp_path):
    # READY stays high through the fall with VREF 2% low at 41 us, and VREF is 0.5% high at 46 us, after the
    # supply is back at 44 us.
    late = "vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6468 44u 0.66 46u 0.6633 48u 0.66 100u 0.66)\n"
    figures = dip(tmp_path, SUPPLY + late + "vready READY 0 1.2\n")
    assert figures["ready_err_max_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["ready_err_return_pct"] == pytest.approx(0.5, abs=0.01)


def test_the_error_after_the_supply_returns_reads_a_high_ready_after_it(tmp_path):
    # READY falls at 40.5 us and rises again at 44.5 us, with VREF still 1.5% low.
    slow = "vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6468 44u 0.6468 44.5u 0.6501 47u 0.66 100u 0.66)\n"
    early = "vready READY 0 pwl(0 1.2 40.5u 1.2 40.51u 0 44.5u 0 44.51u 1.2 100u 1.2)\n"
    figures = dip(tmp_path, SUPPLY + slow + early)
    assert figures["ready_err_return_pct"] == pytest.approx(1.5, abs=0.02)


def test_a_supply_that_never_returns_fails_the_error_after_the_return(tmp_path):
    stays_low = "vmacro VDD 0 pwl(0 1.2 40u 1.2 41u 1.05 100u 1.05)\n"
    figures = dip(tmp_path, stays_low + DIP + "vready READY 0 1.2\n")
    assert figures["ready_err_max_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["ready_err_return_pct"] == 999


@pytest.mark.parametrize("first, second", [(0.6633, 0.6547), (0.6547, 0.6633)])
def test_the_error_after_the_supply_returns_takes_the_worst_excursion(tmp_path, first, second):
    # Excursions of +0.5% and -0.8% with READY high after the supply is back at 44 us, in either order.
    vref = (f"vvref VREF 0 pwl(0 0.66 40u 0.66 41u 0.6468 44u 0.66 50u 0.66 50.5u {first} 51u 0.66 "
            f"60u 0.66 60.5u {second} 61u 0.66 100u 0.66)\n")
    figures = dip(tmp_path, SUPPLY + vref + "vready READY 0 1.2\n")
    assert figures["ready_err_return_pct"] == pytest.approx(0.8, abs=0.01)
