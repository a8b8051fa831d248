"""Tests of the datasheet plots"""

import math
import shlex
import subprocess
import tomllib

import numpy as np
import pytest

import datasheet_plots as plots
from conftest import CASES, ROOT, nonuniform_time, run_tool, write_wrdata
from datasheet_plots import PlotError, Sources
from figures import quantity
from wrdata import DataError

RUN = CASES / "plots_run"


def post_options(bench):
    """Options of a bench's post line in signoff/moomix.toml, each with its list of values."""
    with open(ROOT / "signoff" / "moomix.toml", "rb") as handle:
        benches = {row["name"]: row for row in tomllib.load(handle)["bench"]}
    words = shlex.split(benches[bench]["post"])[2:]
    found = {"files": []}
    key = "files"
    for word in words:
        if word.startswith("--"):
            key = word
            found.setdefault(key, [])
        else:
            found[key].append(word)
            if key != "--step" or len(found[key]) % 2 == 0:
                key = "files"
    return found


def write_csv(path, text):
    path.write_text(text)
    return path


# Bench settings

def test_settings_match_the_post_lines():
    gain = post_options("gain")
    assert [quantity(gain[name][0]) for name in ("--f-rf", "--f-lo", "--start", "--stop")] == pytest.approx(
        [plots.F_RF, plots.GAIN_F_LO, *plots.GAIN_WINDOW])

    ifbw = post_options("ifbw")
    assert quantity(ifbw["--f-rf"][0]) == pytest.approx(plots.F_RF)
    assert ifbw["--rf"] == ["rfin"]
    assert [quantity(ifbw[name][0]) for name in ("--start", "--stop")] == pytest.approx(plots.IFBW_WINDOW)
    steps = ifbw["--step"]
    assert [quantity(text) / 1e6 for text in steps[0::2]] == pytest.approx(plots.IFBW_STEPS_MHZ)
    assert steps[1::2] == [f"ifbw_{step}.dat" for step in plots.IFBW_STEPS_MHZ]

    iip3 = post_options("iip3")
    assert float(iip3["--pin"][0]) == plots.IIP3_PIN_DBM
    assert [quantity(iip3[name][0]) for name in ("--f1", "--f2", "--f-lo", "--start", "--stop")] == pytest.approx(
        [*plots.IIP3_TONES, plots.IIP3_F_LO, *plots.IIP3_WINDOW])

    assert post_options("s11")["files"] == [f"s11_{state}.dat" for state in plots.S11_STATES]


def test_limits_come_from_the_locked_file():
    assert plots.limit("if_bw", "min") == 60
    assert plots.limit("s11", "max") == -8
    with pytest.raises(PlotError, match="no 'min' limit"):
        plots.limit("s11", "min")


# Linearity series

def test_power_series_follows_known_slopes():
    pin, fund_dbv, im3_dbv = plots.power_series(str(CASES / "plots_power.csv"))

    # The case is fund = pin and IM3 = 3 pin - 20 dBV, with rows beyond the span
    assert pin.tolist() == [-40, -30, -20, -10, 0]
    assert fund_dbv == pytest.approx(pin, abs=1e-4)
    assert im3_dbv == pytest.approx(3 * pin - 20, abs=1e-4)
    fund_slope, fund_offset = np.polyfit(pin, fund_dbv, 1)
    im3_slope, im3_offset = np.polyfit(pin, im3_dbv, 1)
    assert fund_slope == pytest.approx(1, abs=1e-4)
    assert im3_slope == pytest.approx(3, abs=1e-4)
    intercept = (fund_offset - im3_offset) / (im3_slope - fund_slope)
    print(f"slopes {fund_slope:.5f} and {im3_slope:.5f}, intercept {intercept:.3f} dBm")
    assert intercept == pytest.approx(10, abs=1e-3)


def test_power_series_needs_every_column():
    with pytest.raises(PlotError, match="no column im3_v"):
        plots.power_series(str(CASES / "plots_power_no_im3.csv"))


