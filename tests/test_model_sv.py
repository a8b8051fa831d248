"""Tests of the tone meter and the real-number model's benches"""

import math
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, figures

sys.path.insert(0, str(ROOT / "model"))

from fits import current_limit  # noqa: E402

TYPICAL = (CASES / "model_typical.args").read_text().split()
GM_S = 0.026
G3 = 0.17
COMMUTATION = 0.60
R_IF = 250.0
F_POLE = 2.0e8


def if_gain(f_if):
    """Small-signal conversion gain of the typical line at an IF, in V/V."""
    return GM_S * COMMUTATION * R_IF / abs(complex(1.0, f_if / F_POLE))


def db(ratio):
    return 20.0 * math.log10(ratio)


def run(command, env=None, timeout=120):
    """Run a command, print what it wrote and return its result; a missing tool fails the test."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment,
                                timeout=timeout)
    except FileNotFoundError as error:
        pytest.fail(f"{command[0]} is not installed: {error}")
    print(f"{' '.join(map(str, command))}\nexit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


# Tone meter

@pytest.fixture(scope="module")
def tone_case(tmp_path_factory):
    """The tone meter's test bench, compiled once."""
    compiled = tmp_path_factory.mktemp("tone") / "tone_case.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tone_case", "-o", str(compiled),
                  str(CASES / "tone_case.sv"), str(ROOT / "model" / "tone_meter.sv")])
    assert result.returncode == 0
    return compiled


def measure(tone_case, *plusargs):
    return run(["vvp", "-n", str(tone_case), *plusargs])


def test_reads_a_known_amplitude(tone_case):
    result = measure(tone_case, "+amplitude_v=0.35")
    assert result.returncode == 0
    assert figures(result.stdout)["amplitude"] == pytest.approx(0.35, rel=0.01)


def test_twice_the_amplitude_reads_twice(tone_case):
    single = figures(measure(tone_case, "+amplitude_v=0.2").stdout)["amplitude"]
    double = figures(measure(tone_case, "+amplitude_v=0.4").stdout)["amplitude"]
    assert double / single == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("phase_deg", [60.0, -100.0])
def test_reads_a_shifted_phase(tone_case, phase_deg):
    result = measure(tone_case, f"+phase_deg={phase_deg}")
    assert figures(result.stdout)["phase_deg"] == pytest.approx(phase_deg, abs=0.5)


def test_a_swapped_sign_reads_half_a_turn(tone_case):
    result = measure(tone_case, "+amplitude_v=-0.5", "+phase_deg=30")
    found = figures(result.stdout)
    assert found["amplitude"] == pytest.approx(0.5, rel=0.01)
    assert found["phase_deg"] == pytest.approx(-150.0, abs=0.5)


def test_ignores_an_offset_and_another_whole_period_tone(tone_case):
    result = measure(tone_case, "+amplitude_v=0.01", "+offset_v=0.25", "+second_hz=20e6", "+second_v=1.0")
    assert figures(result.stdout)["amplitude"] == pytest.approx(0.01, rel=0.01)


def test_reads_uneven_steps(tone_case):
    result = measure(tone_case, "+amplitude_v=0.3", "+step_s=10e-12", "+jitter_s=4e-12")
    assert figures(result.stdout)["amplitude"] == pytest.approx(0.3, rel=0.01)


def test_reads_the_second_tone_alone(tone_case):
    result = measure(tone_case, "+amplitude_v=1.0", "+second_hz=20e6", "+second_v=0.1", "+measure_hz=20e6")
    assert figures(result.stdout)["amplitude"] == pytest.approx(0.1, rel=0.01)


def test_an_empty_window_fails(tone_case):
    result = measure(tone_case, "+drive_stop_s=40e-9")
    assert result.returncode != 0
    assert "0 samples" in result.stdout + result.stderr
    assert "amplitude" not in figures(result.stdout)


def test_a_sparse_window_fails(tone_case):
    result = measure(tone_case, "+step_s=2e-9")
    assert result.returncode != 0
    assert "fewer than 100" in result.stdout + result.stderr


def test_a_frequency_of_zero_fails(tone_case):
    result = measure(tone_case, "+measure_hz=0")
    assert result.returncode != 0


