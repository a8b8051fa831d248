import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import net_caps  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "net_caps.py"), *arguments],
                          capture_output=True, text=True)


def test_totals_count_both_nets_of_a_coupling():
    totals = net_caps.net_totals(CASES / "net_caps_macro.spice")
    assert totals["a"] == pytest.approx(12e-15)
    assert totals["b"] == pytest.approx(6e-15)
    assert totals["vss"] == pytest.approx(14e-15)


def test_names_match_in_any_case(tmp_path):
    lower = tmp_path / "lower.spice"
    lower.write_text("C1 a vss 3f\n")
    result = run(str(CASES / "net_caps_macro.spice"), str(lower), "--net", "A=10f")
    assert result.returncode == 0, result.stderr
    assert "| A | 10.0 | 12.0 | 3.0 | 9.0 | yes |" in result.stdout


def test_route_is_the_macro_less_the_block():
    result = run(str(CASES / "net_caps_macro.spice"), str(CASES / "net_caps_block.spice"),
                 "--net", "A=9f", "--net", "B=4f")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| A") or line.startswith("| B")]
    assert rows[0] == "| A | 9.0 | 12.0 | 4.0 | 8.0 | yes |"
    assert rows[1] == "| B | 4.0 | 6.0 | 1.0 | 5.0 | no |"


def test_swapped_netlists_give_a_negative_route():
    result = run(str(CASES / "net_caps_block.spice"), str(CASES / "net_caps_macro.spice"), "--net", "A=9f")
    assert result.returncode == 0, result.stderr
    assert "| A | 9.0 | 4.0 | 12.0 | -8.0 | yes |" in result.stdout


def test_missing_net_fails():
    result = run(str(CASES / "net_caps_macro.spice"), str(CASES / "net_caps_block.spice"), "--net", "C=1f")
    assert result.returncode == 1
    assert "net C has no capacitor" in result.stderr


def test_wiring_of_every_block_is_taken_off(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("C1 B VSS 2f\n")
    result = run(str(CASES / "net_caps_macro.spice"), str(CASES / "net_caps_block.spice"), str(other),
                 "--net", "B=4f")
    assert result.returncode == 0, result.stderr
    assert "| B | 4.0 | 6.0 | 3.0 | 3.0 | yes |" in result.stdout


def test_missing_file_fails():
    result = run(str(CASES / "absent.spice"), str(CASES / "net_caps_block.spice"), "--net", "A=1f")
    assert result.returncode == 1


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C1 A VSS tenfemto\n")
    result = run(str(garbled), str(CASES / "net_caps_block.spice"), "--net", "A=1f")
    assert result.returncode == 1
    assert "is not a capacitance" in result.stderr


def test_routes_give_each_net_its_estimate():
    loads = net_caps.estimates(CASES / "net_caps_routes.spice", "routes")
    assert loads == {"a": pytest.approx(9e-15), "b": pytest.approx(4e-15)}
    result = run(str(CASES / "net_caps_macro.spice"), str(CASES / "net_caps_block.spice"),
                 "--routes", str(CASES / "net_caps_routes.spice"), "routes")
    assert result.returncode == 0, result.stderr
    assert "| A | 9.0 | 12.0 | 4.0 | 8.0 | yes |" in result.stdout
    assert "| B | 4.0 | 6.0 | 1.0 | 5.0 | no |" in result.stdout


def test_routes_refuse_a_load_between_two_nets(tmp_path):
    routes = tmp_path / "routes.spice"
    routes.write_text(".subckt routes A B VSS\nC1 A B 1f\n.ends routes\n")
    with pytest.raises(net_caps.CapacitanceError, match="must go to VSS"):
        net_caps.estimates(routes, "routes")


def test_routes_of_a_missing_subcircuit_fail():
    result = run(str(CASES / "net_caps_macro.spice"), str(CASES / "net_caps_block.spice"),
                 "--routes", str(CASES / "net_caps_routes.spice"), "absent")
    assert result.returncode == 1
    assert "no route load in subcircuit absent" in result.stderr
