import cmath
import math
import shutil
import subprocess

import pytest

from model import bench, sweep

CHOSEN = {
    "cin": 40e-12,
    "cf": 500e-15,
    "g_pseudo": 2 * math.pi * 60 * 500e-15,
    "f_preamp": 150e3,
    "r2_over_r1": 9.0,
    "a_open": 500.0,
    "gbw_ref": 80e3,
    "gbw_exponent": 0.9,
    "dac_unit": 0.016,
    "i_preamp": 4e-6,
    "i_gain_fixed": 0.1e-6,
    "i_gain_ratio": 1.6,
    "headroom_low": 0.05,
    "headroom_high": 0.1,
}


def edge(shape, start, stop):
    """Frequency between start and stop where shape crosses 1/sqrt(2), by bisection on a log scale."""
    target = 1 / math.sqrt(2)
    low, high = math.log(start), math.log(stop)
    rising = shape(start) < target
    for _ in range(200):
        middle = (low + high) / 2
        if (shape(math.exp(middle)) < target) == rising:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def block_figures(chosen):
    """Block figures that a channel with exactly these parameters would print."""
    high_pass = chosen["g_pseudo"] / (2 * math.pi * chosen["cf"])
    bandwidth = chosen["f_preamp"]

    def shape(frequency):
        return bench.preamp_shape(frequency, high_pass, bandwidth) / bench.preamp_shape(1e3, high_pass, bandwidth)

    preamp = {
        "pre_idd_ua": chosen["i_preamp"] * 1e6,
        "pre_gain_1k": chosen["cin"] / chosen["cf"] * bench.preamp_shape(1e3, high_pass, bandwidth),
        "pre_hpf_hz": edge(shape, 1, 1e3),
        "pre_lpf_hz": edge(shape, 1e3, 1e8),
        "pre_cin_pf": chosen["cin"] * 1e12,
    }

    beta = 1 / (1 + chosen["r2_over_r1"])
    closed = chosen["a_open"] / (1 + chosen["a_open"] * beta)
    gain = {"supply_v": 1.2, "swing_high_v": 1.2 - chosen["headroom_high"], "swing_low_v": chosen["headroom_low"]}
    for code in bench.DAC_CODES:
        current = chosen["dac_unit"] * bench.IREF * (31 + 2 * code)
        gain[f"igain_ua_c{code}"] = current * 1e6
        gbw = chosen["gbw_ref"] * (current / bench.IGAIN_REF) ** chosen["gbw_exponent"]
        gain[f"gain_idd_ua_c{code}"] = (chosen["i_gain_fixed"] + chosen["i_gain_ratio"] * current) * 1e6
        gain[f"gain_dc_c{code}"] = closed
        gain[f"gain_f3_hz_c{code}"] = gbw / closed
        gain[f"gain_beta_c{code}"] = beta
    return preamp, gain


# FIT

def test_fit_returns_the_chosen_parameters():
    preamp, gain = block_figures(CHOSEN)
    fitted = bench.fit(preamp, gain)
    for name, value in CHOSEN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name
    assert fitted["dac_fit_err_pct"] == pytest.approx(0, abs=1e-6)


def test_fit_follows_a_doubled_feedback_capacitor():
    doubled = dict(CHOSEN, cf=2 * CHOSEN["cf"], g_pseudo=2 * CHOSEN["g_pseudo"])
    fitted = bench.fit(*block_figures(doubled))
    assert fitted["cf"] == pytest.approx(2 * CHOSEN["cf"], rel=1e-3)
    assert fitted["g_pseudo"] / fitted["cf"] == pytest.approx(CHOSEN["g_pseudo"] / CHOSEN["cf"], rel=1e-3)


def test_dac_bit_of_wrong_weight_shows_in_the_fit_error():
    preamp, gain = block_figures(CHOSEN)
    gain["igain_ua_c8"] -= CHOSEN["dac_unit"] * bench.IREF * 8 * 1e6
    fitted = bench.fit(preamp, gain)
    assert fitted["dac_fit_err_pct"] > 5


