import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def recorder(tmp_path):
    """A stand-in for the sign-off command that only writes down its arguments."""
    script = tmp_path / "signoff"
    log = tmp_path / "calls"
    script.write_text(f'#!/bin/sh\necho "$@" >> {log}\n')
    script.chmod(0o755)
    return script, log


def make(*words, signoff=None):
    """Runs make with the drawing of the core replaced by true, unless the words name KLAYOUT."""
    args = ["make", "--no-print-directory", "-C", str(ROOT), *words]
    if not any(word.startswith("KLAYOUT=") for word in words):
        args.append("KLAYOUT=true")
    if signoff:
        args.append(f"SIGNOFF={signoff}")
    return subprocess.run(args, capture_output=True, text=True, env=dict(os.environ, MAKEFLAGS=""))


def calls(log):
    return log.read_text().splitlines() if log.exists() else []


def test_wake_passes_corner_supply_and_temperature(recorder):
    script, log = recorder
    result = make("wake", "CORNER=slow", "VDD=1.1", "TEMP=-20", signoff=script)
    assert result.returncode == 0, result.stderr
    assert calls(log) == ["sim signoff/plumbvref.toml wake --corner slow --samples 0 --at vdd=1.1 --at temp=-20"]


@pytest.mark.parametrize("corner", ["typ", "slow", "fast", "slow_hot", "fast_cold"])
def test_wake_takes_every_corner_of_the_limits(recorder, corner):
    script, log = recorder
    assert make("wake", f"CORNER={corner}", signoff=script).returncode == 0
    assert calls(log) == [f"sim signoff/plumbvref.toml wake --corner {corner} --samples 0"]


def test_wake_reads_its_corners_from_the_limits_file(recorder):
    script, log = recorder
    limits = ROOT / "tests/cases/one_corner.limits.toml"
    assert make("wake", "CORNER=lonely", f"LIMITS={limits}", signoff=script).returncode == 0
    result = make("wake", "CORNER=typ", f"LIMITS={limits}", signoff=script)
    assert result.returncode != 0
    assert "the corners are: lonely" in result.stderr
    assert calls(log) == ["sim signoff/plumbvref.toml wake --corner lonely --samples 0"]


def test_wake_without_readable_limits_stops(recorder, tmp_path):
    script, log = recorder
    result = make("wake", "CORNER=typ", f"LIMITS={tmp_path / 'missing.toml'}", signoff=script)
    assert result.returncode != 0
    assert "no corner could be read" in result.stderr
    assert calls(log) == []


def test_wake_without_supply_keeps_the_corner_own(recorder):
    script, log = recorder
    assert make("wake", "CORNER=fast", signoff=script).returncode == 0
    assert calls(log) == ["sim signoff/plumbvref.toml wake --corner fast --samples 0"]


@pytest.mark.parametrize("words, message", [
    (["CORNER=nokit"], "no corner 'nokit'"),
    (["CORNER=slow", "VDD=abc"], "VDD='abc' is not a supply"),
    (["CORNER=slow", "VDD=1.1V"], "VDD='1.1V' is not a supply"),
    (["CORNER=slow", "VDD=-1.1"], "VDD='-1.1' is not a supply"),
    (["CORNER=typ", "TEMP=hot"], "TEMP='hot' is not a temperature"),
])
def test_bad_arguments_stop_before_any_run(recorder, words, message):
    script, log = recorder
    result = make("wake", *words, signoff=script)
    assert result.returncode != 0
    assert message in result.stderr
    assert calls(log) == []


def test_typ_runs_the_five_benches_at_typical(recorder):
    script, log = recorder
    assert make("typ", signoff=script).returncode == 0
    assert calls(log) == ["sim signoff/plumbvref.toml dc tempco line loop wake --corner typ --samples 0"]


def test_layout_draws_the_core_then_signs_it_off(recorder, tmp_path):
    script, log = recorder
    drawer = tmp_path / "klayout"
    drawer.write_text(f'#!/bin/sh\necho "klayout $@" >> {log}\n')
    drawer.chmod(0o755)
    result = make("layout", f"KLAYOUT={drawer}", signoff=script)
    assert result.returncode == 0, result.stderr
    lines = calls(log)
    assert len(lines) == 2
    assert lines[0].startswith("klayout -zz -rd gds=build/gds/plumbvref_core.gds -r layout/plumbvref_core.py")
    assert lines[1] == "run signoff/plumbvref_core.toml"


