import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
T_EN = 10e-6


class MissingData(Exception):
    pass


# READING

def columns(path, count=2):
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        table = numpy.array([[float(field) for field in row[:count]] for row in rows])
    except ValueError:
        raise MissingData(f"{path} holds an unreadable row") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != count or not numpy.all(numpy.isfinite(table)):
        raise MissingData(f"{path} holds no usable curve")
    return table


def run_folder(run, bench, corner):
    """The corner's folder of a bench, or its first mismatch sample."""
    folder = run / "spec" / bench / corner
    if folder.is_dir():
        return folder
    samples = sorted((run / "spec" / bench).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if samples:
        return samples[0]
    raise MissingData(f"no {bench} run at {corner} in {run}")


def row_values(run, name):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    values = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            if row["row"] == name and row["where"] in CORNERS:
                values[row["where"]] = float(row["value"])
    return values


def netlists(run):
    """How the blocks were simulated, from the names of the run's netlists."""
    kinds = sorted({path.name.split(".")[-2] for path in (run / "netlists").glob("*.*.spice")})
    return ", ".join(kinds) if kinds else "netlists unknown"


# PLOTS

def gain(run, axes):
    for corner in CORNERS:
        table = columns(run_folder(run, "ac", corner) / "ac_response.txt")
        axes.semilogx(table[:, 0], 20 * numpy.log10(table[:, 1]), color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 70)
    axes.set_title("Gain at code 16")


def noise(run, axes):
    for corner in CORNERS:
        folder = run_folder(run, "noise", corner)
        spectrum = columns(folder / "noise_spectrum.txt")
        response = columns(folder / "noise_gain.txt")
        magnitude = numpy.exp(numpy.interp(numpy.log(spectrum[:, 0]), numpy.log(response[:, 0]),
                                           numpy.log(response[:, 1])))
        axes.loglog(spectrum[:, 0], 1e9 * spectrum[:, 1] / magnitude, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise, electrodes included")


def trim(run, axes):
    trimmed = row_values(run, "lpf_trimmed")
    untrimmed = row_values(run, "lpf_untrimmed")
    missing = [corner for corner in CORNERS if corner not in trimmed or corner not in untrimmed]
    if missing:
        raise MissingData(f"rows lpf_trimmed or lpf_untrimmed lack {', '.join(missing)}")
    places = numpy.arange(len(CORNERS))
    axes.bar(places - 0.2, [untrimmed[corner] for corner in CORNERS], 0.4, color="tab:gray", label="code 16")
    axes.bar(places + 0.2, [trimmed[corner] for corner in CORNERS], 0.4, color="tab:blue", label="trimmed")
    axes.axhspan(6.75, 8.25, color="tab:green", alpha=0.15, label="limit after trim")
    axes.set_xticks(places, CORNERS)
    axes.set_ylabel("low-pass corner (kHz)")
    axes.set_ylim(0, 10)
    axes.set_title("Low-pass corner before and after trim")


def wake(run, axes):
    for corner in CORNERS:
        folder = run_folder(run, "wake", corner)
        table = columns(folder / "wake_out.txt")
        axes.plot(1e6 * (table[:, 0] - T_EN), table[:, 1], color=COLOURS[corner], label=f"{corner} ({folder.name})")
    axes.axvline(150, color="black", linewidth=0.5)
    axes.axvline(250, color="black", linewidth=0.5)
    axes.set_xlabel("time after the enable edge (us)")
    axes.set_ylabel("out - vref (mV)")
    axes.set_title("Wake-up, then a 100 uV step at 150 us")


PLOTS = {"gain": gain, "noise": noise, "trim": trim, "wake": wake}


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", type=pathlib.Path, help="folder of signoff run or signoff sim (--out)")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/datasheet"))
    parser.add_argument("--only", choices=sorted(PLOTS), nargs="+", default=sorted(PLOTS))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in arguments.only:
        figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=120)
        try:
            PLOTS[name](arguments.run, axes)
        except MissingData as error:
            failed.append(name)
            print(f"plots: {name}: {error}", file=sys.stderr)
            pyplot.close(figure)
            continue
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
        figure.text(0.01, 0.01, f"run {arguments.run.resolve()}, {netlists(arguments.run)}", fontsize=6,
                    color="dimgray")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = arguments.out / f"{name}.png"
        figure.savefig(path)
        pyplot.close(figure)
        print(f"plots: {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
