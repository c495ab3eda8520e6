"""Measurements on the data that the channel decks write, printed as figures."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class MeasureError(Exception):
    pass


# READING

def read_columns(path, columns):
    """Read a wrdata file, which repeats the scale before every vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing data file {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable data in {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path} holds {data.shape}, expected {columns} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    return data


def read_values(path):
    """Read 'name = number' lines, as ngspice's print writes them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing values file {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"unparsed line in {path}: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"not a number in {path}: {line!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"not a finite number in {path}: {line!r}")
        # ngspice lists some noise generators twice, the first empty
        name = match.group(1)
        if name in values and value == 0.0:
            continue
        values[name] = value
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"no value {name}")
    return values[name]


# TONES

def tone(time, signal, frequency, start, stop):
    """Amplitude and phase of one frequency over whole periods in [start, stop]."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("window shorter than one period")
    stop = start + periods / frequency
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise MeasureError(f"data cover {time[0]:.4g} to {time[-1]:.4g} s, not the window")
    grid = numpy.linspace(start, stop, 64 * periods * 8, endpoint=False)
    values = numpy.interp(grid, time, signal)
    phasor = 2 * numpy.mean(values * numpy.exp(-2j * math.pi * frequency * grid))
    return abs(phasor), math.degrees(numpy.angle(phasor))


def thd_percent(time, signal, frequency, start, stop, harmonics=9):
    fundamental, _ = tone(time, signal, frequency, start, stop)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(tone(time, signal, k * frequency, start, stop)[0] ** 2
                for k in range(2, harmonics + 1))
    return 100 * math.sqrt(power) / fundamental


# LOOP GAIN

def return_ratio(v_load_voltage_run, i_probe_current_run):
    """Return ratio from two injections at one break.

    The first run drives 1 V in series from the driving node x to the loaded
    node y and gives v(y). The second injects 1 A into x and gives the probe
    current from x to y. T = (1 - v - i) / (v + i).
    """
    total = v_load_voltage_run + i_probe_current_run
    if numpy.any(total == 0):
        raise MeasureError("degenerate loop data")
    return (1 - total) / total


def phase_margin(frequency, ratio):
    magnitude = numpy.abs(ratio)
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("loop gain below one at the lowest frequency")
    if above[-1]:
        raise MeasureError("loop gain above one at the highest frequency")
    index = int(numpy.argmax(~above))
    low, high = index - 1, index
    weight = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    log_f = math.log(frequency[low]) + weight * (math.log(frequency[high]) - math.log(frequency[low]))
    phase = numpy.unwrap(numpy.angle(ratio))
    crossing_phase = phase[low] + weight * (phase[high] - phase[low])
    return 180 + math.degrees(crossing_phase), math.exp(log_f)


# SETTLING

def settle_time(time, signal, target, band, start=0.0):
    """Last time after start at which signal lies outside target +/- band."""
    if time[-1] <= start:
        raise MeasureError("no data after the start")
    outside = numpy.abs(signal - target) > band
    if outside[-1]:
        raise MeasureError("the signal is outside the band at the end of the run")
    late = numpy.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    index = late[-1]
    return time[index + 1] - start


# OPERATING POINT

FALLBACK = "Transient op started"


def check_operating_point(folder):
    """Fail a run whose operating point ngspice replaced by a transient one.

    When Newton, gmin and source stepping all fail, ngspice runs a short
    transient from zero and carries on with its end state as if it were the
    operating point, so the figures that follow would look valid.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"missing simulator log {log}")
    if FALLBACK in log.read_text():
        raise MeasureError("the operating point did not converge; ngspice fell back to a transient operating point")


def figures_check(folder):
    check_operating_point(folder)
    return {}


# FIGURES OF EACH BENCH

def window(values):
    return need(values, "window_start"), need(values, "window_stop"), need(values, "tone_hz")


def figures_noise(folder):
    check_operating_point(folder)
    totals = read_values(folder / "noise_totals.txt")
    values = read_values(folder / "noise_values.txt")
    spectrum = read_columns(folder / "noise_spectrum.txt", 2)
    gain = need(values, "gain_1k")
    total = need(totals, "onoise_total")
    electrode = sum(value ** 2 for name, value in totals.items()
                    if re.fullmatch(r"onoise_total_(re|rct)_(rec|ref)", name))
    gate = sum(value ** 2 for name, value in totals.items()
               if name.startswith("onoise_total_") and re.search(r"_ig[sd]$", name))
    if electrode == 0 or gate == 0:
        raise MeasureError("no electrode or gate-current noise among the generators")
    channel = math.sqrt(total ** 2 - electrode)
    vn_in = channel / gain
    density = math.exp(numpy.interp(math.log(1e3), numpy.log(spectrum[:, 0]),
                                    numpy.log(spectrum[:, 1])))
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set")
    temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    thermal = BOLTZMANN * temp / CHARGE
    bandwidth = need(values, "lpf_hz") - need(values, "hpf_hz")
    current = need(values, "supply_a")
    nef = vn_in * math.sqrt(2 * current / (math.pi * thermal * 4 * BOLTZMANN * temp * bandwidth))
    return {
        "vn_uvrms": vn_in * 1e6,
        "vn_1k_nv": density / gain * 1e9,
        "gate_uvrms": math.sqrt(gate) / gain * 1e6,
        "electrode_uvrms": math.sqrt(electrode) / gain * 1e6,
        "nef": nef,
    }


def figures_loop(folder):
    check_operating_point(folder)
    figures = {}
    margins = {}
    for path in sorted(folder.glob("loop_*_v.txt")):
        name = path.name[len("loop_"):-len("_v.txt")]
        voltage = read_columns(path, 3)
        current = read_columns(folder / f"loop_{name}_i.txt", 3)
        if not numpy.allclose(voltage[:, 0], current[:, 0]):
            raise MeasureError(f"the two runs of loop {name} differ in frequency")
        ratio = return_ratio(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
        margins[name], crossover = phase_margin(voltage[:, 0], ratio)
        figures[f"crossover_{name}_khz"] = crossover / 1e3
    missing = [name for name in ("pre", "servo_n", "servo_p") if name not in margins]
    if missing or not any(name.startswith("gain") for name in margins):
        raise MeasureError(f"loop data missing: {', '.join(missing) or 'gain stage'}")
    figures["pm_pre_deg"] = margins["pre"]
    figures["pm_gain_deg"] = min(value for name, value in margins.items() if name.startswith("gain"))
    figures["pm_servo_n_deg"] = margins["servo_n"]
    figures["pm_servo_p_deg"] = margins["servo_p"]
    figures["pm_servo_deg"] = min(margins["servo_n"], margins["servo_p"])
    return figures


def figures_func(folder):
    check_operating_point(folder)
    values = read_values(folder / "func_values.txt")
    data = read_columns(folder / "func_wave.txt", 4)
    start, stop, frequency = window(values)
    out, _ = tone(data[:, 0], data[:, 1], frequency, start, stop)
    source, _ = tone(data[:, 2], data[:, 3], frequency, start, stop)
    if source == 0:
        raise MeasureError("no input tone")
    return {"gain_db": 20 * math.log10(out / source)}


def figures_thd(folder):
    check_operating_point(folder)
    values = read_values(folder / "thd_values.txt")
    data = read_columns(folder / "thd_wave.txt", 2)
    start, stop, frequency = window(values)
    amplitude, _ = tone(data[:, 0], data[:, 1], frequency, start, stop)
    return {"thd_pct": thd_percent(data[:, 0], data[:, 1], frequency, start, stop),
            "out_peak_mv": amplitude * 1e3}


def figures_start(folder):
    check_operating_point(folder)
    values = read_values(folder / "start_values.txt")
    data = read_columns(folder / "start_wave.txt", 2)
    settle = settle_time(data[:, 0], data[:, 1], need(values, "out_op"), 0.05,
                         need(values, "ramp_start"))
    return {"settle_us": settle * 1e6}


def signed_gain(values):
    """The .ac gain at 1 kHz with the sign of its phase, as an output step sees it."""
    gain = need(values, "gain_1k")
    return gain * math.copysign(1, math.cos(math.radians(need(values, "phase_1k_deg"))))


def step_error_db(step, expected):
    """Output step against its prediction in dB; a step of the wrong sign is a miss."""
    ratio = step / expected
    return abs(20 * math.log10(ratio)) if ratio > 0 else 99.0


def gate_error_mv(values, line, time):
    """A pseudo-resistor gate line against vref at time, less its enabled operating point."""
    return (need(values, f"gate_{line}_{time}") - need(values, f"vref_{time}")
            - need(values, f"gate_{line}_op")) * 1e3


def figures_wake(folder):
    check_operating_point(folder)
    values = read_values(folder / "wake_values.txt")
    spectrum = read_columns(folder / "wake_release_noise.txt", 2)
    gain = need(values, "gain_1k")
    low = need(values, "release_band_low")
    keep = spectrum[:, 0] >= low
    if keep.sum() < 2:
        raise MeasureError("release noise spectrum does not reach the band")
    frequency, density = spectrum[keep, 0], spectrum[keep, 1]
    release = math.sqrt(numpy.trapezoid(density ** 2, frequency)) * gain
    baseline = abs(need(values, "out_150u") - need(values, "out_op"))
    expected = need(values, "step_v") * signed_gain(values)
    step = need(values, "out_250u") - need(values, "out_150u")
    gate_n_150 = gate_error_mv(values, "n", "150u")
    gate_p_150 = gate_error_mv(values, "p", "150u")
    late = (need(values, "late_fall") - need(values, "t_en")) * 1e6
    return {
        "late_release_us": late,
        "baseline_err_mv": (baseline + 3 * release) * 1e3,
        "baseline_det_mv": baseline * 1e3,
        "release_sigma_mv": release * 1e3,
        "step_err_db": step_error_db(step, expected),
        "step_mv": step * 1e3,
        "gate_n_150_mv": gate_n_150,
        "gate_p_150_mv": gate_p_150,
        "gate_err_mv": max(abs(gate_n_150), abs(gate_p_150)),
        "gate_n_err_mv": gate_error_mv(values, "n", "250u"),
        "gate_p_err_mv": gate_error_mv(values, "p", "250u"),
    }


WINDOW_STEPS_US = (150, 400, 700, 1000)   # input steps after the enable edge


def figures_wake_window(folder):
    check_operating_point(folder)
    values = read_values(folder / "wake_window_values.txt")
    gain = signed_gain(values)
    figures = {}
    for start in WINDOW_STEPS_US:
        expected = need(values, f"step_{start}_v") * gain
        step = need(values, f"out_{start + 100}u") - need(values, f"out_{start}u")
        figures[f"step_{start}_err_db"] = step_error_db(step, expected)
        figures[f"step_{start}_mv"] = step * 1e3
    figures["window_err_db"] = max(figures[f"step_{start}_err_db"] for start in WINDOW_STEPS_US)
    return figures


BENCHES = {"check": figures_check, "noise": figures_noise, "loop": figures_loop, "func": figures_func,
           "thd": figures_thd, "start": figures_start, "wake": figures_wake,
           "wake_window": figures_wake_window}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("post: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](pathlib.Path(args.folder))
    except MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
