import subprocess
from pathlib import Path

import pytest

from figures import FIGURE

ROOT = Path(__file__).resolve().parents[1]

# A tank between OUT and VSS behind 9 kOhm, with 1 kOhm across it. At resonance OUT is a tenth of the
# supply, 20 dB of rejection, and elsewhere the tank shorts OUT, so the rejection is higher.
TANK = """vsupply IN 0 dc 0 ac 1
rseries IN OUT 9k
rparallel OUT 0 1k
ltank OUT 0 {inductance}
ctank OUT 0 2.533n
"""


def lowest(tmp_path, sweep, inductance="1m", rejection="-db(v(out))"):
    """Runs the lowest-rejection lines on an AC sweep of the tank and returns the printed figures."""
    deck = tmp_path / "case.sp"
    deck.write_text("lowest rejection on a known network\n" + TANK.format(inductance=inductance)
                    + f".control\nset psrrmin = -999\nac {sweep}\nlet hertz = real(frequency)\n"
                    f"let rejection = {rejection}\n.include {ROOT / 'bench/rejection.inc'}\n"
                    "echo psrr_min_db = $psrrmin\necho deck_end = 1\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert run.returncode == 0 and figures.pop("deck_end", None) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    return figures


def test_resonance_inside_the_band_gives_its_rejection(tmp_path):
    figures = lowest(tmp_path, "dec 20 1 100meg")
    assert figures["psrr_min_db"] == pytest.approx(20.0, abs=0.05)


def test_resonance_above_the_band_is_not_counted(tmp_path):
    # 1 uH puts the resonance at 3.2 MHz; 1 nH at 100 MHz, outside the band.
    inside = lowest(tmp_path, "dec 20 1 100meg", inductance="1u")
    outside = lowest(tmp_path, "dec 20 1 100meg", inductance="1n")
    assert inside["psrr_min_db"] == pytest.approx(20.0, abs=0.5)
    assert outside["psrr_min_db"] > 30


def test_sweep_short_of_ten_megahertz_fails_by_value(tmp_path):
    figures = lowest(tmp_path, "dec 20 1 1meg", inductance="1u")
    assert figures["psrr_min_db"] == -999


def test_sweep_that_starts_above_one_hertz_fails_by_value(tmp_path):
    figures = lowest(tmp_path, "dec 20 100 100meg")
    assert figures["psrr_min_db"] == -999


def test_missing_rejection_fails_by_value(tmp_path):
    figures = lowest(tmp_path, "dec 20 1 100meg", rejection="-db(v(nowhere))")
    assert figures["psrr_min_db"] == -999
