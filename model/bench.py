import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import search  # noqa: E402
from trim.bench import Channel  # noqa: E402

SOURCE = ROOT / "model" / "arela_channel.va"
IREF = 1e-6
IGAIN_REF = 1e-6
DAC_FIXED = 31
DAC_CODES = [0, 1, 2, 4, 8, 16, 31]
GAIN_CODES = [0, 31]
SWING_CODE = 16
FALLBACK = "Transient op started"
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")

PREAMP_DECK = """ARELA model fit, preamplifier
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

* PREAMPLIFIER DRIVEN AT ITS PINS
Vsig inp 0 dc {{vdd/2}} ac 1
Vquiet inr 0 dc {{vdd/2}}
Xpre inp inr pre pre vref ipre ipr settle en enb servo_n servo_n servo_p servo_p vdd_pre 0 arela_preamp
Cload pre 0 100f

.control
set num_threads=1

op
let pre_idd_ua = -1e6*i(vdd_pre)
print pre_idd_ua

ac dec 50 1 10meg
let gain = mag(v(pre))
meas ac pre_gain_1k find gain at=1e3
let level = pre_gain_1k/sqrt(2)
meas ac pre_hpf_hz when gain=$&level rise=1
meas ac pre_lpf_hz when gain=$&level fall=last
let capacitance = abs(imag(i(vsig)))/(2*pi*frequency)
meas ac pin_capacitance find capacitance at=1e3
let pre_cin_pf = 1e12*pin_capacitance
print pre_gain_1k pre_hpf_hz pre_lpf_hz pre_cin_pf
.endc
.end
"""

GAIN_DECK = """ARELA model fit, gain stage and trim DAC
.include {header}
.include {netlist}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {{vdd}}
Vdd_gain vdd_gain 0 {{vdd}}
Vref_src vref_src 0 {{vdd/2}}
Rref vref_src vref 1k
Cref vref 0 20p
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Iref vdd iref {iref}
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k

* BIAS, PREAMPLIFIER PINS AT A PMOS DIODE LEVEL
Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd 0 arela_bias
Vpre_load pre_load 0 {{vdd-0.45}}
Rpre_load pre_load ipre 1k
Vpr_load pr_load 0 {{vdd-0.45}}
Rpr_load pr_load ipr 1k

* GAIN STAGE ON THE DAC
Vmeter ib igain dc 0
Vin in vref dc 0 ac 1
Xgain in out out vref ib en enb vdd_gain 0 arela_gain
Cload out 0 1p

.control
set num_threads=1
{steps}
.endc
.end
"""

DAC_STEP = """
alter vt0 dc = {t0}
alter vt1 dc = {t1}
alter vt2 dc = {t2}
alter vt3 dc = {t3}
alter vt4 dc = {t4}
op
let igain_ua_c{code} = 1e6*i(vmeter)
let gain_idd_ua_c{code} = -1e6*i(vdd_gain)
print igain_ua_c{code} gain_idd_ua_c{code}
"""

GAIN_STEP = """
ac dec 50 10 1meg
let gain = mag(v(out))
meas ac gain_dc_c{code} find gain at=10
let level = gain_dc_c{code}/sqrt(2)
meas ac gain_f3_hz_c{code} when gain=$&level fall=1
let ratio = mag(v(xgain.inn)/v(out))
meas ac gain_beta_c{code} find ratio at=1e3
print gain_dc_c{code} gain_f3_hz_c{code} gain_beta_c{code}
"""

SWING_STEP = """
dc vin -0.12 0.12 0.004
let swing_high_v = vecmax(v(out))
let swing_low_v = vecmin(v(out))
let supply_v = vecmax(v(vdd))
print swing_high_v swing_low_v supply_v
"""

MODEL_DECK = """ARELA model measurement
.include {header}
{temp}
.include model_tb.inc
.param en_timed=0 ramp=0 code={code} t_en=1u t_edge=20n t_settle=100u iref=1u shift=1
.model arela_model arela_channel
@CARD@
Ndut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_model
Cload out vss 1p
Vsig sig vss dc 0 ac 1
.control
pre_osdi arela_channel.osdi
set num_threads=1
ac {sweep}
let magnitude = abs(v(out))
wrdata {data} magnitude
echo "trim_run_done = 1"
.endc
.end
"""

PREAMP_FIGURES = ["pre_idd_ua", "pre_gain_1k", "pre_hpf_hz", "pre_lpf_hz", "pre_cin_pf"]
GAIN_FIGURES = ([f"igain_ua_c{code}" for code in DAC_CODES]
                + [f"gain_idd_ua_c{code}" for code in GAIN_CODES]
                + [f"{name}_c{code}" for code in GAIN_CODES for name in ("gain_dc", "gain_f3_hz", "gain_beta")]
                + ["swing_high_v", "swing_low_v", "supply_v"])


