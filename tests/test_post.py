import math

import numpy
import pytest

from benches import post


def sine(amplitude, frequency, start=0.0, stop=4e-3, points=8000, extra=()):
    time = numpy.linspace(start, stop, points)
    signal = amplitude * numpy.sin(2 * math.pi * frequency * time)
    for harmonic, share in extra:
        signal += share * amplitude * numpy.sin(2 * math.pi * harmonic * frequency * time)
    return time, signal


def write_columns(path, *columns):
    numpy.savetxt(path, numpy.column_stack(columns))


def write_log(folder, text="Note: Dynamic gmin stepping completed\n"):
    (folder / "run.log").write_text(text)


# TONES

def test_tone_amplitude_known():
    time, signal = sine(0.1, 1e3)
    amplitude, _ = post.tone(time, signal, 1e3, 0.0, 4e-3)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_tone_ignores_offset_and_other_tone():
    time, signal = sine(0.05, 1e3)
    signal = signal + 0.3 + 0.2 * numpy.sin(2 * math.pi * 3e3 * time)
    amplitude, _ = post.tone(time, signal, 1e3, 0.0, 4e-3)
    assert amplitude == pytest.approx(0.05, rel=1e-3)


def test_tone_window_outside_data_fails():
    time, signal = sine(0.1, 1e3, stop=2e-3)
    with pytest.raises(post.MeasureError):
        post.tone(time, signal, 1e3, 0.0, 4e-3)


def test_thd_known_third_and_second():
    time, signal = sine(0.4, 1e3, extra=[(3, 0.01)])
    assert post.thd_percent(time, signal, 1e3, 0.0, 4e-3) == pytest.approx(1.0, rel=0.01)
    time, signal = sine(0.4, 1e3, extra=[(2, 0.02)])
    assert post.thd_percent(time, signal, 1e3, 0.0, 4e-3) == pytest.approx(2.0, rel=0.01)


# LOOP GAIN

def loop_runs(frequency, gain, poles, driver_ohm, load_ohm):
    """The two probe runs of a loop with a controlled source of gain A(s)."""
    s = 2j * math.pi * frequency
    forward = gain * numpy.prod([1 / (1 + s / (2 * math.pi * p)) for p in poles], axis=0)
    ratio = driver_ohm / load_ohm
    v_load = 1 / (1 + forward + ratio)
    current = ratio / (1 + forward + ratio)
    expected = forward / (1 + ratio)
    return v_load, current, expected


def test_return_ratio_recovers_loop():
    frequency = numpy.logspace(0, 7, 200)
    v_load, current, expected = loop_runs(frequency, 1000, [100, 1e5], 1e3, 1e4)
    numpy.testing.assert_allclose(post.return_ratio(v_load, current), expected, rtol=1e-9)


def test_phase_margin_two_poles():
    frequency = numpy.logspace(0, 8, 4000)
    _, _, ratio = loop_runs(frequency, 1000, [100, 1e5], 0, 1)
    margin, crossover = post.phase_margin(frequency, ratio)
    s = 2j * math.pi * crossover
    exact = 180 + math.degrees(numpy.angle(1000 / (1 + s / (2 * math.pi * 100)) / (1 + s / (2 * math.pi * 1e5))))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_single_pole_is_ninety():
    frequency = numpy.logspace(0, 8, 2000)
    _, _, ratio = loop_runs(frequency, 1000, [100], 0, 1)
    margin, crossover = post.phase_margin(frequency, ratio)
    assert margin == pytest.approx(90, abs=0.5)
    assert crossover == pytest.approx(1e5, rel=0.02)


def test_phase_margin_needs_crossing():
    frequency = numpy.logspace(0, 3, 50)
    _, _, ratio = loop_runs(frequency, 1000, [100], 0, 1)
    with pytest.raises(post.MeasureError):
        post.phase_margin(frequency, ratio)


def write_loop(folder, name, poles):
    write_log(folder)
    frequency = numpy.logspace(0, 8, 800)
    v_load, current, _ = loop_runs(frequency, 1000, poles, 10, 1e4)
    write_columns(folder / f"loop_{name}_v.txt", frequency, v_load.real, v_load.imag)
    write_columns(folder / f"loop_{name}_i.txt", frequency, current.real, current.imag)


@pytest.mark.parametrize("order", [(2e4, 1e6), (1e6, 2e4)])
def test_loop_figures_take_worst_gain_code(tmp_path, order):
    write_loop(tmp_path, "pre", [100])
    write_loop(tmp_path, "gain0", [100, order[0]])
    write_loop(tmp_path, "gain31", [100, order[1]])
    write_loop(tmp_path, "servo_n", [100])
    write_loop(tmp_path, "servo_p", [100])
    figures = post.figures_loop(tmp_path)
    assert figures["pm_pre_deg"] == pytest.approx(90, abs=1)
    assert figures["pm_gain_deg"] < 30


