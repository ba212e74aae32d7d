import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import DataError  # noqa: E402

PSRR_CASE = ROOT / "tests/cases/psrr.data"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def rows(*values):
    return "".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in values)


# READING

def test_named_columns_come_back_in_the_order_asked(tmp_path):
    data = write(tmp_path / "wake.data", " time v(vref) v(en)\n" + rows((0, 0.1, 0), (1e-6, 0.5, 1.2)))
    time, enable, vref = plots.read_columns(data, ["time", "v(en)", "v(vref)"])
    assert time == [0, 1e-6]
    assert enable == [0, 1.2]
    assert vref == [0.1, 0.5]


def test_named_read_of_a_file_without_header_fails(tmp_path):
    data = write(tmp_path / "loop.data", rows((10, 70, -1), (100, 60, -10)))
    with pytest.raises(DataError, match="no header"):
        plots.read_columns(data, ["frequency", "loopdb", "loopdeg"])


def test_a_missing_column_is_named(tmp_path):
    data = write(tmp_path / "loop.data", " frequency loopdb\n" + rows((10, 70), (100, 60)))
    with pytest.raises(DataError, match="no column loopdeg"):
        plots.read_columns(data, ["frequency", "loopdb", "loopdeg"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(vref)\n", "fewer than two rows"),
    (" time v(vref)\n" + rows((0, 0.66)), "fewer than two rows"),
    (" time v(vref)\n 0 0.66\n 1e-6 0,66\n", "line 3: '0,66' is not a number"),
    (" time v(vref)\n 0 0.66\n 1e-6 nan\n", "line 3: 'nan' is not a finite number"),
    (" time v(vref)\n 0 0.66\n 1e-6\n", "line 3: 1 values where 2 are expected"),
    (" time v(vref)\n 0 0.66 0.1\n 1e-6 0.66 0.1\n", "line 2: 3 values where 2 are expected"),
])
def test_garbled_files_fail_and_name_the_file(tmp_path, text, message):
    data = write(tmp_path / "some.data", text)
    with pytest.raises(DataError, match=message) as raised:
        plots.read_columns(data, ["time", "v(vref)"])
    assert str(data) in str(raised.value)


def test_a_binary_file_fails_and_is_named(tmp_path):
    data = tmp_path / "wake.data"
    data.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(DataError, match="not a text file") as raised:
        plots.read_columns(data, ["time"])
    assert str(data) in str(raised.value)


def test_a_missing_file_fails_and_is_named(tmp_path):
    with pytest.raises(DataError, match="missing") as raised:
        plots.read_columns(tmp_path / "absent.data", ["time"])
    assert "absent.data" in str(raised.value)


# SUPPLY REJECTION