def test_power_series_needs_the_file(tmp_path):
    with pytest.raises(PlotError, match="file not found"):
        plots.power_series(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("rows, message", [
    ("-40,0.01,1e-7\n-20,n/a,1e-4\n0,1,0.1\n", "'n/a' in column fund_v is not a number"),
    ("-40,0.01,1e-7\n-20,0.1\n0,1,0.1\n", "2 fields under a header of 3"),
    ("-40,0.01,1e-7\n-20,0.1,nan\n0,1,0.1\n", "nan in column im3_v"),
    ("-40,0.01,1e-7\n-20,0.1,0\n0,1,0.1\n", "im3_v is 0 at row 2"),
    ("-40,0.01,1e-7\n-40,0.1,1e-4\n0,1,0.1\n", "pin_dbm does not increase"),
    ("-40,0.01,1e-7\n-20,0.1,1e-4\n-5,0.5,0.01\n", "-40 to 0 dBm is needed"),
    ("-40,0.01,1e-7\n", "1 data rows"),
])
def test_power_series_refuses_a_garbled_file(tmp_path, rows, message):
    path = write_csv(tmp_path / "power.csv", "pin_dbm,fund_v,im3_v\n" + rows)
    with pytest.raises(PlotError, match=message):
        plots.power_series(str(path))


def test_model_gain_needs_every_column(tmp_path):
    path = write_csv(tmp_path / "gain.csv", "f_hz,gain_db\n1e6,11\n1e9,0\n")
    with pytest.raises(PlotError, match="no column f_if_hz"):
        plots.model_gain(str(path))


def two_tone(path, fund_low, fund_high, im3_low, im3_high):
    """Differential IF of the iip3 bench, each tone split evenly between IFP and IFN."""
    time = nonuniform_time(500e-9, 0.1e-9)
    difference = sum(
        amplitude * np.cos(2 * np.pi * frequency * time + phase)
        for amplitude, frequency, phase in [
            (fund_low, 20e6, 0.3), (fund_high, 30e6, 1.1), (im3_low, 10e6, 2.0), (im3_high, 40e6, 0.7)
        ]
    )
    return write_wrdata(path, {"time": time, "v(rfin)": 0.01 * np.cos(2 * np.pi * 1e6 * time),
                               "v(ifp)": 0.25 + difference / 2, "v(ifn)": 0.25 - difference / 2})


def test_transistor_levels_read_each_tone(tmp_path):
    path = two_tone(tmp_path / "iip3.dat", 0.04, 0.036, 1e-4, 6e-5)
    found = plots.transistor_levels(str(path), -30)
    expected = {"fund_low": 0.04, "fund_high": 0.036, "im3_low": 1e-4, "im3_high": 6e-5}
    for name, amplitude in expected.items():
        print(f"{name}: {found[name]:.3f} dBV, made {20 * math.log10(amplitude):.3f} dBV")
        assert found[name] == pytest.approx(20 * math.log10(amplitude), abs=0.02)


def test_transistor_levels_refuse_a_short_run(tmp_path):
    path = two_tone(tmp_path / "iip3.dat", 0.04, 0.036, 1e-4, 6e-5)
    lines = path.read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) <= 300e-9]
    path.write_text("\n".join([lines[0], *cut]) + "\n")
    with pytest.raises(PlotError, match="iip3.dat: window .* lies outside the data"):
        plots.transistor_levels(str(path), -30)


# Compression and LO drive sweeps

def sweep_csv(path, x_name, rows, corners=plots.CORNERS):
    lines = [f"corner,{x_name},gain_db,if_v"]
    for corner in corners:
        lines += [f"{corner},{x:g},{gain:g},0.01" for x, gain in rows]
    return write_csv(path, "\n".join(lines) + "\n")


COMPRESSION_ROWS = [(-40, 11.6), (-20, 11.5), (-10, 10.8), (-8, 10.4), (-6, 9.6)]


def test_compression_curves_find_each_corner_p1db(tmp_path):
    curves = plots.compression_curves(str(sweep_csv(tmp_path / "compression.csv", "pin_dbm", COMPRESSION_ROWS)))
    assert list(curves) == list(plots.CORNERS)
    for pin, gain, point, level in curves.values():
        assert pin.tolist() == [-40, -20, -10, -8, -6]
        assert gain.tolist() == [11.6, 11.5, 10.8, 10.4, 9.6]
        assert point == pytest.approx(-10 + 2 * 0.2 / 0.4)
        assert level == pytest.approx(10.6)


def test_compression_curves_need_the_file(tmp_path):
    with pytest.raises(PlotError, match="absent.csv: file not found"):
        plots.compression_curves(str(tmp_path / "absent.csv"))


def test_compression_curves_need_every_corner(tmp_path):
    path = sweep_csv(tmp_path / "compression.csv", "pin_dbm", COMPRESSION_ROWS, corners=("tt", "fast_hot"))
    with pytest.raises(PlotError, match="0 row\\(s\\) at slow_cold"):
        plots.compression_curves(str(path))


