#!/usr/bin/env python3
"""The main job: the whole circuit at tt, startup and tone_100k side by side, with progress."""
import argparse
import csv
import math
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["startup", "tone_100k"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
TRAN_LINE = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I)
ESCAPE = re.compile(r"\x1b\[[0-9;?]*[A-Za-z]")
TRACE_LINE = re.compile(r"^\s*time:(.*)$")
TAIL_BYTES = 4096


class ProgressError(ValueError):
    pass


# reading a running deck

def spice_number(word):
    match = SPICE_NUMBER.fullmatch(word.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def stop_time(deck_text):
    """Stop time of the last tran line of a deck, in seconds."""
    stops = []
    for line in deck_text.splitlines():
        match = TRAN_LINE.match(line)
        if match:
            try:
                stops.append(spice_number(match[2]))
            except ValueError as error:
                raise ProgressError(f"tran line {line.strip()!r}: {error}") from None
    if not stops:
        raise ProgressError("the deck has no tran line")
    return stops[-1]


def traced_time(log_text):
    """Simulated time of the last 'time:' line that ngspice's 'trace time' wrote.

    ngspice wraps each trace record in terminal escapes, and the last line can be half
    written, so the escapes are stripped and a line without its newline is left out.
    """
    complete = log_text[:log_text.rfind("\n") + 1] if "\n" in log_text else ""
    for line in reversed(complete.splitlines()):
        match = TRACE_LINE.match(ESCAPE.sub("", line))
        if match:
            try:
                value = float(match[1])
            except ValueError:
                raise ProgressError(f"garbled trace line {line!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ProgressError(f"trace line gives {value} s")
            return value
    raise ProgressError("no 'time:' trace line")


def read_tail(path, size=TAIL_BYTES):
    with open(path, "rb") as stream:
        stream.seek(0, 2)
        stream.seek(max(0, stream.tell() - size))
        return stream.read().decode(errors="replace")


def deck_for(log):
    """The deck beside a log: same stem first, else the newest deck with a tran line."""
    same = log.with_suffix(".sp")
    if same.is_file():
        return same
    decks = [path for pattern in ("*.sp", "*.cir", "*.spice") for path in log.parent.glob(pattern)]
    decks = [path for path in decks if any(TRAN_LINE.match(line) for line in path.read_text(errors="replace").splitlines())]
    if not decks:
        raise ProgressError(f"no deck with a tran line beside {log}")
    return max(decks, key=lambda path: path.stat().st_mtime)


def progress(run_folder):
    """(simulated, stop) in seconds from the newest log in the run folder that holds a trace,
    or None while no such log exists yet."""
    logs = sorted(run_folder.glob("**/*.log"), key=lambda path: path.stat().st_mtime, reverse=True)
    for log in logs:
        text = read_tail(log)
        if "time:" not in text and "No. of Data Rows" not in text:
            continue
        stop = stop_time(deck_for(log).read_text(errors="replace"))
        if "No. of Data Rows" in text:
            return stop, stop
        return traced_time(text), stop
    return None


def show_progress(bench, run_folder, process):
    if process.poll() is not None:
        return f"{bench} finished (signoff exit {process.returncode})"
    try:
        found = progress(run_folder)
    except (OSError, ProgressError) as error:
        return f"{bench} progress unreadable: {error}"
    if found is None:
        return f"{bench} setting up"
    simulated, stop = found
    return f"{bench} {simulated * 1e6:.1f} of {stop * 1e6:.1f} us"


# limits

def spec_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(ROOT / name)
    return rows + data.get("spec", [])


def rows_for(rows, benches, corner):
    """Rows that the main job measures: its benches, its corner, no mismatch samples, no own conditions."""
    chosen = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches or row.get("samples") or row.get("at"):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        chosen.append(row)
    return chosen


def judge(row, value):
    """'met', 'missed', 'printed' (a stretch row without limits) or 'missing'."""
    if value is None or not math.isfinite(value):
        return "missing"
    if "min" not in row and "max" not in row:
        return "printed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def read_values(path, corner):
    """{row name: value} from signoff's spec/values.csv."""
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["where"] == corner:
                values[record["row"]] = float(record["value"])
    return values


def pending_rows(path, config_name):
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config_name and parts[1] == "spec":
            found[parts[2]] = reason.strip()
    return found


# the job

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/skalder.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/main")
    parser.add_argument("--every", type=float, default=15.0, help="seconds between progress lines")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args(argv)

    config = ROOT / args.config
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # start both runs
    processes = {}
    for bench in args.benches:
        command = ["signoff", "sim", args.config, bench, "--corner", args.corner, "--samples", "0",
                   "--out", str(Path(args.out) / bench)]
        print(" ".join(command), flush=True)
        with open(out / f"{bench}.log", "w") as log:
            processes[bench] = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

    # progress
    # signoff stops its own ngspice runs on SIGTERM, so a stopped job leaves no simulation behind
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    try:
        while any(process.poll() is None for process in processes.values()):
            deadline = time.monotonic() + args.every
            while time.monotonic() < deadline and any(process.poll() is None for process in processes.values()):
                time.sleep(1)
            minutes, seconds = divmod(int(time.monotonic() - started), 60)
            lines = [show_progress(bench, out / bench / "spec" / bench, process) for bench, process in processes.items()]
            print(f"[{minutes}:{seconds:02d}] " + ", ".join(lines), flush=True)
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.terminate()
        for process in processes.values():
            process.wait()
    elapsed = time.monotonic() - started

    # figures against limits
    rows = rows_for(spec_rows(config), args.benches, args.corner)
    pending = pending_rows(ROOT / "signoff" / "pending", config.stem)
    failed = []
    values = {}
    for bench, process in processes.items():
        table = out / bench / "spec" / "values.csv"
        try:
            found = read_values(table, args.corner)
        except (OSError, KeyError, ValueError) as error:
            found = {}
            print(f"{bench}: no figures read from {table}: {error}")
        mine = [row["name"] for row in rows if row["figure"].startswith(bench + ".")]
        # signoff sim exits 1 for an unmet row as well as for a failed run, so a run counts
        # as failed when it crashed (exit 2 or more) or left none of its rows a value
        if process.returncode not in (0, 1) or not any(name in found for name in mine):
            failed.append(bench)
        values |= found

    print()
    print(f"{'Row':<22} {'Figure':<28} {'Value':>12}  {'Limit':<22} Result")
    unmet = []
    for row in rows:
        value = values.get(row["name"])
        verdict = judge(row, value)
        shown = "" if value is None else f"{value:.5g}"
        note = ""
        if verdict in ("missed", "missing"):
            if row["name"] in pending:
                note = f" (pending: {pending[row['name']]})"
            else:
                unmet.append(row["name"])
        print(f"{row['name']:<22} {row['figure']:<28} {shown:>12}  {limit_text(row):<22} {verdict}{note}")
    print()

    minutes, seconds = divmod(round(elapsed), 60)
    print(f"main job: {minutes} min {seconds:02d} s of wall time; signoff's output in {args.out}/BENCH.log")
    for bench in failed:
        print(f"{bench}: the run failed, see {args.out}/{bench}.log")
    if unmet:
        print(f"missing or missed, and not pending: {', '.join(unmet)}")
    return 1 if failed or unmet else 0


if __name__ == "__main__":
    sys.exit(main())
