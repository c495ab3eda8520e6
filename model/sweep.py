import itertools
import math
import os
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench  # noqa: E402
from trim import search  # noqa: E402

NOMINAL_CODE = 16
EDGE = 1e-6
STEP = 100e-6
RESPONSE_SWEEP = "dec 20 0.1 100e3"
WAKE_TIMES = [("150us", 150e-6), ("250us", 250e-6), ("1ms", 1e-3), ("10ms", 10e-3), ("100ms", 0.1), ("1s", 1.0)]
GAIN_POINTS = [("0p1hz", 0.1), ("1hz", 1), ("10hz", 10), ("100hz", 100), ("1khz", 1e3), ("10khz", 10e3),
               ("100khz", 100e3)]

NOISE_TERMS = ["noise_white", "noise_flicker", "pseudo_white", "pseudo_flicker"]
NOISE_SWEEP = "dec 10 0.1 100e3"
BAND = (10, 10e3)

PREAMP_NOISE_DECK = """ARELA model fit, preamplifier noise
.include {header}
.include {netlist}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {{vdd}}
Vdd_pre vdd_pre 0 {{vdd}}
Vref_src vref_src 0 {{vdd/2}}
Rref vref_src vref 1k
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k
Vlow low 0 0
Iref vdd iref {iref}

* BIAS
Xbias iref en enb low low low low low ipre ipr igain vdd 0 arela_bias
Vgain_load gain_load 0 {{vdd-0.45}}
Rgain_load gain_load igain 1k

* ELECTRODES, NOISELESS
Vsig sig 0 dc 0 ac 1
Re_rec sig rec 10k noisy=0
Ce_rec rec inp 1n
Rct_rec rec inp 10G noisy=0
Re_ref 0 ref 10k noisy=0
Ce_ref ref inr 1n
Rct_ref ref inr 10G noisy=0

Xpre inp inr pre pre vref ipre ipr settle en enb servo_n servo_n servo_p servo_p vdd_pre 0 arela_preamp
Cload pre 0 100f

.control
set num_threads=1
op
noise v(pre) vsig {sweep}
setplot noise1
wrdata preamp_noise.txt onoise_spectrum
echo "noise_run_done = 1"
.endc
.end
"""

MODEL_NOISE_DECK = """ARELA model noise
.include {header}
.include model_quiet_tb.inc
.param en_timed=0 ramp=0 code={code} t_en=1u t_edge=20n t_settle=100u iref=1u shift=1
.model arela_model arela_channel
{card}
Ndut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_model
Cload out vss 1p
Vsig sig vss dc 0 ac 1
.control
pre_osdi arela_channel.osdi
set num_threads=1
ac lin 1 1e3 1e3
let gain_1k = abs(v(out))
noise v(out, vss) vsig {sweep}
setplot noise1
wrdata model_noise.txt onoise_spectrum
noise v(out, vss) vsig dec 50 {band_low} {band_high}
let vn_uvrms = 1e6*onoise_total/ac1.gain_1k
print vn_uvrms
.endc
.end
"""

WAKE_DECK = """ARELA model wake-up
.include {header}
.include model_tb.inc
.param en_timed=1 ramp=0 code={code} t_en=1u t_edge=20n t_settle=100u iref=1u shift=0
.model arela_model arela_channel
{card}
Ndut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_model
Cload out vss 1p
Vsig sig vss dc 0 PWL(0 0 {{t_en+150u}} 0 {{t_en+150.02u}} 100u)
.control
pre_osdi arela_channel.osdi
set num_threads=1
save out vref
tran 1u 1.001 0 20u
let offset_mv = 1e3*(v(out) - v(vref))
{measures}
let peak_mv = vecmax(abs(offset_mv))
print peak_mv
.endc
.end
"""