def test_supply_rejection_case_reads_frequency_then_decibels():
    frequency, rejection_db = plots.psrr_data(PSRR_CASE)
    assert frequency == [1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
    assert rejection_db == [62, 61, 56, 44, 30, 21, 18]


def test_supply_rejection_with_vector_names_reads_alike(tmp_path):
    data = write(tmp_path / "psrr.data", " frequency psrr_db\n" + PSRR_CASE.read_text())
    assert plots.psrr_data(data) == plots.psrr_data(PSRR_CASE)


def test_supply_rejection_with_swapped_columns_fails(tmp_path):
    swapped = "".join(f" {words[1]}  {words[0]} \n" for words in map(str.split, PSRR_CASE.read_text().splitlines()))
    data = write(tmp_path / "psrr.data", swapped)
    with pytest.raises(DataError, match="frequency does not rise"):
        plots.psrr_data(data)


def test_supply_rejection_written_as_a_complex_vector_fails(tmp_path):
    data = write(tmp_path / "psrr.data", rows((10, 1e-3, 1e-5), (100, 1e-3, 1e-4)))
    with pytest.raises(DataError, match="line 1: 3 values where 2 are expected"):
        plots.psrr_data(data)


def test_supply_rejection_with_a_negative_frequency_fails(tmp_path):
    data = write(tmp_path / "psrr.data", rows((-10, 60), (100, 50)))
    with pytest.raises(DataError, match="at or below zero"):
        plots.psrr_data(data)


# WAKE-UP

def test_rising_edge_is_interpolated_at_half_the_high_level():
    assert plots.rising_edge([0, 10e-6, 10.002e-6, 20e-6], [0, 0, 1.2, 1.2]) == pytest.approx(10.001e-6, abs=1e-12)


def test_rising_edge_passes_over_an_earlier_fall():
    time = [0, 3e-6, 3.002e-6, 10e-6, 10.002e-6, 20e-6]
    enable = [1.2, 1.2, 0, 0, 1.2, 1.2]
    assert plots.rising_edge(time, enable) == pytest.approx(10.001e-6, abs=1e-12)


def test_signal_that_only_falls_has_no_rising_edge():
    with pytest.raises(DataError):
        plots.rising_edge([0, 3e-6, 3.002e-6, 20e-6], [1.2, 1.2, 0, 0])


def wake_file(tmp_path, edge):
    # VREF steps 5 us after the EN edge and READY 8 us after it.
    table = [(0, 0, 0, 0), (edge, 0, 0, 0), (edge + 2e-9, 1.2, 0, 0), (edge + 5e-6, 1.2, 0.66, 0),
             (edge + 8e-6, 1.2, 0.66, 1.2), (edge + 30e-6, 1.2, 0.66, 1.2)]
    return write(tmp_path / "wake.data", " time v(en) v(vref) v(ready)\n" + rows(*table))


@pytest.mark.parametrize("edge", [10e-6, 20e-6])
def test_wake_time_runs_in_microseconds_from_the_edge(tmp_path, edge):
    time_us, vref, ready = plots.wake_data(wake_file(tmp_path, edge))
    assert time_us[0] == pytest.approx(-1e6 * edge - 0.001)
    assert time_us[3] == pytest.approx(4.999)
    assert vref[3] == 0.66 and vref[2] == 0
    assert ready[4] == 1.2 and ready[3] == 0


def test_wake_without_an_edge_fails(tmp_path):
    data = write(tmp_path / "wake.data", " time v(en) v(vref) v(ready)\n" + rows((0, 0, 0, 0), (1e-6, 0, 0.66, 0)))
    with pytest.raises(DataError, match="EN never rises"):
        plots.wake_data(data)


# TEMPERATURE

TEMPERATURES = [-20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85]


def tempco_text(temperatures, vrefs):
    return "temp vref\n" + "".join(f"{temperature} {vref}\n" for temperature, vref in zip(temperatures, vrefs))


def test_temperature_sweep_reads_temperature_then_vref(tmp_path):
    vrefs = [0.659 + 0.0001 * index for index in range(12)]
    temperature, vref = plots.tempco_data(write(tmp_path / "tempco.data", tempco_text(TEMPERATURES, vrefs)))
    assert temperature == TEMPERATURES
    assert vref == vrefs


def test_temperature_sweep_with_swapped_values_fails(tmp_path):
    vrefs = [0.659 + 0.0001 * index for index in range(12)]
    data = write(tmp_path / "tempco.data", tempco_text(vrefs, TEMPERATURES))
    with pytest.raises(DataError):
        plots.tempco_data(data)


@pytest.mark.parametrize("temperatures", [TEMPERATURES[:9], TEMPERATURES[3:]])
def test_temperature_sweep_cut_short_fails(tmp_path, temperatures):
    data = write(tmp_path / "tempco.data", tempco_text(temperatures, [0.66] * len(temperatures)))
    with pytest.raises(DataError, match="not across -20 to 85 C"):
        plots.tempco_data(data)


# LOOP GAIN AND SUPPLY FALL

def test_loop_gain_reads_frequency_gain_and_phase(tmp_path):
    data = write(tmp_path / "loop.data", " frequency loopdb loopdeg\n" + rows((10, 71, -0.5), (1e5, 0, -107)))
    assert plots.loop_data(data) == ([10, 1e5], [71, 0], [-0.5, -107])


def test_loop_gain_with_falling_frequency_fails(tmp_path):
    data = write(tmp_path / "loop.data", " frequency loopdb loopdeg\n" + rows((1e5, 0, -107), (10, 71, -0.5)))
    with pytest.raises(DataError, match="frequency does not rise"):
        plots.loop_data(data)


def test_supply_fall_time_is_in_microseconds(tmp_path):
    data = write(tmp_path / "brownout.data", " time v(vdd) v(vref) v(ready)\n"
                 + rows((0, 1.2, 0.66, 1.2), (40e-6, 1.1, 0.65, 0), (390e-6, 0.75, 0.4, 0)))
    time_us, supply, vref, ready = plots.brownout_data(data)
    assert time_us == pytest.approx([0, 40, 390])
    assert supply == [1.2, 1.1, 0.75]
    assert vref == [0.66, 0.65, 0.4]
    assert ready == [1.2, 0, 0]


# CORNERS

def test_corner_labels_come_from_the_limits():
    labels = plots.corner_labels(ROOT / "signoff/plumbvref.limits.toml")
    assert labels["typ"] == "typ (tt, 1.2 V, 27 C)"
    assert labels["slow_hot"] == "slow_hot (ss, 1.1 V, 85 C)"
    swept = plots.corner_labels(ROOT / "signoff/plumbvref.limits.toml", temperature=False)
    assert swept["slow_hot"] == "slow_hot (ss, 1.1 V)"
    assert swept["fast_cold"] == "fast_cold (ff, 1.32 V)"


def test_unreadable_limits_fail(tmp_path):
    with pytest.raises(DataError, match="missing"):
        plots.corner_labels(tmp_path / "none.toml")
    with pytest.raises(DataError, match="cannot be read"):
        plots.corner_labels(write(tmp_path / "bad.toml", '[[corner]]\nname = "typ"\n'))


# COMMAND LINE

def run_plots(*words):
    return subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), *words], capture_output=True, text=True)


