import math
import os
import pathlib
import subprocess
import sys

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

        # CORNER AGAINST CODE
        corners = [model.corner(code) for code in range(32)]
        trimmed, _ = search.search(model.ratio)

        # RESPONSE AT THE NOMINAL CODE
        frequencies, magnitudes = model.response(NOMINAL_CODE, RESPONSE_SWEEP)
        with open(folder / "response.csv", "w") as table:
            table.write("frequency_hz,gain\n")
            for frequency, magnitude in zip(frequencies, magnitudes):
                table.write(f"{frequency:.6g},{magnitude:.6g}\n")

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