def read_columns(path):
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise bench.FitError(f"{path} is empty")
    try:
        return [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        raise bench.FitError(f"{path} holds an unreadable row") from None


def noise_shapes(parameters, frequency):
    """Squared gains to the preamplifier's output of the OTA's input noise and the pseudo-resistor noise."""
    s = 2j * math.pi * frequency
    high_pass = parameters["g_pseudo"] / parameters["cf"]
    pole = abs(1 + s / (2 * math.pi * parameters["f_preamp"])) ** 2
    ota = abs(1 + parameters["cin"] / parameters["cf"] * s / (s + high_pass)) ** 2 / pole
    pseudo = abs(high_pass / (s + high_pass)) ** 2 / pole
    return {"noise_white": ota, "noise_flicker": ota / frequency,
            "pseudo_white": pseudo, "pseudo_flicker": pseudo / frequency}


def fit_noise(frequencies, densities, parameters):
    """Noise terms of the model that give the preamplifier's output density.

    Each point is weighted by its own level, and every subset of the terms is tried, so that
    no term comes out negative.
    """
    points = []
    for frequency, density in zip(frequencies, densities):
        if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (frequency, density)):
            raise bench.FitError(f"noise density {density!r} at {frequency!r} Hz")
        points.append((noise_shapes(parameters, frequency), density ** 2))
    if len(points) < len(NOISE_TERMS):
        raise bench.FitError("too few noise points")

    best = None
    for size in range(1, len(NOISE_TERMS) + 1):
        for terms in itertools.combinations(NOISE_TERMS, size):
            matrix = numpy.array([[shapes[name] / level for name in terms] for shapes, level in points])
            solution = numpy.linalg.lstsq(matrix, numpy.ones(len(points)), rcond=None)[0]
            if numpy.any(solution <= 0):
                continue
            error = float(numpy.sum((matrix @ solution - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, dict(zip(terms, solution.tolist())))
    if best is None:
        raise bench.FitError("no positive noise fit")
    fitted = {name: 0.0 for name in NOISE_TERMS}
    fitted.update(best[1])
    largest = max(abs(math.sqrt(sum(fitted[name] * shapes[name] for name in NOISE_TERMS) / level) - 1)
                  for shapes, level in points)
    fitted["noise_fit_err_pct"] = 100 * largest
    return fitted


def noise_card(parameters, noise):
    return bench.model_card(parameters) + "".join(f"\n+ {name}={noise[name]:.9g}" for name in NOISE_TERMS)


def quiet_testbench(folder):
    """The model testbench with noiseless electrodes, as the channel's noise figure leaves them out."""
    lines = (pathlib.Path(folder) / "model_tb.inc").read_text().splitlines()
    kept = [f"{line} noisy=0" if line.split()[:1] and line.split()[0].lower().startswith(("re_", "rct_")) else line
            for line in lines]
    (pathlib.Path(folder) / "model_quiet_tb.inc").write_text("\n".join(kept) + "\n")


def wake_measures():
    return "\n".join(f"meas tran wake_{label}_mv find offset_mv at={time + EDGE}" for label, time in WAKE_TIMES)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"sweep: {missing} is not set", file=sys.stderr)
        return 2

    try:
        bench.build(folder)
        bench.model_testbench(folder)
        preamp_log = bench.simulate(folder, "fit_preamp",
                                    bench.PREAMP_DECK.format(header=header, netlist=netlist, iref=bench.IREF))
        gain_log = bench.simulate(folder, "fit_gain",
                                  bench.GAIN_DECK.format(header=header, netlist=netlist, iref=bench.IREF,
                                                         steps=bench.gain_steps(supply)))
        parameters = bench.fit(bench.read_figures(preamp_log, bench.PREAMP_FIGURES),
                               bench.read_figures(gain_log, bench.GAIN_FIGURES))
        model = bench.ModelChannel(folder, header, parameters)

        # NOISE
        bench.simulate(folder, "fit_noise", PREAMP_NOISE_DECK.format(header=header, netlist=netlist,
                                                                     iref=bench.IREF, sweep=NOISE_SWEEP))
        noise = fit_noise(*read_columns(folder / "preamp_noise.txt"), parameters)
        quiet_testbench(folder)
        noise_log = bench.simulate(folder, "model_noise",
                                   MODEL_NOISE_DECK.format(header=header, code=NOMINAL_CODE,
                                                           card=noise_card(parameters, noise), sweep=NOISE_SWEEP,
                                                           band_low=BAND[0], band_high=BAND[1]))
        vn_uvrms = bench.read_figures(noise_log, ["vn_uvrms"])["vn_uvrms"]
        noise_frequencies, noise_densities = read_columns(folder / "model_noise.txt")

        # CORNER AGAINST CODE
        corners = [model.corner(code) for code in range(32)]
        trimmed, _ = search.search(model.ratio)

        # RESPONSE AT THE NOMINAL CODE
        frequencies, magnitudes = model.response(NOMINAL_CODE, RESPONSE_SWEEP)
        with open(folder / "response.csv", "w") as table:
            table.write("frequency_hz,gain,input_noise_nv\n")
            for frequency, magnitude in zip(frequencies, magnitudes):
                density = numpy.interp(math.log(frequency), numpy.log(noise_frequencies), noise_densities)
                table.write(f"{frequency:.6g},{magnitude:.6g},{1e9 * density / magnitude:.6g}\n")

        # WAKE-UP
        deck = WAKE_DECK.format(header=header, code=NOMINAL_CODE, card=bench.model_card(parameters),
                                measures=wake_measures())
        wake_log = bench.simulate(folder, "wake", deck)
        wake_names = [f"wake_{label}_mv" for label, _ in WAKE_TIMES] + ["peak_mv"]
        wake = bench.read_figures(wake_log, wake_names)
    except (bench.FitError, search.TrimError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    for code, corner in enumerate(corners):
        print(f"lpf_khz_c{code:02d} = {corner / 1e3:.5g}")
    print(f"model_code = {trimmed}")
    print(f"lpf_step_min_pct = {100 * min(b / a - 1 for a, b in zip(corners, corners[1:])):.4g}")
    print(f"lpf_step_max_pct = {100 * max(b / a - 1 for a, b in zip(corners, corners[1:])):.4g}")
    for label, frequency in GAIN_POINTS:
        nearest = min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / frequency)))
        print(f"gain_{label}_db = {20 * math.log10(magnitudes[nearest]):.5g}")
        density = numpy.interp(math.log(frequency), numpy.log(noise_frequencies), noise_densities)
        print(f"noise_{label}_nv = {1e9 * density / magnitudes[nearest]:.5g}")
    print(f"vn_uvrms = {vn_uvrms:.4g}")
    for name in NOISE_TERMS:
        print(f"{name} = {noise[name]:.4g}")
    print(f"noise_fit_err_pct = {noise['noise_fit_err_pct']:.3g}")
    for name in wake_names:
        print(f"{name} = {wake[name]:.5g}")
    reference = magnitudes[min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / 1e3)))]
    step = (wake["wake_250us_mv"] - wake["wake_150us_mv"]) * 1e-3
    print(f"step_err_db = {20 * math.log10(abs(step) / (STEP * reference)):.4g}")
    for name, value in bench.shown(parameters):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