def test_compression_curves_refuse_a_curve_that_never_compresses(tmp_path):
    path = sweep_csv(tmp_path / "compression.csv", "pin_dbm", [(-40, 11.6), (-10, 11.2), (-6, 10.9)])
    with pytest.raises(PlotError, match="tt: the gain never falls 1 dB"):
        plots.compression_curves(str(path))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tt,-10,10.8", "tt,-10,ten"), "'ten' in column gain_db is not a number"),
    (lambda text: text.replace("tt,-10,10.8,0.01", "tt,-10,10.8"), "3 fields under a header of 4"),
    (lambda text: text.replace("corner,", "corners,"), "no column corner"),
    (lambda text: text.replace("fast_hot,-40", "hot,-40"), "unknown corner hot"),
    (lambda text: text.replace("tt,-8,", "tt,-20,"), "pin_dbm at tt does not increase"),
])
def test_compression_curves_refuse_a_garbled_file(tmp_path, edit, message):
    path = sweep_csv(tmp_path / "compression.csv", "pin_dbm", COMPRESSION_ROWS)
    path.write_text(edit(path.read_text()))
    with pytest.raises(PlotError, match=message):
        plots.compression_curves(str(path))


def test_model_compression_covers_the_span(tmp_path):
    rows = "".join(f"{power},{12 - 0.001 * (power + 40) ** 2:g},0.1,0.001\n" for power in range(-40, 2, 2))
    pin, gain = plots.model_compression(str(write_csv(tmp_path / "power.csv", "pin_dbm,gain_db,fund_v,im3_v\n" + rows)))
    assert pin[0] == -40 and pin[-1] == 0
    assert gain[-1] == pytest.approx(12 - 1.6)
    short = write_csv(tmp_path / "short.csv", "pin_dbm,gain_db\n-40,12\n-10,11\n")
    with pytest.raises(PlotError, match="-40 to 0 dBm is needed"):
        plots.model_compression(str(short))


def test_lo_drive_curves_read_each_corner(tmp_path):
    rows = [(0.2, 8.1), (0.3, 10.4), (0.4, 11.6), (0.5, 12.1), (0.6, 12.3)]
    curves = plots.lo_drive_curves(str(sweep_csv(tmp_path / "lo.csv", "lo_amp_v", rows)))
    for amplitude, gain in curves.values():
        assert amplitude.tolist() == [0.2, 0.3, 0.4, 0.5, 0.6]
        assert gain.tolist() == [8.1, 10.4, 11.6, 12.1, 12.3]
    with pytest.raises(PlotError, match="absent.csv: file not found"):
        plots.lo_drive_curves(str(tmp_path / "absent.csv"))


def test_command_draws_the_lo_drive_plot(tmp_path):
    rows = [(0.2, 8.1), (0.3, 10.4), (0.4, 11.6), (0.5, 12.1), (0.6, 12.3)]
    path = sweep_csv(tmp_path / "lo.csv", "lo_amp_v", rows)
    result = run_tool("datasheet_plots.py", "--run", RUN, "--out", tmp_path / "out", "--only", "lo_drive",
                      "--lo-drive", path)
    assert result.returncode == 0
    written = tmp_path / "out" / "plot_lo_drive.png"
    assert 0 < written.stat().st_size < plots.SIZE_LIMIT
    assert plots.png_text(str(written))["Comment"] == f"Transistor sweep: {path}"


def test_command_refuses_a_missing_lo_drive_file(tmp_path):
    result = run_tool("datasheet_plots.py", "--run", RUN, "--out", tmp_path / "out", "--only", "lo_drive",
                      "--lo-drive", tmp_path / "absent.csv")
    assert result.returncode == 1
    assert "absent.csv: file not found" in result.stderr
    assert not (tmp_path / "out").exists()


# Gain and S11 curves

def test_gain_curve_follows_the_benches(tmp_path):
    made = {2: 4.0, 10: 3.9, 20: 3.8, 40: 3.7, 80: 3.5, 160: 3.0, 320: 2.2, 640: 1.3}
    amplitude = 3e-3

    def transient(path, stop, f_if, ratio):
        time = nonuniform_time(stop, 10e-12)
        tone = ratio * amplitude * np.cos(2 * np.pi * f_if * time + 0.4)
        return write_wrdata(path, {"time": time, "v(rfin)": amplitude * np.cos(2 * np.pi * 2.44e9 * time),
                                   "v(ifp)": 0.25 + tone / 2, "v(ifn)": 0.25 - tone / 2})

    (tmp_path / "gain" / "tt").mkdir(parents=True)
    (tmp_path / "ifbw" / "tt").mkdir(parents=True)
    transient(tmp_path / "gain" / "tt" / "gain.dat", 600e-9, 2e6, made[2])
    for step in plots.IFBW_STEPS_MHZ:
        transient(tmp_path / "ifbw" / "tt" / f"ifbw_{step}.dat", 150e-9, step * 1e6, made[step])

    frequency, gain = plots.gain_curve(Sources(str(tmp_path)), "tt")
    assert frequency.tolist() == [step * 1e6 for step in made]
    assert gain == pytest.approx([20 * math.log10(ratio) for ratio in made.values()], abs=0.05)