def test_layout_stops_when_the_drawing_fails(recorder, tmp_path):
    script, log = recorder
    result = make("layout", "KLAYOUT=false", signoff=script)
    assert result.returncode != 0
    assert calls(log) == []


@pytest.mark.parametrize("corner", ["typ", "slow_hot"])
def test_model_compares_at_one_corner(recorder, corner):
    script, log = recorder
    result = make("model", f"CORNER={corner}", signoff=script)
    assert result.returncode == 0, result.stderr
    assert calls(log) == [f"sim signoff/plumbvref.toml model --corner {corner} --samples 0"]


def test_model_refuses_a_corner_that_is_not_in_the_limits(recorder):
    script, log = recorder
    result = make("model", "CORNER=nokit", signoff=script)
    assert result.returncode != 0
    assert "no corner 'nokit'" in result.stderr
    assert calls(log) == []


def test_signoff_runs_every_configuration_after_drawing(recorder):
    script, log = recorder
    result = make("signoff", "KLAYOUT=true", signoff=script)
    assert result.returncode == 0, result.stderr
    assert sorted(calls(log)) == ["run signoff/plumbvref.toml", "run signoff/plumbvref_core.toml"]


def test_sigma_runs_the_dc_samples_then_reads_them(recorder, tmp_path):
    script, log = recorder
    out = tmp_path / "sigma"
    (out / "spec").mkdir(parents=True)
    (out / "spec/values.csv").write_text(
        f'row,where,value,unit,netlist\nsigma,"typ, sigma of 30 samples",{(30 / 29) ** 0.5 * 1e-3!r},V,schematic\n')
    for number in range(1, 31):
        (out / f"spec/dc/typ_sample_{number}").mkdir(parents=True)
        (out / f"spec/dc/typ_sample_{number}/run.log").write_text(f"vref = {0.66 + (-1) ** number * 1e-3!r}\n")
    result = make("sigma", f"SIGMA_OUT={out}", signoff=script)
    assert result.returncode == 0, result.stderr
    assert calls(log) == [f"sim signoff/plumbvref.toml dc --corner typ --samples 300 -j 3 --out {out}"]
    assert "samples = 30\n" in result.stdout and "sigma_mv = 1.0171\n" in result.stdout


def test_sigma_without_results_fails(recorder, tmp_path):
    script, log = recorder
    result = make("sigma", "SIGMA_SAMPLES=50", "SIGMA_JOBS=1", f"SIGMA_OUT={tmp_path / 'empty'}", signoff=script)
    assert result.returncode != 0
    assert calls(log) == [f"sim signoff/plumbvref.toml dc --corner typ --samples 50 -j 1 --out {tmp_path / 'empty'}"]


def test_plots_run_each_bench_in_its_own_folder_then_draw(recorder, tmp_path):
    script, log = recorder
    python = tmp_path / "python"
    python.write_text(f'#!/bin/sh\necho "python $@" >> {log}\n')
    python.chmod(0o755)
    result = make("plots", f"PYTHON={python}", signoff=script)
    assert result.returncode == 0, result.stderr
    limits = "--limits signoff/plumbvref.limits.toml"
    corners = "typ,slow,fast,slow_hot,fast_cold"
    expected = [f"sim signoff/plumbvref.toml tempco --corner {corners} --samples 0 -j 2 --out build/plots/tempco",
                f"python doc/plots.py tempco --runs build/plots/tempco --corners {corners} {limits} --png doc/tempco.png"]
    for bench in ["wake", "loop", "brownout", "psrr"]:
        expected += [f"sim signoff/plumbvref.toml {bench} --corner typ --samples 0 --out build/plots/{bench}",
                     f"python doc/plots.py {bench} --runs build/plots/{bench} --corners typ {limits} --png doc/{bench}.png"]
    assert calls(log) == expected


def test_plots_stop_at_the_first_failed_run(recorder, tmp_path):
    script, log = recorder
    python = tmp_path / "python"
    python.write_text(f'#!/bin/sh\necho "python $@" >> {log}\n')
    python.chmod(0o755)
    result = make("plots", f"PYTHON={python}", "SIGNOFF=false")
    assert result.returncode != 0
    assert calls(log) == []


def test_cost_reads_the_folder_of_every_configuration():
    result = make("cost", "PYTHON=echo")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "tools/cost.py build/signoff/plumbvref build/signoff/plumbvref_core"