@pytest.mark.parametrize("name", ["pre_hpf_hz", "pre_cin_pf", "gain_f3_hz_c31", "igain_ua_c4", "swing_low_v"])
def test_missing_figure_fails(name):
    preamp, gain = block_figures(CHOSEN)
    preamp.pop(name, None)
    gain.pop(name, None)
    with pytest.raises(bench.FitError):
        bench.fit(preamp, gain)


@pytest.mark.parametrize("bad", [float("nan"), -3.0, 0.0, "7.4e3"])
def test_garbled_figure_fails(bad):
    preamp, gain = block_figures(CHOSEN)
    preamp["pre_lpf_hz"] = bad
    with pytest.raises(bench.FitError):
        bench.fit(preamp, gain)


def test_log_reading():
    log = "pre_hpf_hz          =  7.431051e+01\npre_hpf_hz = 7.5e+01\nnoise line\npre_lpf_hz = 9.2e4\n"
    assert bench.read_figures(log, ["pre_hpf_hz", "pre_lpf_hz"]) == {"pre_hpf_hz": 75.0, "pre_lpf_hz": 92e3}
    with pytest.raises(bench.FitError):
        bench.read_figures(log, ["pre_hpf_hz", "pre_gain_1k"])
    with pytest.raises(bench.FitError):
        bench.read_figures("pre_hpf_hz = nan\n", ["pre_hpf_hz"])
    with pytest.raises(bench.FitError):
        bench.read_figures("pre_hpf_hz = 7.4e\n", ["pre_hpf_hz"])


# MODEL AGAINST A HAND-COMPUTED RESPONSE

HAND_DECK = """ARELA model against a hand-computed response
Vdd vdd 0 1.2
Vref vref 0 0.6
Ven en 0 1.2
Vsettle settle 0 0
Vt0 t0 0 1.2
Vt1 t1 0 0
Vt2 t2 0 1.2
Vt3 t3 0 0
Vt4 t4 0 0
Iref vdd iref 1u
Vsig sig 0 dc 0 ac 1
Re_rec sig rec 10k
Ce_rec rec inp 1n
Rct_rec rec inp 10G
Re_ref 0 ref 10k
Ce_ref ref inr 1n
Rct_ref ref inr 10G
.model arela_model arela_channel
{card}
Ndut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd 0 arela_model
Cload out 0 1p
.control
pre_osdi arela_channel.osdi
set num_threads=1
ac dec 5 10 100k
wrdata response.txt v(out)
.endc
.end
"""


def after_preamp(parameters, code, frequency):
    """Response from the OTA's ideal output to out: its own pole, the gain stage and the output."""
    s = 2j * math.pi * frequency
    current = parameters["dac_unit"] * 1e-6 * (31 + 2 * code)
    unity = 2 * math.pi * parameters["gbw_ref"] * (current / parameters["igain_ref"]) ** parameters["gbw_exponent"]
    beta = 1 / (1 + parameters["r2_over_r1"])
    closed = parameters["a_open"] / (1 + parameters["a_open"] * beta)
    stage = closed / (1 + s / (unity * (1 / parameters["a_open"] + beta)))
    load = 1 / (1 + s * 1e3 * 1e-12)
    return stage * load / (1 + s / (2 * math.pi * parameters["f_preamp"]))


def hand_response(parameters, code, frequency):
    s = 2j * math.pi * frequency
    divider = (1 / (s * parameters["cin"])) / (10e3 + 1 / (s * 1e-9) + 1 / (s * parameters["cin"]))
    high_pass = parameters["g_pseudo"] / parameters["cf"]
    preamp = -parameters["cin"] / parameters["cf"] * s / (s + high_pass)
    return divider * preamp * after_preamp(parameters, code, frequency)


def simulated_rows(folder, deck, data):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    bench.build(folder)
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split() for line in (folder / data).read_text().splitlines() if line.strip()]