@pytest.mark.parametrize("order", [(2e4, 1e6), (1e6, 2e4)])
def test_loop_figures_take_worst_servo(tmp_path, order):
    write_loop(tmp_path, "pre", [100])
    write_loop(tmp_path, "gain0", [100])
    write_loop(tmp_path, "servo_n", [100, order[0]])
    write_loop(tmp_path, "servo_p", [100, order[1]])
    figures = post.figures_loop(tmp_path)
    assert figures["pm_gain_deg"] == pytest.approx(90, abs=1)
    assert figures["pm_servo_deg"] < 30
    assert figures["pm_servo_deg"] == min(figures["pm_servo_n_deg"], figures["pm_servo_p_deg"])
    assert max(figures["pm_servo_n_deg"], figures["pm_servo_p_deg"]) > 60


def test_loop_figures_missing_gain_fails(tmp_path):
    write_loop(tmp_path, "pre", [100])
    write_loop(tmp_path, "servo_n", [100])
    write_loop(tmp_path, "servo_p", [100])
    with pytest.raises(post.MeasureError):
        post.figures_loop(tmp_path)


def test_loop_figures_missing_servo_fails(tmp_path):
    write_loop(tmp_path, "pre", [100])
    write_loop(tmp_path, "gain0", [100])
    write_loop(tmp_path, "servo_n", [100])
    with pytest.raises(post.MeasureError):
        post.figures_loop(tmp_path)


# SETTLING

def test_settle_time_exponential():
    time = numpy.linspace(0, 200e-6, 20001)
    signal = 0.6 + 0.5 * numpy.exp(-time / 20e-6)
    settle = post.settle_time(time, signal, 0.6, 0.05)
    assert settle == pytest.approx(20e-6 * math.log(10), rel=1e-3)


def test_settle_time_from_start_and_sign():
    time = numpy.linspace(0, 200e-6, 20001)
    signal = 0.6 - 0.5 * numpy.exp(-(time - 10e-6).clip(0) / 20e-6)
    settle = post.settle_time(time, signal, 0.6, 0.05, start=10e-6)
    assert settle == pytest.approx(20e-6 * math.log(10), rel=1e-3)


def test_settle_time_never_settled_fails():
    time = numpy.linspace(0, 1e-4, 100)
    with pytest.raises(post.MeasureError):
        post.settle_time(time, numpy.ones(100), 0.6, 0.05)


# FILES

def test_read_values_garbled_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("gain_1k = 1000\nthis is not a value\n")
    with pytest.raises(post.MeasureError):
        post.read_values(path)
    path.write_text("gain_1k = nan\n")
    with pytest.raises(post.MeasureError):
        post.read_values(path)


def test_missing_file_fails_with_exit_code(tmp_path):
    assert post.main(["func", "--folder", str(tmp_path)]) == 1


def test_func_gain_known(tmp_path):
    write_log(tmp_path)
    time, out = sine(0.1, 1e3, stop=6.2e-3, points=20000)
    _, source = sine(100e-6, 1e3, stop=6.2e-3, points=20000)
    write_columns(tmp_path / "func_wave.txt", time, -out, time, source)
    (tmp_path / "func_values.txt").write_text("window_start = 1e-3\nwindow_stop = 5e-3\ntone_hz = 1000\n")
    assert post.figures_func(tmp_path)["gain_db"] == pytest.approx(60.0, abs=0.01)


def wake_files(folder, step_mv, baseline_mv=10.0, phase=180.0, noise=1e-9, gate_150_mv=(2.0, -3.0),
               late_fall=126e-6):
    write_log(folder)
    frequency = numpy.logspace(1, 8, 200)
    write_columns(folder / "wake_release_noise.txt", frequency, numpy.full(200, noise))
    out_op, out_150 = 0.6, 0.6 + baseline_mv * 1e-3
    gate_n_150 = 0.598 - 0.03 + gate_150_mv[0] * 1e-3
    gate_p_150 = 0.598 - 0.2 + gate_150_mv[1] * 1e-3
    (folder / "wake_values.txt").write_text(
        f"late_fall = {late_fall}\nt_en = 1e-6\n"
        f"out_op = {out_op}\nout_150u = {out_150}\nout_250u = {out_150 + step_mv * 1e-3}\n"
        f"gain_1k = 1000\nphase_1k_deg = {phase}\nstep_v = 1e-4\nrelease_band_low = 50\n"
        f"gate_n_op = -0.03\ngate_p_op = -0.2\n"
        f"gate_n_150u = {gate_n_150}\ngate_p_150u = {gate_p_150}\nvref_150u = 0.598\n"
        f"gate_n_250u = 0.575\ngate_p_250u = 0.38\nvref_250u = 0.6\n")