class FitError(Exception):
    pass


# READING

def read_figures(log, names):
    """The named figures of an ngspice log, each a finite number, the last printed value kept."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise FitError(f"{name} is missing")
        figures[name] = number(found[name], name)
    return figures


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FitError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is {text}")
    return value


def positive(figures, name):
    if name not in figures:
        raise FitError(f"{name} is missing")
    value = figures[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FitError(f"{name} is {value!r}, not a number")
    if value <= 0:
        raise FitError(f"{name} is {value}, not positive")
    return value


# FIT

def preamp_shape(frequency, high_pass, bandwidth):
    """Magnitude of a first-order high-pass times a first-order low-pass, unity in band."""
    ratio = frequency / high_pass
    return ratio / math.sqrt(1 + ratio ** 2) / math.sqrt(1 + (frequency / bandwidth) ** 2)


def preamp_corners(high_edge, low_edge, reference=1e3):
    """Pole frequencies whose response falls 3 dB from its value at reference at the two edges."""
    if not high_edge < reference < low_edge:
        raise FitError(f"preamplifier edges {high_edge} Hz and {low_edge} Hz do not bracket {reference} Hz")
    high_pass, bandwidth = high_edge, low_edge
    for _ in range(50):
        c = (1 + (reference / bandwidth) ** 2) / (1 + (high_edge / bandwidth) ** 2)
        denominator = reference ** 2 - 2 * c * high_edge ** 2
        if denominator <= 0 or 2 * c <= 1:
            raise FitError("the preamplifier's high-pass edge has no first-order fit")
        high_pass = math.sqrt(high_edge ** 2 * reference ** 2 * (2 * c - 1) / denominator)
        d = low_edge ** 2 / (low_edge ** 2 + high_pass ** 2) * (reference ** 2 + high_pass ** 2) / reference ** 2
        if 2 * d <= 1 or low_edge ** 2 <= 2 * d * reference ** 2:
            raise FitError("the preamplifier's low-pass edge has no first-order fit")
        bandwidth = math.sqrt((low_edge ** 2 - 2 * d * reference ** 2) / (2 * d - 1))
    return high_pass, bandwidth


def fit(preamp, gain):
    """Model parameters, in SI units, from the block figures."""
    parameters = {}

    # PREAMPLIFIER
    cin = positive(preamp, "pre_cin_pf") * 1e-12
    high_pass, bandwidth = preamp_corners(positive(preamp, "pre_hpf_hz"), positive(preamp, "pre_lpf_hz"))
    ratio = positive(preamp, "pre_gain_1k") / preamp_shape(1e3, high_pass, bandwidth)
    cf = cin / ratio
    parameters.update(cin=cin, cf=cf, g_pseudo=2 * math.pi * high_pass * cf, f_preamp=bandwidth)
    parameters["i_preamp"] = positive(preamp, "pre_idd_ua") * 1e-6

    # TRIM DAC
    currents = {code: positive(gain, f"igain_ua_c{code}") * 1e-6 for code in DAC_CODES}
    units = {code: DAC_FIXED + 2 * code for code in DAC_CODES}
    unit = sum(currents[code] * units[code] for code in DAC_CODES) / sum(units[code] ** 2 for code in DAC_CODES)
    parameters["dac_unit"] = unit / IREF
    parameters["dac_fixed"] = DAC_FIXED
    parameters["dac_fit_err_pct"] = 100 * max(abs(currents[code] / (unit * units[code]) - 1) for code in DAC_CODES)

    # GAIN STAGE
    low, high = GAIN_CODES
    gbw = {}
    inverse_gain = []
    betas = []
    for code in GAIN_CODES:
        closed = positive(gain, f"gain_dc_c{code}")
        beta = positive(gain, f"gain_beta_c{code}")
        gbw[code] = positive(gain, f"gain_f3_hz_c{code}") * closed
        inverse_gain.append(1 / closed - beta)
        betas.append(beta)
    beta = sum(betas) / len(betas)
    if currents[high] <= currents[low] or gbw[high] <= gbw[low]:
        raise FitError("the gain stage does not speed up with the DAC current")
    exponent = math.log(gbw[high] / gbw[low]) / math.log(currents[high] / currents[low])
    parameters["r2_over_r1"] = 1 / beta - 1
    parameters["a_open"] = 1 / max(sum(inverse_gain) / len(inverse_gain), 1e-4)
    parameters["gbw_ref"] = gbw[low] * (IGAIN_REF / currents[low]) ** exponent
    parameters["igain_ref"] = IGAIN_REF
    parameters["gbw_exponent"] = exponent

    # SUPPLY AND SWING
    supply = {code: positive(gain, f"gain_idd_ua_c{code}") * 1e-6 for code in GAIN_CODES}
    slope = (supply[high] - supply[low]) / (currents[high] - currents[low])
    parameters["i_gain_ratio"] = slope
    parameters["i_gain_fixed"] = supply[low] - slope * currents[low]
    parameters["headroom_high"] = max(positive(gain, "supply_v") - positive(gain, "swing_high_v"), 0.0)
    parameters["headroom_low"] = max(positive(gain, "swing_low_v"), 0.0)
    return parameters


CARD_KEYS = ["cin", "cf", "g_pseudo", "f_preamp", "r2_over_r1", "a_open", "gbw_ref", "igain_ref",
             "gbw_exponent", "dac_unit", "dac_fixed", "headroom_low", "headroom_high", "i_preamp",
             "i_gain_fixed", "i_gain_ratio"]


def model_card(parameters):
    return "\n".join(f"+ {key}={parameters[key]:.9g}" for key in CARD_KEYS)


def shown(parameters):
    """The fitted parameters in the units of the datasheet, as name and value."""
    return [
        ("cin_pf", parameters["cin"] * 1e12),
        ("cf_ff", parameters["cf"] * 1e15),
        ("gain_preamp", parameters["cin"] / parameters["cf"]),
        ("r_pseudo_gohm", 1e-9 / parameters["g_pseudo"]),
        ("f_high_pass_hz", parameters["g_pseudo"] / (2 * math.pi * parameters["cf"])),
        ("f_preamp_khz", parameters["f_preamp"] / 1e3),
        ("r2_over_r1", parameters["r2_over_r1"]),
        ("a_open", parameters["a_open"]),
        ("gbw_ref_khz", parameters["gbw_ref"] / 1e3),
        ("gbw_exponent", parameters["gbw_exponent"]),
        ("dac_unit_na", parameters["dac_unit"] * IREF * 1e9),
        ("dac_fit_err_pct", parameters["dac_fit_err_pct"]),
        ("headroom_low_v", parameters["headroom_low"]),
        ("headroom_high_v", parameters["headroom_high"]),
        ("i_preamp_ua", parameters["i_preamp"] * 1e6),
        ("i_gain_fixed_ua", parameters["i_gain_fixed"] * 1e6),
        ("i_gain_ratio", parameters["i_gain_ratio"]),
    ]


# SIMULATION

def simulate(folder, name, deck):
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise FitError(f"{name} timed out") from None
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise FitError(f"ngspice failed in {name}")
    if FALLBACK in log:
        raise FitError(f"the operating point did not converge in {name}")
    return log


def gain_steps(supply):
    steps = []
    for code in DAC_CODES:
        levels = {f"t{bit}": supply * ((code >> bit) & 1) for bit in range(5)}
        steps.append(DAC_STEP.format(code=code, **levels))
        if code in GAIN_CODES:
            steps.append(GAIN_STEP.format(code=code))
        if code == SWING_CODE:
            steps.append(SWING_STEP)
    return "".join(steps)


def build(folder):
    target = pathlib.Path(folder) / "arela_channel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def model_testbench(folder):
    """The channel testbench without the start values of the transistor nodes, which the model lacks."""
    lines = (ROOT / "benches" / "channel_tb.inc").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".nodeset")]
    (pathlib.Path(folder) / "model_tb.inc").write_text("\n".join(kept) + "\n")


class ModelChannel(Channel):
    """The model in the channel testbench, measured like the transistors."""

    prefix = "model"

    def __init__(self, folder, header, parameters, temp=None):
        super().__init__(folder, header, "", ROOT, temp)
        self.deck = MODEL_DECK.replace("@CARD@", model_card(parameters))


# MAIN

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2

    try:
        build(folder)
        model_testbench(folder)
        preamp_log = simulate(folder, "fit_preamp", PREAMP_DECK.format(header=header, netlist=netlist, iref=IREF))
        gain_log = simulate(folder, "fit_gain", GAIN_DECK.format(header=header, netlist=netlist, iref=IREF,
                                                                 steps=gain_steps(supply)))
        parameters = fit(read_figures(preamp_log, PREAMP_FIGURES), read_figures(gain_log, GAIN_FIGURES))

        transistors = Channel(folder, header, netlist, ROOT)
        code, _ = search.search(transistors.ratio)
        corner = transistors.corner(code)

        model = ModelChannel(folder, header, parameters)
        model_code, _ = search.search(model.ratio)
        model_trimmed = model.corner(model_code)
        model_corner = model.corner(code)
    except (FitError, search.TrimError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"lpf_err_pct = {100 * abs(model_corner / corner - 1):.4g}")
    print(f"channel_code = {code}")
    print(f"channel_lpf_khz = {corner / 1e3:.5g}")
    print(f"model_lpf_khz = {model_corner / 1e3:.5g}")
    print(f"model_code = {model_code}")
    print(f"model_trimmed_lpf_khz = {model_trimmed / 1e3:.5g}")
    for name, value in shown(parameters):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
