import argparse
import csv
import datetime
import json
import pathlib
import re
import shutil
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
T_EN = 1e-6        # enable edge of the wake bench
WINDOW_STEPS_US = (150, 400, 700, 1000)
LAYOUT_CELL = "arela_preamp"
MODEL_ROWS = {"model_lpf"}
# Bench conditions that a row's wording in the limits leaves out
CONDITIONS = {"startup": "measured with settle held high for the first 100 us of the ramp"}


class MissingData(Exception):
    pass


# READING

def columns(path, count=2):
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MissingData(f"{path} cannot be read: {error}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    try:
        table = numpy.array([[float(field) for field in row[:count]] for row in rows])
    except ValueError:
        raise MissingData(f"{path} holds an unreadable row") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != count or not numpy.all(numpy.isfinite(table)):
        raise MissingData(f"{path} holds no usable curve")
    return table


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MissingData(f"{path} cannot be read: {error}") from None


def corner_of(where):
    return where.split()[0] if where else ""


class Run:
    """A folder written by signoff run or signoff sim --out."""

    def __init__(self, folder, label=None, log=None):
        self.folder = pathlib.Path(folder)
        self.spec = self.folder / "spec"
        values = self.spec / "values.csv"
        if not values.is_file():
            raise MissingData(f"{values} is missing")
        self.report = read_json(self.folder / "report.json") if (self.folder / "report.json").is_file() else None
        self.log = log
        stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
        kind = "signoff run" if self.report else "signoff sim"
        self.label = label or f"{kind}, {stamp}"
        self.values = self._values(values)

    def name(self):
        try:
            shown = self.folder.resolve().relative_to(ROOT)
        except ValueError:
            shown = self.folder
        return f"{shown} ({self.label})"

    def _values(self, path):
        found = {}
        try:
            with open(path, newline="") as stream:
                for row in csv.DictReader(stream):
                    found.setdefault(row["row"], []).append((float(row["value"]), row["where"]))
        except (OSError, UnicodeDecodeError, KeyError, TypeError, ValueError, csv.Error) as error:
            raise MissingData(f"{path} cannot be read: {error}") from None
        return found

    def at_corners(self, row, corners):
        values = {where: value for value, where in self.values.get(row, []) if where in corners}
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise MissingData(f"row {row} has no value at {', '.join(missing)} in {self.spec / 'values.csv'}")
        return values

    def bench_folder(self, bench, corner, required=()):
        """The corner's own folder of a bench, else the first mismatch sample that holds every required file
        and whose post script printed its figures."""
        folder = self.spec / bench / corner
        if folder.is_dir():
            return folder
        samples = sorted((self.spec / bench).glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        for sample in samples:
            post = sample / "post.log"
            printed = post.is_file() and re.search(r"(?m)^\w+ = \S+$", post.read_text(errors="replace"))
            if printed and all((sample / name).is_file() for name in required):
                return sample
        if samples:
            raise MissingData(f"no {bench} sample at {corner} in {self.spec} gave its figures")
        raise MissingData(f"no {bench} run at {corner} in {self.spec}")

    def preamp_source(self, bench):
        """extracted or schematic, from the cells that the bench's runs included."""
        for netlist in sorted((self.spec / bench).glob("*/cells.spice")):
            text = netlist.read_text(errors="replace")
            if re.search(rf"(?m)^\* {LAYOUT_CELL}, extracted", text):
                return "extracted"
            if re.search(rf"(?mi)^\.subckt {LAYOUT_CELL}\s", text):
                return "schematic"
            raise MissingData(f"{netlist} does not hold {LAYOUT_CELL}")
        raise MissingData(f"no cells.spice of bench {bench} in {self.spec}")

    def table_lines(self):
        path = self.spec / "table.md"
        if not path.is_file():
            raise MissingData(f"{path} is missing")
        lines = [line for line in path.read_text(errors="replace").splitlines()[2:] if line.startswith("|")]
        rows = []
        for line in lines:
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            if len(cells) != 8:
                raise MissingData(f"{path} holds an unparsed line: {line!r}")
            rows.append({"about": cells[0].replace(r"\|", "|"), "limit": cells[1], "unit": cells[3],
                         "status": cells[7]})
        return rows

    def reasons(self):
        """Row name to the text that signoff gave it."""
        found = {}
        if self.report:
            spec = self.report.get("checks", {}).get("spec")
            if spec is None:
                raise MissingData(f"{self.folder / 'report.json'} holds no spec check")
            for item in spec.get("items", []):
                found[item["name"]] = item.get("text", "")
            for note in spec.get("notes", []):
                match = re.match(r"stretch row (\S+), [^:]*: (.*)", note)
                if match:
                    found[match.group(1)] = match.group(2)
        if self.log:
            try:
                text = self.log.read_text(errors="replace")
            except OSError as error:
                raise MissingData(f"{self.log} cannot be read: {error}") from None
            # A log may hold several runs of one row. The one that gave no value explains the gap.
            for match in re.finditer(r"(?m)^row (\S+), ([^:\n]*): (.*)$", text):
                if match.group(2) == "not measured" or match.group(1) not in found:
                    found[match.group(1)] = match.group(3)
        return found


def limit_rows():
    rows = []
    for path in (ROOT / "signoff/arela.limits.toml", ROOT / "signoff/arela.toml"):
        try:
            rows += tomllib.loads(path.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MissingData(f"{path} cannot be read: {error}") from None
    return rows


# PLOTS

def gain(run, axes, corners):
    for corner in corners:
        table = columns(run.bench_folder("ac", corner) / "ac_response.txt")
        axes.semilogx(table[:, 0], 20 * numpy.log10(table[:, 1]), color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 70)
    axes.set_title("Gain at code 16", fontsize=10)
    return f"ac bench, {run.preamp_source('ac')} preamplifier"


def noise(run, axes, corners):
    for corner in corners:
        folder = run.bench_folder("noise", corner)
        spectrum = columns(folder / "noise_spectrum.txt")
        response = columns(folder / "noise_gain.txt")
        if numpy.any(response[:, 1] <= 0) or numpy.any(spectrum[:, 0] <= 0) or numpy.any(response[:, 0] <= 0):
            raise MissingData(f"{folder} holds a gain or frequency that is not positive")
        magnitude = numpy.exp(numpy.interp(numpy.log(spectrum[:, 0]), numpy.log(response[:, 0]),
                                           numpy.log(response[:, 1])))
        axes.loglog(spectrum[:, 0], 1e9 * spectrum[:, 1] / magnitude, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise, electrode resistors included", fontsize=10)
    return f"noise bench, {run.preamp_source('noise')} preamplifier"


def trim(run, axes, corners):
    trimmed = run.at_corners("lpf_trimmed", corners)
    untrimmed = run.at_corners("lpf_untrimmed", corners)
    places = numpy.arange(len(corners))
    axes.bar(places - 0.2, [untrimmed[corner] for corner in corners], 0.4, color="tab:gray", label="code 16")
    axes.bar(places + 0.2, [trimmed[corner] for corner in corners], 0.4, color="tab:blue", label="trimmed")
    axes.axhspan(6.75, 8.25, color="tab:green", alpha=0.15, label="limit after trim")
    axes.set_xticks(places, corners)
    axes.set_ylabel("low-pass corner (kHz)")
    axes.set_ylim(0, 10)
    axes.set_title("Low-pass corner before and after trim", fontsize=10)
    return f"trim and ac benches, {run.preamp_source('trim')} preamplifier"


def wake(run, axes, corners):
    for corner in corners:
        folder = run.bench_folder("wake", corner, required=["wake_out.txt"])
        table = columns(folder / "wake_out.txt")
        axes.plot(1e6 * (table[:, 0] - T_EN), table[:, 1], color=COLOURS[corner], label=folder.name)
    axes.axvline(150, color="black", linewidth=0.5)
    axes.axvline(250, color="black", linewidth=0.5)
    axes.set_xlabel("time after the enable edge (us)")
    axes.set_ylabel("out - vref (mV)")
    axes.set_title("Wake-up, then a 100 uV step at 150 us", fontsize=10)
    return f"wake bench, {run.preamp_source('wake')} preamplifier"


def window(run, axes, corners):
    for corner in corners:
        folder = run.bench_folder("wake_window", corner, required=["wake_window_out.txt"])
        table = columns(folder / "wake_window_out.txt")
        axes.plot(1e6 * (table[:, 0] - T_EN), table[:, 1], color=COLOURS[corner], label=corner)
    for start in WINDOW_STEPS_US:
        axes.axvline(start, color="black", linewidth=0.5)
    axes.set_xlabel("time after the enable edge (us)")
    axes.set_ylabel("out - vref (mV)")
    axes.set_title("Wake-up, then 100 uV steps at 150, 400, 700 and 1000 us", fontsize=10)
    return f"wake_window bench, {run.preamp_source('wake_window')} preamplifier"


PLOTS = {"gain": gain, "noise": noise, "trim": trim, "wake": wake, "window": window}


# ELECTRICAL TABLE

def number(value):
    return f"{value:.4g}"


def row_text(row):
    about = row.get("about", row["name"])
    return f"{about}, {CONDITIONS[row['name']]}" if row["name"] in CONDITIONS else about


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def verdict(status, stretch):
    word = status.split()[0] if status else ""
    text = {"met": "met", "missed": "missed", "measured": "reported", "not": "no value"}.get(word)
    if text is None:
        raise MissingData(f"unknown status {status!r} in table.md")
    return text + " (stretch)" * (stretch and text != "reported")


def electrical(run):
    """The rows that the run printed, in the order of the limits, as RST lines."""
    rows = limit_rows()
    lines = run.table_lines()
    reasons = run.reasons()
    printed = [row for row in rows if row["name"] in run.values or row["name"] in reasons]
    if len(printed) != len(lines):
        raise MissingData(f"table.md lists {len(lines)} rows, and values.csv and the run's report name {len(printed)}")
    body, missing = [], []
    for row, line in zip(printed, lines):
        if line["about"] != row.get("about", row["name"]) or line["unit"] != row.get("unit", ""):
            raise MissingData(f"table.md does not follow the limits at row {row['name']}")
        bench = row["figure"].split(".")[0]
        values = run.values.get(row["name"], [])
        status = verdict(line["status"], row.get("stretch", False))
        if bool(values) == status.startswith("no value"):
            raise MissingData(f"table.md and values.csv disagree on row {row['name']}")
        source = "model" if row["name"] in MODEL_ROWS else run.preamp_source(bench)
        if values:
            numbers = [value for value, _ in values]
            typical = [value for value, where in values if corner_of(where) == "tt"]
            cells = [number(min(numbers)), number(sum(typical) / len(typical)) if typical else "not run",
                     number(max(numbers))]
        else:
            if not reasons.get(row["name"]):
                raise MissingData(f"row {row['name']} has no value and the run gives no reason")
            missing.append((row["name"], reasons[row["name"]]))
            cells = ["no value"] * 3
        body.append([f"{row['name']}: {row_text(row)}", *cells, limit_text(row), row.get("unit", ""),
                     status, source])

    out = [f".. Generated by doc/plots.py from {run.name()}. Do not edit.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 34 9 9 9 10 7 11 11", ""]
    for cells in [["Row", "Minimum", "Typical (tt)", "Maximum", "Limit", "Unit", "Status", "Netlist"], *body]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    out += ["", f"The figures come from {run.name()}. Minimum and maximum are taken over every corner, "
            "mismatch sample and temperature of the row, and the typical figure is the mean of its runs at tt. "
            "Extracted means that the preamplifier is simulated from its extracted layout, with the gain stage "
            "and the bias block as schematics."]
    if missing:
        out += ["", "Rows with no value:", ""]
        out += [f"- {name}: {reason.replace(str(ROOT) + '/', '')}" for name, reason in missing]
    return "\n".join(out) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and table from a sign-off run folder")
    parser.add_argument("run", type=pathlib.Path, help="folder of signoff run, or of signoff sim --out")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/datasheet")
    parser.add_argument("--doc", type=pathlib.Path, help="copy the plots and electrical.rst here when all are made")
    parser.add_argument("--only", choices=sorted(PLOTS), nargs="+", default=sorted(PLOTS))
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to plot, with commas")
    parser.add_argument("--label", help="words for the run in place of its kind and date")
    parser.add_argument("--log", type=pathlib.Path, help="output of signoff sim, for the reasons of rows with no value")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        parser.error(f"unknown corner {', '.join(unknown)}")

    try:
        run = Run(arguments.run, arguments.label, arguments.log)
    except MissingData as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)

    failed, made = [], []
    for name in arguments.only:
        figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=110)
        try:
            source = PLOTS[name](run, axes, corners)
        except (MissingData, OSError) as error:
            failed.append(name)
            print(f"plots: {name}: {error}", file=sys.stderr)
            pyplot.close(figure)
            continue
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
        figure.text(0.01, 0.01, f"{run.name()}, {source}", fontsize=6, color="dimgray")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = arguments.out / f"{name}.png"
        figure.savefig(path)
        pyplot.close(figure)
        made.append(path)
        print(f"plots: {path}")

    try:
        table = electrical(run)
    except (MissingData, OSError) as error:
        failed.append("electrical")
        print(f"plots: electrical table: {error}", file=sys.stderr)
    else:
        path = arguments.out / "electrical.rst"
        path.write_text(table)
        made.append(path)
        print(f"plots: {path}")

    if failed:
        print(f"plots: failed: {', '.join(failed)}; nothing was copied", file=sys.stderr)
        return 1
    if arguments.doc:
        for path in made:
            target = arguments.doc / (path.name if path.suffix == ".rst" else f"datasheet_{path.name}")
            shutil.copyfile(path, target)
            print(f"plots: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
