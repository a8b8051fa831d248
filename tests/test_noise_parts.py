"""Tests of the noise contributor script"""

import pytest

from conftest import figures, run_tool

TOTAL = 1.0e-16


def noise_file(path, parts, total=TOTAL, extra=()):
    """A noise1 plot as 'wrdata all' writes it, two frequency points, the scale repeated."""
    names = ["frequency", "frequency", "inoise_spectrum"]
    rows = [[2.43e9, 2.43e9, 1e-18], [2.45e9, 2.45e9, 1e-18]]
    for name, value in list(parts.items()) + list(extra):
        names.append(name)
        for row in rows:
            row.append(value)
    names.append("onoise_spectrum")
    for row in rows:
        row.append(total)
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def receiver_parts(first, second):
    """Source half the total, two transistors, a kit resistor in two pieces, a coil's loss."""
    return {
        "onoise_rsrc": 0.5e-16,
        "onoise_rsrc_thermal": 0.5e-16,
        "onoise.m.xdut.xlna.xm1l.msky130_fd_pr__nfet_01v8": first,
        "onoise.m.xdut.xlna.xm1l.msky130_fd_pr__nfet_01v8.id": first * 0.9,
        "onoise.m.xdut.xlna.xm2l.msky130_fd_pr__nfet_01v8": second,
        "onoise.m.xdut.xlna.xm2l.msky130_fd_pr__nfet_01v8.1overf": second * 0.1,
        "onoise_r.xdut.xlna.xrg.rbody": 0.04e-16,
        "onoise_r.xdut.xlna.xrg.rhead": 0.01e-16,
        "onoise_r.xdut.xlg.r1": 0.15e-16,
        "onoise_r.xdut.xlg.r1_1overf": 0.0,
    }


@pytest.mark.parametrize("first, second", [(0.2e-16, 0.1e-16), (0.1e-16, 0.2e-16)])
def test_ranks_the_contributors_in_either_order(tmp_path, first, second):
    path = noise_file(tmp_path / "parts.dat", receiver_parts(first, second))
    result = run_tool("noise_parts.py", path)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["noise_source_pct"] == pytest.approx(50.0)
    larger, smaller = ("xm1l", "xm2l") if first > second else ("xm2l", "xm1l")
    assert found[f"noise_1_xlna_{larger}_pct"] == pytest.approx(20.0)
    assert found["noise_2_xlg_pct"] == pytest.approx(15.0)
    assert found[f"noise_3_xlna_{smaller}_pct"] == pytest.approx(10.0)
    assert found["noise_4_xlna_xrg_pct"] == pytest.approx(5.0)


def test_prints_only_the_count_asked(tmp_path):
    path = noise_file(tmp_path / "parts.dat", receiver_parts(0.2e-16, 0.1e-16))
    result = run_tool("noise_parts.py", path, "--count", "2")
    names = set(figures(result.stdout))
    assert names == {"noise_source_pct", "noise_1_xlna_xm1l_pct", "noise_2_xlg_pct"}


def test_refuses_parts_that_miss_the_total(tmp_path):
    path = noise_file(tmp_path / "parts.dat", receiver_parts(0.2e-16, 0.1e-16), total=2 * TOTAL)
    result = run_tool("noise_parts.py", path)
    assert result.returncode == 1
    assert "add up to" in result.stderr


def test_refuses_an_unknown_column(tmp_path):
    path = noise_file(tmp_path / "parts.dat", receiver_parts(0.2e-16, 0.1e-16), extra=[("onoise.q.xdut.q1", 0.0)])
    result = run_tool("noise_parts.py", path)
    assert result.returncode == 1
    assert "not a noise contribution" in result.stderr


def test_refuses_a_missing_source(tmp_path):
    path = noise_file(tmp_path / "parts.dat", receiver_parts(0.2e-16, 0.1e-16))
    result = run_tool("noise_parts.py", path, "--source", "rsrc2")
    assert result.returncode == 1
    assert "noise_1" not in result.stdout


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n2.43e9 x\n", "time onoise_spectrum\n0 1\n1 1\n",
                                  "frequency onoise_spectrum onoise_rsrc\n2.43e9 1e-16\n"])
def test_refuses_empty_or_garbled_data(tmp_path, text):
    path = tmp_path / "parts.dat"
    path.write_text(text)
    result = run_tool("noise_parts.py", path)
    assert result.returncode == 1
    assert "error:" in result.stderr


def test_refuses_a_missing_file(tmp_path):
    result = run_tool("noise_parts.py", tmp_path / "absent.dat")
    assert result.returncode == 1