def test_gain_curve_needs_every_step(tmp_path):
    (tmp_path / "gain" / "tt").mkdir(parents=True)
    (tmp_path / "ifbw" / "tt").mkdir(parents=True)
    time = nonuniform_time(600e-9, 10e-12)
    write_wrdata(tmp_path / "gain" / "tt" / "gain.dat", {
        "time": time, "v(rfin)": 3e-3 * np.cos(2 * np.pi * 2.44e9 * time),
        "v(ifp)": 0.25 + 6e-3 * np.cos(2 * np.pi * 2e6 * time), "v(ifn)": 0.25 - 6e-3 * np.cos(2 * np.pi * 2e6 * time),
    })
    with pytest.raises(PlotError, match="ifbw_10.dat: file not found"):
        plots.gain_curve(Sources(str(tmp_path)), "tt")


def test_s11_curve_over_the_plotted_span(tmp_path):
    frequency = np.linspace(2.2e9, 2.7e9, 501)
    magnitude = 0.05 + 0.15 * (frequency - 2.2e9) / 0.5e9
    reflection = magnitude * np.exp(1j * 2 * np.pi * frequency / 1e8)
    path = write_wrdata(tmp_path / "s11_40u.dat", {"frequency": frequency, "v(rfin)": 0.5 * (1 + reflection)})
    plotted, s11_db = plots.s11_curve(str(path))
    assert plotted[0] == 2.2e9 and plotted[-1] == 2.7e9
    assert s11_db[0] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert s11_db[-1] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_s11_curves_keep_each_corner_and_state(tmp_path):
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    made = {}
    for number, corner in enumerate(plots.CORNERS):
        for sign, state in ((1, "40u"), (-1, "-40u")):
            made[corner, state] = 0.1 * (number + 1) * (1.2 if sign > 0 else 0.8)
            folder = tmp_path / "s11" / corner
            folder.mkdir(parents=True, exist_ok=True)
            write_wrdata(folder / f"s11_{state}.dat",
                         {"frequency": frequency, "v(rfin)": 0.5 * (1 + made[corner, state]) + 0j * frequency})
    curves = plots.s11_curves(Sources(str(tmp_path)))
    assert list(curves) == list(made)
    for key, magnitude in made.items():
        assert curves[key][1] == pytest.approx(20 * math.log10(magnitude), abs=1e-6)


def test_s11_curve_refuses_a_band_only_sweep():
    with pytest.raises(PlotError, match="sweep 2.3 to 2.6 GHz does not cover 2.2 to 2.7 GHz"):
        plots.s11_curve(str(CASES / "s11_state_a.txt"))


# Wake-up series

def test_wakeup_series_normalises_to_the_final_value():
    time, logic, bias, enable = plots.wakeup_series(str(RUN / "startup" / "tt" / "startup.dat"))
    assert enable == pytest.approx(200.5e-9, rel=1e-6)
    assert logic["fc"][0] == 0 and logic["fc"][2] == 1.5 and logic["ready"][-1] == 1.5
    for name in plots.WAKEUP_BIAS:
        assert bias[name][-1] == pytest.approx(1, abs=1e-12)
    index = int(np.searchsorted(time, 4e-7))
    assert bias["gm_p"][index] == pytest.approx(0.5)
    assert bias["quad_cm"][index] == pytest.approx(0.5)

    # Check the overshoot, which a division by the peak would hide
    assert bias["quad_sum"][index + 1] == pytest.approx(0.5 / 0.46)


def test_wakeup_series_needs_every_column():
    with pytest.raises(DataError, match="no column 'ready'"):
        plots.wakeup_series(str(CASES / "plots_startup_no_ready.dat"))


