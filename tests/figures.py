import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run_deck(tmp_path, title, sources, control, include, after=""):
    """Runs a deck of known signals through one of the benches' measures and returns the printed figures.
    after is control text run once the measure is done, to print what it left in variables."""
    deck = tmp_path / "case.sp"
    deck.write_text(f"{title}\n{sources}.control\n{control}.endc\n.include {ROOT / include}\n"
                    f".control\n{after}echo deck_end = 1\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))

    # A crash would leave no figures, which a case with a missing input would take for a pass.
    assert run.returncode == 0 and figures.pop("deck_end", None) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    return figures