def drop_line(path, name):
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith(name + " ")))


def test_wake_known_answer(tmp_path):
    wake_files(tmp_path, step_mv=-100 * 10 ** (-0.5 / 20), noise=1e-9)
    figures = post.figures_wake(tmp_path)
    sigma = math.sqrt(1e-18 * (1e8 - 50)) * 1000
    assert figures["release_sigma_mv"] == pytest.approx(sigma * 1e3, rel=0.01)
    assert figures["baseline_err_mv"] == pytest.approx(10 + 3 * sigma * 1e3, rel=0.01)
    assert figures["step_err_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["gate_n_err_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["gate_p_err_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["late_release_us"] == pytest.approx(125.0, abs=1e-6)


def test_wake_late_release_counts_from_the_enable_edge(tmp_path):
    wake_files(tmp_path, step_mv=-100, late_fall=141e-6)
    assert post.figures_wake(tmp_path)["late_release_us"] == pytest.approx(140.0, abs=1e-6)


@pytest.mark.parametrize("name", ["gate_p_250u", "gate_n_150u", "vref_150u", "late_fall", "t_en"])
def test_wake_without_gate_lines_fails(tmp_path, name):
    wake_files(tmp_path, step_mv=-100)
    drop_line(tmp_path / "wake_values.txt", name)
    with pytest.raises(post.MeasureError):
        post.figures_wake(tmp_path)


@pytest.mark.parametrize("gate_150_mv", [(4.0, -7.5), (-7.5, 4.0)])
def test_wake_gate_error_takes_larger_line(tmp_path, gate_150_mv):
    wake_files(tmp_path, step_mv=-100, gate_150_mv=gate_150_mv)
    figures = post.figures_wake(tmp_path)
    assert figures["gate_n_150_mv"] == pytest.approx(gate_150_mv[0], abs=1e-6)
    assert figures["gate_p_150_mv"] == pytest.approx(gate_150_mv[1], abs=1e-6)
    assert figures["gate_err_mv"] == pytest.approx(7.5, abs=1e-6)
    assert figures["gate_n_err_mv"] == pytest.approx(5.0, abs=1e-6)


def test_wake_wrong_sign_is_a_miss(tmp_path):
    wake_files(tmp_path, step_mv=+100)
    assert post.figures_wake(tmp_path)["step_err_db"] == 99.0


def test_wake_baseline_is_a_magnitude(tmp_path):
    wake_files(tmp_path, step_mv=-100, baseline_mv=-20, noise=0.0)
    assert post.figures_wake(tmp_path)["baseline_err_mv"] == pytest.approx(20, rel=1e-6)


# WAKE WINDOW

WINDOW_STEPS = (150, 400, 700, 1000)


def window_files(folder, errors_db, phase=180.0, gain=1000.0):
    """Output steps errors_db below the prediction, on a baseline that drifts between steps."""
    write_log(folder)
    sign = -1 if phase == 180.0 else 1
    lines = ["out_op = 0.6", f"gain_1k = {gain}", f"phase_1k_deg = {phase}"]
    for index, (start, error) in enumerate(zip(WINDOW_STEPS, errors_db)):
        before = 0.62 - 0.03 * index
        direction = 1 if index % 2 == 0 else -1
        step = direction * sign * 1e-4 * gain * 10 ** (-error / 20)
        lines += [f"step_{start}_v = {direction * 1e-4}",
                  f"out_{start}u = {before}", f"out_{start + 100}u = {before + step}"]
    (folder / "wake_window_values.txt").write_text("\n".join(lines) + "\n")


def test_window_known_answer(tmp_path):
    window_files(tmp_path, [0.2, 0.5, 1.5, 0.8])
    figures = post.figures_wake_window(tmp_path)
    for start, error in zip(WINDOW_STEPS, [0.2, 0.5, 1.5, 0.8]):
        assert figures[f"step_{start}_err_db"] == pytest.approx(error, abs=1e-6)
    assert figures["step_150_mv"] == pytest.approx(-100 * 10 ** (-0.2 / 20), rel=1e-6)
    assert figures["step_400_mv"] == pytest.approx(100 * 10 ** (-0.5 / 20), rel=1e-6)
    assert figures["window_err_db"] == pytest.approx(1.5, abs=1e-6)


def test_window_step_against_its_own_input_sign(tmp_path):
    window_files(tmp_path, [0.1, 0.1, 0.1, 0.1])
    values = tmp_path / "wake_window_values.txt"
    values.write_text(values.read_text().replace("step_400_v = -0.0001", "step_400_v = 0.0001"))
    figures = post.figures_wake_window(tmp_path)
    assert figures["step_400_err_db"] == 99.0
    assert figures["step_700_err_db"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("worst", range(4))
def test_window_takes_worst_step(tmp_path, worst):
    errors = [0.3, 0.1, 0.4, 0.2]
    errors[worst] = 2.5
    window_files(tmp_path, errors)
    assert post.figures_wake_window(tmp_path)["window_err_db"] == pytest.approx(2.5, abs=1e-6)


def test_window_non_inverting_gain(tmp_path):
    window_files(tmp_path, [0.1, 0.1, 0.1, 0.3], phase=-4.0)
    assert post.figures_wake_window(tmp_path)["window_err_db"] == pytest.approx(0.3, abs=1e-6)


def test_window_double_step_is_six_db(tmp_path):
    window_files(tmp_path, [0.0, 0.0, -20 * math.log10(2), 0.0])
    assert post.figures_wake_window(tmp_path)["step_700_err_db"] == pytest.approx(6.02, abs=0.01)


def test_window_wrong_sign_is_a_miss(tmp_path):
    window_files(tmp_path, [0.1, 0.1, 0.1, 0.1])
    values = tmp_path / "wake_window_values.txt"
    text = values.read_text()
    text = text.replace("out_400u = ", "out_500u_swap = ").replace("out_500u = ", "out_400u = ")
    values.write_text(text.replace("out_500u_swap = ", "out_500u = "))
    figures = post.figures_wake_window(tmp_path)
    assert figures["step_400_err_db"] == 99.0
    assert figures["step_150_err_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["window_err_db"] == 99.0


@pytest.mark.parametrize("name", ["out_800u", "out_1000u", "gain_1k", "phase_1k_deg", "step_400_v"])
def test_window_missing_value_fails(tmp_path, name):
    window_files(tmp_path, [0.1, 0.1, 0.1, 0.1])
    drop_line(tmp_path / "wake_window_values.txt", name)
    with pytest.raises(post.MeasureError):
        post.figures_wake_window(tmp_path)


def test_window_garbled_or_missing_file_fails(tmp_path):
    window_files(tmp_path, [0.1, 0.1, 0.1, 0.1])
    values = tmp_path / "wake_window_values.txt"
    values.write_text(values.read_text().replace("out_1100u = ", "out_1100u = 0.4.1"))
    assert post.main(["wake_window", "--folder", str(tmp_path)]) == 1
    values.unlink()
    assert post.main(["wake_window", "--folder", str(tmp_path)]) == 1


def test_window_transient_operating_point_fails(tmp_path):
    window_files(tmp_path, [0.1, 0.1, 0.1, 0.1])
    write_log(tmp_path, "Note: Transient op started\n")
    with pytest.raises(post.MeasureError):
        post.figures_wake_window(tmp_path)


def test_noise_figures_known(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_log(tmp_path)
    (tmp_path / "noise_values.txt").write_text(
        "gain_1k = 1000\nhpf_hz = 50\nlpf_hz = 7550\nsupply_a = 7e-6\n")
    (tmp_path / "noise_totals.txt").write_text(
        "onoise_total = 5e-3\n"
        "onoise_total_re_rec = 3e-3\n"
        "onoise_total_n.xdut.xm1.nsg13_lv_pmos_igs = 0.0\n"
        "onoise_total_n.xdut.xm1.nsg13_lv_pmos_igs = 1.2e-3\n"
        "onoise_total_n.xdut.xm1.nsg13_lv_pmos_igd = 1.6e-3\n")
    write_columns(tmp_path / "noise_spectrum.txt", numpy.array([10.0, 1e3, 1e4]),
                  numpy.array([1e-4, 50e-6, 20e-6]))
    figures = post.figures_noise(tmp_path)
    assert figures["vn_uvrms"] == pytest.approx(4.0, rel=1e-6)
    assert figures["electrode_uvrms"] == pytest.approx(3.0, rel=1e-6)
    assert figures["gate_uvrms"] == pytest.approx(2.0, rel=1e-6)
    assert figures["vn_1k_nv"] == pytest.approx(50.0, rel=1e-6)
    thermal = post.BOLTZMANN * 300.15 / post.CHARGE
    nef = 4e-6 * math.sqrt(2 * 7e-6 / (math.pi * thermal * 4 * post.BOLTZMANN * 300.15 * 7500))
    assert figures["nef"] == pytest.approx(nef, rel=1e-6)


def test_transient_operating_point_fails(tmp_path):
    write_log(tmp_path, "Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully\n")
    with pytest.raises(post.MeasureError):
        post.figures_check(tmp_path)
    assert post.main(["check", "--folder", str(tmp_path)]) == 1


def test_converged_operating_point_passes(tmp_path):
    write_log(tmp_path)
    assert post.main(["check", "--folder", str(tmp_path)]) == 0


def test_missing_log_fails(tmp_path):
    assert post.main(["check", "--folder", str(tmp_path)]) == 1