def test_wakeup_series_refuses_a_garbled_file(tmp_path):
    lines = (RUN / "startup" / "tt" / "startup.dat").read_text().splitlines()
    lines[5] = lines[5].replace("1.5000000000e+00", "1.5e+00x", 1)
    path = tmp_path / "startup.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="'1.5e\\+00x' is not a number"):
        plots.wakeup_series(str(path))


def test_wakeup_series_refuses_a_zero_final_value(tmp_path):
    lines = (RUN / "startup" / "tt" / "startup.dat").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[4] = "0"
    path = tmp_path / "startup.dat"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(PlotError, match="final value of quad_cm is 0"):
        plots.wakeup_series(str(path))


# Folders, size and the command

def test_a_missing_folder_or_file_fails(tmp_path):
    sources = Sources(str(RUN))
    with pytest.raises(PlotError, match="no folder for the gain bench at tt"):
        sources.file("gain", "tt", "gain.dat")
    with pytest.raises(PlotError, match="gain.dat: file not found"):
        sources.file("startup", "tt", "gain.dat")


def test_a_bench_folder_replaces_one_corner(tmp_path):
    sources = Sources(str(tmp_path), {("startup", "tt"): str(RUN / "startup" / "tt")})
    assert sources.file("startup", "tt", "startup.dat") == str(RUN / "startup" / "tt" / "startup.dat")
    assert sources.elsewhere() == [str(RUN / "startup" / "tt")]
    with pytest.raises(PlotError, match="no folder for the startup bench at slow_cold"):
        sources.file("startup", "slow_cold", "startup.dat")


def test_size_check_refuses_a_file_over_the_limit(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(b"\0" * plots.SIZE_LIMIT)
    assert plots.check_size(str(path)) == plots.SIZE_LIMIT
    path.write_bytes(b"\0" * (plots.SIZE_LIMIT + 1))
    with pytest.raises(PlotError, match="over the limit of 60000 bytes"):
        plots.check_size(str(path))
    assert not path.exists()


def test_command_draws_the_wakeup_plot(tmp_path):
    result = run_tool("datasheet_plots.py", "--run", RUN, "--out", tmp_path, "--only", "wakeup")
    assert result.returncode == 0
    assert "wrote" in result.stderr
    path = tmp_path / "plot_wakeup.png"
    assert 0 < path.stat().st_size < plots.SIZE_LIMIT
    text = plots.png_text(str(path))
    assert text["Software"].startswith("tools/datasheet_plots.py")
    assert text["Source"] == str(RUN)
    assert "Comment" not in text


def test_command_writes_nothing_when_one_plot_fails(tmp_path):
    result = run_tool("datasheet_plots.py", "--run", RUN, "--out", tmp_path, "--only", "wakeup", "s11")
    assert result.returncode == 1
    assert "no folder for the s11 bench at tt" in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, message", [
    (["--only", "linearity"], "needs --model-power and --compression"),
    (["--only", "linearity", "--model-power", "power.csv"], "needs --model-power and --compression"),
    (["--only", "lo_drive"], "needs --lo-drive"),
    (["--model-corner", "typical=power.csv"], "is not CORNER=CSV"),
    (["--bench-folder", "s11:typical=x"], "is not BENCH:CORNER=FOLDER"),
    (["--iip3-extra", "build/iip3"], "is not FOLDER:PIN"),
])
def test_command_refuses_bad_options(tmp_path, capsys, arguments, message):
    with pytest.raises(SystemExit) as exit:
        plots.main(["--run", str(RUN), "--out", str(tmp_path), *arguments])
    assert exit.value.code == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_make_target_only_runs_the_script():
    result = subprocess.run(
        ["make", "-n", "--no-print-directory", "-f", "make/plots.mk", "plots", "PLOTS_RUN=somewhere/spec",
         "PLOTS_OUT=elsewhere", "PLOTS_MODEL_POWER=power.csv", "PLOTS_MODEL_CORNERS=slow_cold=a.csv fast_hot=b.csv",
         "PLOTS_COMPRESSION=compression.csv", "PLOTS_LO_DRIVE=lo.csv"],
        capture_output=True, text=True, cwd=ROOT, timeout=30,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    commands = [line for line in result.stdout.replace("\\\n", " ").splitlines() if line.strip()]
    assert len(commands) == 1
    assert shlex.split(commands[0]) == ["python3", "tools/datasheet_plots.py", "--run", "somewhere/spec",
                                        "--out", "elsewhere", "--model-power", "power.csv",
                                        "--model-corner", "slow_cold=a.csv", "--model-corner", "fast_hot=b.csv",
                                        "--compression", "compression.csv", "--lo-drive", "lo.csv"]
