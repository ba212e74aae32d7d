#!/usr/bin/python3
import argparse
import json
import subprocess
import sys
from pathlib import Path

LOGS = "log file times"
REPORT = "report.json, the check's wall time"


def log_seconds(log):
    """Wall seconds of one run, from the creation of its log to the last line written into it.

    signoff writes run.log.cmd and run.sp when it queues a run, so only the log's own creation marks the
    start. os.stat gives no creation time on Linux, so GNU stat reads it.
    """
    if not log.with_name(log.name + ".cmd").is_file():
        raise ValueError(f"{log} has no {log.name}.cmd beside it")
    if not log.is_file():
        raise ValueError(f"{log} is missing, so its run never started or was lost")
    done = subprocess.run(["stat", "--format=%.9W %.9Y", str(log)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ValueError(f"{log}: {done.stderr.strip()}")
    created, modified = map(float, done.stdout.split())
    if created <= 0:
        raise ValueError(f"{log}: the file system does not record when the file was created")
    return modified - created


def report_checks(folder):
    """The wall seconds of each check in a report.json, keyed by check."""
    report = folder / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
        seconds = {name: check["seconds"] for name, check in checks.items()}
    except FileNotFoundError:
        raise ValueError(f"{report} is missing")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{report} is garbled: {error!r}")
    for name, value in seconds.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"{report} gives check {name} the time {value!r}")
    return seconds


def bench_runs(spec):
    """Runs and seconds of each bench, from every run folder under spec/BENCH.

    A deck's run leaves run.log, and a command bench's leaves command.log.
    """
    benches = {}
    folders = {command.parent for name in ("run.log.cmd", "command.log.cmd") for command in spec.glob(f"*/**/{name}")}
    for folder in sorted(folders):
        log = folder / ("run.log" if (folder / "run.log.cmd").is_file() else "command.log")
        bench = folder.relative_to(spec).parts[0]
        runs, seconds = benches.get(bench, (0, 0.0))
        benches[bench] = (runs + 1, seconds + log_seconds(log))
    return benches


def run_rows(folder, suffix=""):
    """Rows of one signoff run folder: its benches from the run logs, its other checks from report.json."""
    rows = []
    for bench, (runs, seconds) in bench_runs(folder / "spec").items():
        rows.append((bench + suffix, runs, seconds, LOGS))
    for check, seconds in report_checks(folder).items():
        if check not in ("spec", "faults") and seconds > 0:
            rows.append((check + suffix, None, seconds, REPORT))
    return rows


def configuration_rows(folder):
    """Rows of a configuration, with each fault's patch, build and rerun rows apart."""
    folder = Path(folder)
    rows = run_rows(folder)
    for fault in sorted(path for path in (folder / "faults").glob("*") if path.is_dir()):
        suffix = f" (fault {fault.name})"
        for step in ("patch", "build"):
            log = fault / f"{step}.log"
            if log.with_name(log.name + ".cmd").is_file():
                rows.append((step + suffix, 1, log_seconds(log), LOGS))
        rows += run_rows(fault / "run", suffix)
    return sorted(rows, key=lambda row: -row[2])


def table(folders):
    lines = ["| Configuration | Bench or check | Runs | Seconds | From |", "|---|---|---:|---:|---|"]
    total = 0.0
    for folder in folders:
        name = Path(folder).name
        for label, runs, seconds, source in configuration_rows(folder):
            lines.append(f"| {name} | {label} | {'' if runs is None else runs} | {seconds:.0f} | {source} |")
            total += seconds
    lines.append(f"| all | total | | {total:.0f} | |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(
        description="Seconds of a sign-off by bench and check, read from what signoff run leaves in build/signoff/NAME. "
        "Every figure is wall time: a bench's from the times of its run logs, another check's from report.json. "
        "Each run is one single-threaded simulation, so its wall time is its CPU time when it had a core to itself, "
        "and more when the machine was busy.")
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of each configuration")
    arguments = parser.parse_args()
    try:
        text, _ = table(arguments.folders)
    except ValueError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