# Model benches, run as signoff runs them

def model_bench(tmp_path, bench, figure, *plusargs, parameters=None, timeout=120):
    """Run a model bench through tb/icarus.sh with a parameter file in its own run folder."""
    run_folder = tmp_path / "run"
    run_folder.mkdir(exist_ok=True)
    words = TYPICAL if parameters is None else parameters
    (run_folder / "model_params.args").write_text(" ".join(words) + "\n")
    return run(["sh", "tb/icarus.sh", bench, figure, *plusargs], env={"SIGNOFF_DIR": str(run_folder)},
               timeout=timeout)


def replaced(name, value):
    """The typical line with one parameter set to another value."""
    return [f"+{name}={value}" if word.startswith(f"+{name}=") else word for word in TYPICAL]


def test_model_gain_reads_the_known_answer(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3")
    assert result.returncode == 0
    assert figures(result.stdout)["conv_gain_db"] == pytest.approx(db(if_gain(10e6)), abs=0.2)


def test_halving_gm_drops_the_gain_by_6_db(tmp_path):
    full = figures(model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3").stdout)
    half = figures(model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3",
                               parameters=replaced("gm_s", GM_S / 2)).stdout)
    assert full["conv_gain_db"] - half["conv_gain_db"] == pytest.approx(db(2.0), abs=0.05)


def test_the_if_pole_takes_3_db(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=1e-3", "+f_rf1=2.63e9")
    assert figures(result.stdout)["conv_gain_db"] == pytest.approx(db(if_gain(0.0)) - 3.01, abs=0.05)


def test_two_tones_give_the_known_intermodulation(tmp_path):
    amplitude = 10e-3
    result = model_bench(tmp_path, "model_gain", "im3_high_v", f"+amp1={amplitude}", "+f_lo=2.42e9",
                         "+f_rf1=2.44e9", "+f_rf2=2.45e9", f"+amp2={amplitude}")
    assert result.returncode == 0
    found = figures(result.stdout)
    im3_current = 0.75 * G3 * amplitude ** 3
    fundamental = GM_S * amplitude - 2.25 * G3 * amplitude ** 3
    assert found["if1_v"] == pytest.approx(fundamental * if_gain(20e6) / GM_S, rel=0.002)
    assert found["if2_v"] == pytest.approx(fundamental * if_gain(30e6) / GM_S, rel=0.002)
    assert found["im3_low_v"] == pytest.approx(im3_current * if_gain(10e6) / GM_S, rel=0.02)
    assert found["im3_high_v"] == pytest.approx(im3_current * if_gain(40e6) / GM_S, rel=0.02)


def test_a_window_of_part_periods_fails(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3", "+f_rf1=2.433e9")
    assert result.returncode != 0
    assert "not a whole number" in result.stdout + result.stderr


def test_an_unsettled_bias_fails(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3", "+ready_wait_s=0",
                         parameters=replaced("quad_tau_s", 1e-6))
    assert result.returncode != 0
    assert "+ready_wait_s must be longer" in result.stdout + result.stderr


def test_a_missing_bench_setting_fails(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db")
    assert result.returncode != 0
    assert "+amp1= is missing" in result.stdout + result.stderr


@pytest.mark.parametrize("name", [word[1:].split("=")[0] for word in TYPICAL])
def test_a_missing_block_parameter_fails(tmp_path, name):
    parameters = [word for word in TYPICAL if not word.startswith(f"+{name}=")]
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3", parameters=parameters)
    assert result.returncode != 0
    assert f"+{name}= is missing" in result.stdout + result.stderr
    assert "conv_gain_db" not in figures(result.stdout)


@pytest.mark.parametrize("name, value", [("gm_s", "abc"), ("r_if_ohm", "250x"), ("f_pole_hz", "-2e8"),
                                         ("quad_tau_s", "0")])
def test_a_garbled_block_parameter_fails(tmp_path, name, value):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3",
                         parameters=replaced(name, value))
    assert result.returncode != 0
    assert "conv_gain_db" not in figures(result.stdout)


def test_model_wake_passes_at_the_typical_line(tmp_path):
    result = model_bench(tmp_path, "model_wake", "failures")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["failures"] == 0
    assert found["checks"] > 100
    assert found["fc_release_ns"] == pytest.approx(342.75, abs=0.01)
    assert found["ready_ns"] == pytest.approx(1092.75, abs=0.01)
    assert found["ready_gain_db"] == pytest.approx(db(if_gain(10e6)), abs=0.2)
    assert found["settled_gain_db"] == pytest.approx(found["ready_gain_db"], abs=0.01)
    assert result.stdout.strip().splitlines()[-1].startswith("failures = ")


def test_model_wake_fails_a_slow_bias(tmp_path):
    result = model_bench(tmp_path, "model_wake", "failures", parameters=replaced("quad_tau_s", 4e-7))
    found = figures(result.stdout)
    assert found["failures"] == 1
    assert found["settled_gain_db"] - found["ready_gain_db"] > 0.5
    assert "more than 0.5 dB apart" in result.stdout


def test_model_wake_fails_a_high_power_down_current(tmp_path):
    result = model_bench(tmp_path, "model_wake", "failures", parameters=replaced("i_off_a", 1e-5))
    assert figures(result.stdout)["failures"] == 1
    assert "i_off is 1e-05 A" in result.stdout


# The run script

def test_icarus_refuses_a_missing_parameter_file(tmp_path):
    result = run(["sh", "tb/icarus.sh", "seq_bench", "failures"], env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "model_params.args not found" in result.stderr


def test_icarus_refuses_a_garbled_parameter_file(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3",
                         parameters=TYPICAL + ["stray"])
    assert result.returncode != 0
    assert "not +name=value" in result.stderr


def test_icarus_runs_seq_reset_without_the_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    result = run(["sh", "tb/icarus.sh", "seq_reset", "unknown_outputs"], env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert figures(result.stdout)["unknown_outputs"] == 0


def test_an_expanding_stage_keeps_its_cubic(tmp_path):
    amplitude = 10e-3
    result = model_bench(tmp_path, "model_gain", "im3_high_v", f"+amp1={amplitude}", "+f_lo=2.42e9",
                         "+f_rf1=2.44e9", "+f_rf2=2.45e9", f"+amp2={amplitude}",
                         parameters=replaced("g3_a_per_v3", -G3))
    assert result.returncode == 0
    found = figures(result.stdout)
    fundamental = GM_S * amplitude + 2.25 * G3 * amplitude ** 3
    assert found["if1_v"] == pytest.approx(fundamental * if_gain(20e6) / GM_S, rel=0.002)
    assert found["im3_low_v"] == pytest.approx(0.75 * G3 * amplitude ** 3 * if_gain(10e6) / GM_S, rel=0.02)


def test_a_compressing_stage_saturates_without_turning_over(tmp_path):
    # The bare cubic's fundamental would reach zero near 0.45 V and turn over beyond it
    levels = []
    for amplitude in (0.3, 0.6):
        result = model_bench(tmp_path, "model_gain", "if1_v", f"+amp1={amplitude}")
        assert result.returncode == 0
        levels.append(figures(result.stdout)["if1_v"])
    assert 0 < levels[0] < levels[1]


def test_a_current_limit_sets_the_one_db_point(tmp_path):
    drive = 0.1
    i_max = math.sqrt(GM_S ** 3 / (3 * G3))
    limit = current_limit(GM_S, i_max, drive)
    gains = []
    for amplitude in (5e-3, drive):
        result = model_bench(tmp_path, "model_gain", "conv_gain_db", f"+amp1={amplitude}",
                             parameters=TYPICAL + [f"+i_limit_a={limit:.9g}"])
        assert result.returncode == 0
        gains.append(figures(result.stdout)["conv_gain_db"])
    print(f"limit {limit * 1e3:.3f} mA over a tanh of {i_max * 1e3:.3f} mA, gains {gains}")
    assert gains[1] - gains[0] == pytest.approx(-1.0, abs=0.05)


def test_a_negative_current_limit_fails(tmp_path):
    result = model_bench(tmp_path, "model_gain", "conv_gain_db", "+amp1=7.07e-3",
                         parameters=TYPICAL + ["+i_limit_a=-1e-3"])
    assert result.returncode != 0
    assert "i_limit_a must not be negative" in result.stdout + result.stderr
