#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CONFIG = "benches/blocks/crossings.toml"
BENCHES = ["bias_dc", "gain_ac", "preamp_ac"]
FALLBACK = "Transient op started"
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class RunError(Exception):
    pass


# CONFIGURATION

def corner_names(config):
    """Corner names of a configuration, those of its included files first."""
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    names = [name for path in included for name in corner_names(path)]
    return names + [corner["name"] for corner in data.get("corner", [])]


# READING

def read_figures(log):
    """Every 'name = number' line of an ngspice log, as a list of values per name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{name} is printed as {text!r}, not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is printed as {text}")
        figures.setdefault(name, []).append(value)
    return figures


def signoff_reason(bench, corner, printed, returncode):
    label = f"{bench} {corner}: "
    for line in printed.splitlines():
        if line.startswith(label):
            return line[len(label):].split("; see ")[0]
    return f"signoff exited with {returncode} and printed no line for the run"


def record(bench, corner, returncode, printed, log):
    """Figures of one run, or the reason why it failed."""
    run = {"bench": bench, "corner": corner, "figures": {}, "reason": ""}
    try:
        if log is not None and FALLBACK in log:
            raise RunError("the operating point did not converge, so ngspice replaced it by a transient one")
        if returncode != 0:
            raise RunError(signoff_reason(bench, corner, printed, returncode))
        if log is None:
            raise RunError("no simulator log")
        run["figures"] = read_figures(log)
        if not run["figures"]:
            raise RunError("no figure was printed")
    except RunError as error:
        run["figures"] = {}
        run["reason"] = str(error)
    return run


def mark_missing(runs):
    """Fail a run that lacks a figure that the same bench printed elsewhere."""
    for bench in {run["bench"] for run in runs}:
        own = [run for run in runs if run["bench"] == bench and not run["reason"]]
        names = {name for run in own for name in run["figures"]}
        for run in own:
            if missing := sorted(names - run["figures"].keys()):
                run["reason"] = "did not print " + ", ".join(missing)
                run["figures"] = {}


# RUNNING

def simulate(bench, corner, out):
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
    log = folder / "spec" / bench / corner / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else None
    return record(bench, corner, result.returncode, result.stdout + result.stderr, text)


# TABLES

def shown(values):
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g}"


def simple_table(header, rows):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def tables(runs, corners):
    found = {(run["bench"], run["corner"]): run for run in runs}
    parts = []
    for bench in dict.fromkeys(run["bench"] for run in runs):
        names = list(dict.fromkeys(name for corner in corners
                                   for name in found.get((bench, corner), {}).get("figures", {})))
        rows = []
        for name in names or ["(none)"]:
            row = [name]
            for corner in corners:
                run = found.get((bench, corner))
                if run is None:
                    row.append("not run")
                elif run["reason"]:
                    row.append("failed")
                else:
                    row.append(shown(run["figures"][name]))
            rows.append(row)
        parts.append(f"{bench}\n\n" + simple_table(["figure"] + corners, rows))
    failed = [[run["bench"], run["corner"], run["reason"]] for run in runs if run["reason"]]
    if failed:
        parts.append("Failed runs\n\n" + simple_table(["bench", "corner", "reason"], failed))
    return "\n\n".join(parts) + "\n"


def write_csv(path, runs):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "figure", "least", "greatest", "reason"])
        for run in runs:
            if run["reason"]:
                writer.writerow([run["bench"], run["corner"], "", "", "", run["reason"]])
            for name, values in run["figures"].items():
                writer.writerow([run["bench"], run["corner"], name, f"{min(values):.6g}", f"{max(values):.6g}", ""])


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Run the shortest bench of each block at every corner and crossing.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, one ngspice each")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    corners = corner_names(CONFIG)
    start = time.monotonic()

    pairs = [(bench, corner) for bench in BENCHES for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, bench, corner, out) for bench, corner in pairs]
        runs = []
        for future in futures:
            run = future.result()
            state = f"failed, {run['reason']}" if run["reason"] else f"{len(run['figures'])} figures"
            print(f"{run['bench']} {run['corner']}: {state}", flush=True)
            runs.append(run)
    mark_missing(runs)

    write_csv(out / "figures.csv", runs)
    (out / "table.rst").write_text(tables(runs, corners))
    failed = [run for run in runs if run["reason"]]
    for run in failed:
        print(f"FAILED {run['bench']} {run['corner']}: {run['reason']}")
    minutes, seconds = divmod(round(time.monotonic() - start), 60)
    print(f"crossings: {len(failed)} of {len(runs)} runs failed, {minutes} min {seconds} s, "
          f"tables in {args.out}/table.rst")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
