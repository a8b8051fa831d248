"""Tests of the wrdata reader"""

import shutil

import numpy as np
import pytest

from conftest import CASES, run_ngspice, run_tool, write_wrdata
from wrdata import DataError, read


def test_reads_ngspice_transient():
    table = read(CASES / "probe_tran.txt")
    print(f"{len(table)} rows: {table.names}")
    assert table.names == ["time", "v(in)", "v(out)", "i(vs)"]
    assert table.axis_name == "time"
    assert np.all(np.diff(table.axis) > 0)
    assert table.axis[-1] == pytest.approx(10e-9)
    assert np.isrealobj(table["v(out)"])

    # Check the source current against the resistor drop
    current = (table["v(in)"] - table["v(out)"]) / 1e3
    assert np.allclose(table["i(vs)"], -current, atol=1e-9)


def test_pairs_ac_columns_as_real_then_imaginary():
    table = read(CASES / "probe_ac.txt")
    assert table.names == ["frequency", "v(in)", "v(out)"]
    response = table["v(out)"]
    assert np.iscomplexobj(response)

    # Compare with the RC low-pass of the probe deck
    expected = 1 / (1 + 2j * np.pi * table.axis * 1e3 * 1e-12)
    assert np.allclose(response, expected, rtol=1e-6, atol=1e-7)


def test_ngspice_still_writes_this_format(tmp_path):
    deck = tmp_path / "wrdata_probe.sp"
    shutil.copy(CASES / "wrdata_probe.sp", deck)
    run_ngspice(deck, tmp_path)
    for name in ("probe_tran.txt", "probe_ac.txt"):
        fresh, stored = read(tmp_path / name), read(CASES / name)
        assert fresh.names == stored.names
        for column in stored.names:
            assert np.allclose(fresh[column], stored[column], rtol=1e-6, atol=1e-12)


def test_keeps_real_vectors_on_a_frequency_axis(tmp_path):
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": [1e6, 1e7], "onoise_spectrum": [4e-9, 3e-9]})
    table = read(path)
    assert np.isrealobj(table["onoise_spectrum"])


def test_finds_columns_by_bare_name(tmp_path):
    path = write_wrdata(tmp_path / "t.txt", {"time": [0, 1e-9], "v(ifp)": [0.1, 0.2], "i(vgm1)": [1e-3, 2e-3]})
    table = read(path)
    assert table["ifp"][1] == 0.2
    assert table["IFP"][0] == 0.1
    assert table["vgm1"][1] == 2e-3


def test_resolves_relative_names_in_signoff_dir(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "run.txt", {"time": [0, 1e-9], "v(a)": [1, 2]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert len(read("run.txt")) == 2


GOOD_HEADER = " time            v(a)            v(b)\n"

BAD_FILES = {
    "empty": ("", "file is empty"),
    "blank": ("\n  \n", "file is empty"),
    "header only": (GOOD_HEADER, "0 data rows"),
    "no header": (" 0 1 2\n 1e-9 2 3\n", "no header line"),
    "short row": (GOOD_HEADER + " 0 1 2\n 1e-9 2\n 2e-9 1 1\n", "2 values under a header of 3"),
    "long row": (GOOD_HEADER + " 0 1 2\n 1e-9 2 3 4\n", "4 values under a header of 3"),
    "text": (GOOD_HEADER + " 0 1 2\n 1e-9 2 abc\n", "'abc' is not a number"),
    "nan": (GOOD_HEADER + " 0 1 2\n 1e-9 nan 3\n", "nan in column 'v(a)'"),
    "inf": (GOOD_HEADER + " 0 1 2\n 1e-9 2 -inf\n", "-inf in column 'v(b)'"),
    "repeated time": (GOOD_HEADER + " 0 1 2\n 1e-9 2 3\n 1e-9 2 3\n", "time does not increase"),
    "falling time": (GOOD_HEADER + " 0 1 2\n 2e-9 2 3\n 1e-9 2 3\n", "time does not increase"),
    "no singlescale": (" time v(a) time v(b)\n 0 1 0 2\n 1e-9 2 1e-9 3\n", "set wr_singlescale"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_refuses_bad_file(tmp_path, case):
    text, message = BAD_FILES[case]
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message.replace("(", r"\(").replace(")", r"\)")) as caught:
        read(path)
    print(f"{case}: {caught.value}")


def test_refuses_missing_file(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        read(tmp_path / "absent.txt")


def test_names_the_columns_when_one_is_missing(tmp_path):
    table = read(write_wrdata(tmp_path / "t.txt", {"time": [0, 1e-9], "v(a)": [1, 2]}))
    with pytest.raises(DataError, match=r"no column 'ifp'; the file holds time, v\(a\)"):
        table["ifp"]


def test_cli_exits_non_zero_with_a_message(tmp_path):
    (tmp_path / "bad.txt").write_text(GOOD_HEADER + " 0 1 x\n 1e-9 2 3\n")
    result = run_tool("wrdata.py", tmp_path / "bad.txt")
    assert result.returncode == 1
    assert "'x' is not a number" in result.stderr

    result = run_tool("wrdata.py", CASES / "probe_ac.txt")
    assert result.returncode == 0
    assert "v(out) (complex)" in result.stdout