def png_width(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">I", header[16:20])[0]


@pytest.fixture
def runs(tmp_path):
    """A folder laid out as signoff sim --out leaves it, with a data file of every plot."""
    root = tmp_path / "runs"
    vrefs = [0.659 + 0.0001 * index for index in range(12)]
    for corner in ["typ", "slow"]:
        write(root / f"spec/tempco/{corner}/tempco.data", tempco_text(TEMPERATURES, vrefs))
    shutil.copy(wake_file(tmp_path, 10e-6), write(root / "spec/wake/typ/wake.data", ""))
    write(root / "spec/loop/typ/loop.data", " frequency loopdb loopdeg\n" + rows((10, 71, -0.5), (1e5, 0, -107)))
    write(root / "spec/brownout/typ/brownout.data", " time v(vdd) v(vref) v(ready)\n"
          + rows((0, 1.2, 0.66, 1.2), (390e-6, 0.75, 0.4, 0)))
    shutil.copy(PSRR_CASE, write(root / "spec/psrr/typ/psrr.data", ""))
    return root


@pytest.mark.parametrize("plot, corners", [("tempco", "typ,slow"), ("wake", "typ"), ("loop", "typ"),
                                           ("brownout", "typ"), ("psrr", "typ")])
def test_each_plot_is_a_small_png_marked_as_generated(runs, tmp_path, plot, corners):
    png = tmp_path / f"{plot}.png"
    result = run_plots(plot, "--runs", str(runs), "--corners", corners,
                       "--limits", str(ROOT / "signoff/plumbvref.limits.toml"), "--png", str(png))
    assert result.returncode == 0, result.stderr
    assert 600 <= png_width(png) <= 800
    assert png.stat().st_size < 80_000
    assert b"make plots" in png.read_bytes()


@pytest.mark.parametrize("plot, corners, absent", [("tempco", "typ,slow", "spec/tempco/slow/tempco.data"),
                                                   ("wake", "typ", "spec/wake/typ/wake.data"),
                                                   ("psrr", "typ", "spec/psrr/typ/psrr.data")])
def test_a_missing_data_file_stops_the_plot_and_is_named(runs, tmp_path, plot, corners, absent):
    (runs / absent).unlink()
    png = tmp_path / f"{plot}.png"
    result = run_plots(plot, "--runs", str(runs), "--corners", corners,
                       "--limits", str(ROOT / "signoff/plumbvref.limits.toml"), "--png", str(png))
    assert result.returncode == 1
    assert str(runs / absent) in result.stderr
    assert not png.exists()


@pytest.mark.parametrize("corners, message", [("nokit", "no corner nokit"), ("typ,slow", "takes one corner")])
def test_wrong_corners_stop_the_plot(runs, tmp_path, corners, message):
    result = run_plots("wake", "--runs", str(runs), "--corners", corners,
                       "--limits", str(ROOT / "signoff/plumbvref.limits.toml"), "--png", str(tmp_path / "wake.png"))
    assert result.returncode == 1
    assert message in result.stderr
