import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["dc", "loop", "noise", "psrr", "load"]


def handback():
    """The control lines, shared by every deck, that turn the transient's last point into nodesets."""
    return (ROOT / "bench/handback.inc").read_text()


def optran_calls(text):
    return [line.split()[1:] for line in text.splitlines() if line.strip().startswith("optran ")]


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_hands_back_from_its_transient_pass(name):
    text = (ROOT / f"bench/{name}.sp").read_text()
    transient = text[text.index("* TRANSIENT PASS"):]
    assert transient.count("\n.include bench/handback.inc\n") == 1
    assert text.count("handback.inc") == 1 and "wrnodev" not in text


@pytest.mark.parametrize("name", DECKS)
def test_no_pass_can_fall_back_to_a_transient(name):
    calls = optran_calls((ROOT / f"bench/{name}.sp").read_text())
    assert len(calls) == 2
    assert all(len(words) == 6 and float(words[3]) == 0 for words in calls)


@pytest.mark.parametrize("name", DECKS)
def test_operating_point_pass_steps_no_sources(name):
    text = (ROOT / f"bench/{name}.sp").read_text()
    operating_point = text[text.index("* OPERATING POINT PASS"):text.index("* TRANSIENT PASS")]
    (words,) = optran_calls(operating_point)
    assert words[0] == "1" and words[2] == "0"


def test_dc_starts_hold_pg_at_both_rails():
    starts = (ROOT / "bench/starts.inc").read_text()
    assert re.search(r"(?m)^shold2 xdut2\.pg VSS HOLD 0 pghold$", starts)
    assert re.search(r"(?m)^shold3 xdut3\.pg VDD HOLD 0 pghold$", starts)
    assert re.search(r"(?m)^xdrive1 EN1 WAKE VDD VSS sg13g2_inv_1$", (ROOT / "bench/dc.sp").read_text())


def test_dc_deck_simulates_the_wake_up_alone_and_adds_the_held_starts_by_name():
    text = (ROOT / "bench/dc.sp").read_text()
    macros = re.findall(r"(?m)^xdut\w*", text)
    probes = re.findall(r"(?m)^xprobe[12] VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u$", text)
    assert macros == ["xdut1"] and len(probes) == 2
    assert text.index("\nxdut1 ") < text.index("\nxprobe1 ")
    assert '\n      echo ".include bench/starts.inc" >> starts.sp\n' in text
    assert "\n.include bench/mismatch.inc\n" in text


# A LATCH WITH TWO STATES
# Two equal latches start from opposite states. A solve from scratch cannot tell them apart, so it finds one
# solution for both. The handback must keep each in its own state.
LATCHES = """latch handback check
vdd vdd 0 1
.model nch nmos level=1 vto=0.3 kp=200u
.model pch pmos level=1 vto=-0.3 kp=100u
mpa qa qna vdd vdd pch w=2u l=1u
mna qa qna 0 0 nch w=1u l=1u
mpna qna qa vdd vdd pch w=2u l=1u
mnna qna qa 0 0 nch w=1u l=1u
mpb qb qnb vdd vdd pch w=2u l=1u
mnb qb qnb 0 0 nch w=1u l=1u
mpnb qnb qb vdd vdd pch w=2u l=1u
mnnb qnb qb 0 0 nch w=1u l=1u
ca qa 0 10f
cna qna 0 10f
cb qb 0 10f
cnb qnb 0 10f
.ic v(qa)=0 v(qb)=1
.control
if $?handback
reset
optran 1 0 0 0 1u 0
op
echo "states = $&v(qa) $&v(qb)"
else
set handback
optran 1 1 1 0 1u 0
tran 1n 200n
{handback}
end
.endc
.end
"""


def run(folder, deck):
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def test_handback_keeps_each_start_in_its_own_state(tmp_path):
    deck = LATCHES.replace("{handback}", handback())
    found = re.search(r"states = (\S+) (\S+)", run(tmp_path, deck))
    assert found, "the operating point pass printed nothing"
    low, high = map(float, found.groups())
    assert abs(low) < 0.01 and abs(high - 1) < 0.01
    assert (tmp_path / "handback.sp").read_text().count(".nodeset ") == 5


def test_a_solve_from_scratch_puts_both_latches_in_one_state(tmp_path):
    deck = LATCHES.replace(".ic v(qa)=0 v(qb)=1\n", "").replace("{handback}", "source run.sp")
    found = re.search(r"states = (\S+) (\S+)", run(tmp_path, deck))
    assert found
    first, second = map(float, found.groups())
    assert abs(first - second) < 1e-6


def test_handback_solves_the_deck_that_the_bench_names(tmp_path):
    deck = LATCHES.replace("{handback}", "set deck = latches.sp\n" + handback())
    (tmp_path / "latches.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "latches.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert re.search(r"states = \S+ \S+", done.stdout + done.stderr)
    assert (tmp_path / "handback.sp").read_text().splitlines()[-2] == ".include latches.sp"


# MISMATCH SAMPLE OR NOMINAL RUN
# Two probe transistors and the kit's libraries, as signoff writes them into run.sp.
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
PROBES = """mismatch check
{libraries}
.option seed=1
xprobe1 0 0 0 0 sg13_lv_nmos w=0.5u l=0.5u
xprobe2 0 0 0 0 sg13_lv_nmos w=0.5u l=0.5u
vsupply 1 0 1
rload 1 0 1k
.control
{mismatch}
op
.endc
.end
"""


def sample(folder, libraries):
    (folder / ".spiceinit").write_text(f"osdi {KIT}/osdi/psp103.osdi\nosdi {KIT}/osdi/r3_cmc.osdi\n")
    deck = PROBES.replace("{libraries}", libraries).replace("{mismatch}", (ROOT / "bench/mismatch.inc").read_text())
    found = re.search(r"mismatch sample: (\S+)", run(folder, deck))
    assert found, "the mismatch check printed nothing"
    return int(found.group(1))


@pytest.mark.parametrize("section, expected", [("mos_tt", 0), ("mos_tt_mismatch", 1), ("mos_ff_mismatch", 1)])
def test_mismatch_check_tells_a_sample_from_the_nominal_run(tmp_path, section, expected):
    assert sample(tmp_path, f".lib {KIT}/models/cornerMOSlv.lib {section}") == expected


def test_mismatch_check_refuses_a_listed_section_that_draws_nothing(tmp_path):
    libraries = f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n.lib {KIT}/models/cornerCAP.lib cap_typ_mismatch"
    assert sample(tmp_path, libraries) == -1


def test_mismatch_check_refuses_draws_that_no_listed_section_explains(tmp_path):
    (tmp_path / "hidden.lib").write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt_mismatch\n")
    assert sample(tmp_path, ".include hidden.lib") == -1