def test_model_matches_hand_computed_response(tmp_path):
    parameters = dict(CHOSEN, igain_ref=bench.IGAIN_REF, dac_fixed=31)
    rows = simulated_rows(tmp_path, HAND_DECK.format(card=bench.model_card(parameters)), "response.txt")
    assert len(rows) == 21
    for row in rows:
        frequency = float(row[0])
        simulated = complex(float(row[1]), float(row[2]))
        expected = hand_response(parameters, 5, frequency)
        assert abs(simulated) == pytest.approx(abs(expected), rel=5e-3), frequency
        assert cmath.phase(simulated / expected) == pytest.approx(0, abs=5e-3), frequency


NOISE = {"noise_white": 1e-16, "noise_flicker": 4e-14, "pseudo_white": 1e-9, "pseudo_flicker": 2e-9}


def test_model_noise_matches_hand_computed_density(tmp_path):
    parameters = dict(CHOSEN, igain_ref=bench.IGAIN_REF, dac_fixed=31, **NOISE)
    card = bench.model_card(parameters) + "".join(f"\n+ {name}={value}" for name, value in NOISE.items())
    deck = HAND_DECK.format(card=card).replace(" 10k\n", " 10k noisy=0\n").replace(" 10G\n", " 10G noisy=0\n")
    deck = deck.replace("ac dec 5 10 100k\nwrdata response.txt v(out)",
                        "noise v(out) vsig dec 5 0.1 100k\nsetplot noise1\nwrdata density.txt onoise_spectrum")
    rows = simulated_rows(tmp_path, deck, "density.txt")
    assert len(rows) == 31
    cin, cf = parameters["cin"], parameters["cf"]
    for row in rows:
        frequency, density = float(row[0]), float(row[1])
        s = 2j * math.pi * frequency
        high_pass = parameters["g_pseudo"] / cf
        ota = (NOISE["noise_white"] + NOISE["noise_flicker"] / frequency) * abs(1 + cin / cf * s / (s + high_pass)) ** 2
        pseudo = (NOISE["pseudo_white"] + NOISE["pseudo_flicker"] / frequency) * abs(high_pass / (s + high_pass)) ** 2
        expected = math.sqrt(ota + pseudo) * abs(after_preamp(parameters, 5, frequency))
        assert density == pytest.approx(expected, rel=5e-3), frequency


# NOISE FIT

def preamp_density(parameters, noise, frequency):
    shapes = sweep.noise_shapes(parameters, frequency)
    return math.sqrt(sum(noise[name] * shapes[name] for name in sweep.NOISE_TERMS))


def test_noise_fit_returns_the_chosen_terms():
    frequencies = [10 ** (exponent / 10) for exponent in range(-10, 51)]
    densities = [preamp_density(CHOSEN, NOISE, frequency) for frequency in frequencies]
    fitted = sweep.fit_noise(frequencies, densities, CHOSEN)
    for name, value in NOISE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name
    assert fitted["noise_fit_err_pct"] == pytest.approx(0, abs=1e-3)


def test_noise_fit_leaves_out_an_absent_term():
    quiet = dict(NOISE, pseudo_flicker=0)
    frequencies = [10 ** (exponent / 10) for exponent in range(-10, 51)]
    fitted = sweep.fit_noise(frequencies, [preamp_density(CHOSEN, quiet, f) for f in frequencies], CHOSEN)
    assert fitted["pseudo_flicker"] == 0
    assert fitted["noise_white"] == pytest.approx(NOISE["noise_white"], rel=1e-3)


@pytest.mark.parametrize("bad", [float("nan"), -1e-6, 0.0, "5e-6"])
def test_garbled_noise_density_fails(bad):
    frequencies = [10 ** (exponent / 10) for exponent in range(-10, 51)]
    densities = [preamp_density(CHOSEN, NOISE, frequency) for frequency in frequencies]
    densities[20] = bad
    with pytest.raises(bench.FitError):
        sweep.fit_noise(frequencies, densities, CHOSEN)


def test_empty_noise_file_fails(tmp_path):
    (tmp_path / "preamp_noise.txt").write_text("")
    with pytest.raises(bench.FitError):
        sweep.read_columns(tmp_path / "preamp_noise.txt")
