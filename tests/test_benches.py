import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["dc", "tempco", "line", "loop", "wake", "ramp", "toggle", "enpulse", "enabled", "brownout", "noise", "psrr", "load", "step", "dip", "window", "dropout", "zerostart"]


def statements(text):
    """The element and control lines of a SPICE text, with comments and continuations folded."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$ ", raw)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def body(text, cell):
    lines = statements(text)
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start + 1:end]


def loads_with_2p(lines, vref):
    """VREF carries 2 pF, written out or as the parameter cload at its default."""
    if any(re.fullmatch(rf"cload\w* {vref} VSS 2p", line) for line in lines):
        return True
    return (any(re.fullmatch(rf"cload\w* {vref} VSS {{cload}}", line) for line in lines)
            and ".param cload = 2p" in lines)


@pytest.mark.parametrize("old, new", [(".param cload = 2p", ".param cload = 10p"), ("VSS {cload}", "VSS 10p")])
def test_load_check_notices_another_load(old, new):
    lines = statements((ROOT / "bench/wake.sp").read_text())
    assert loads_with_2p(lines, "VREF")
    assert not loads_with_2p([line.replace(old, new) for line in lines], "VREF")


def opened_matches_top(top_text, loop_text):
    top = body(top_text, "plumbvref")
    opened = body(loop_text, "plumbvref_opened")
    return opened == [line.replace(" PG NT BIAS ENI ENB D1 X DETOK plumbvref_amp", " PGAMP NT BIAS ENI ENB D1 X DETOK plumbvref_amp") for line in top]


def test_opened_macro_in_the_loop_bench_is_the_top_cell():
    assert opened_matches_top((ROOT / "netlist/plumbvref.sp").read_text(), (ROOT / "bench/loop.sp").read_text())


@pytest.mark.parametrize("old, new", [("c=20f", "c=2f"), ("xcwvb VB", "xcwvb VA"), (" PGAMP NT", " PG NT")])
def test_opened_macro_check_notices_a_difference(old, new):
    loop = (ROOT / "bench/loop.sp").read_text().replace(old, new, 1)
    assert not opened_matches_top((ROOT / "netlist/plumbvref.sp").read_text(), loop)


@pytest.mark.parametrize("name", DECKS)
def test_deck_drives_the_macro_as_a_system_would(name):
    lines = statements((ROOT / f"bench/{name}.sp").read_text())
    assert any(line == ".include netlist/plumbvref.sp" for line in lines)
    drivers = [line for line in lines if line.lower().startswith("xdrive")]
    assert drivers and all(line.split()[-1] == "sg13g2_inv_1" for line in drivers)
    macros = [line.split() for line in lines if line.lower().startswith("xdut")]
    assert macros
    for words in macros:
        vref, ready = words[4], words[5]
        assert loads_with_2p(lines, vref)
        assert any(re.fullmatch(rf"xload\w* \w+ {ready} \w+ VSS sg13g2_buf_1", line) for line in lines)


@pytest.mark.parametrize("name", DECKS)
def test_deck_sets_no_models_or_seed_of_its_own(name):
    lines = [line.lower() for line in statements((ROOT / f"bench/{name}.sp").read_text())]
    assert not any(line.startswith(".lib") or "setseed" in line for line in lines)


def test_loop_bench_loads_both_copies_by_the_parameter():
    lines = statements((ROOT / "bench/loop.sp").read_text())
    assert "cload1 VREF1 VSS {cload}" in lines and "cload2 VREF2 VSS {cload}" in lines
    assert [line for line in lines if line.startswith(".param cload")] == [".param cload = 2p"]


@pytest.mark.parametrize("old, new", [(".param cload = 2p", ".param cload = 10p"), ("VREF2 VSS {cload}", "VREF2 VSS 2p")])
def test_loop_load_check_notices_a_change(old, new, tmp_path):
    lines = statements((ROOT / "bench/loop.sp").read_text().replace(old, new))
    assert not ("cload1 VREF1 VSS {cload}" in lines and "cload2 VREF2 VSS {cload}" in lines
                and [line for line in lines if line.startswith(".param cload")] == [".param cload = 2p"])
