"""Tests of tools/with_sequencer.py"""

import pytest

from conftest import CASES, figures, run_tool

FOLDER = CASES / "seqsum"


def run_sum(tmp_path, deck, *arguments, header=True):
    environment = {"SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(FOLDER / "header.spice") if header else "",
                   "SIGNOFF_NETLIST": str(FOLDER / "cells.spice")}
    return run_tool("with_sequencer.py", deck, "--root", FOLDER, *arguments, env=environment)


def test_the_sequencer_current_is_added_in_the_figure_unit(tmp_path):
    result = run_sum(tmp_path, "macro.sp", "--gates", "gates.sp", "--add", "i_pd_ua:ua")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["seq_leak_na"] == pytest.approx(2.0, rel=1e-6)
    assert found["macro_i_pd_ua"] == pytest.approx(0.4, rel=1e-6)
    assert found["i_pd_ua"] == pytest.approx(0.402, rel=1e-6)
    assert found["other_ua"] == pytest.approx(3.0)


def test_a_figure_in_nanoamperes_takes_the_current_as_it_is(tmp_path):
    result = run_sum(tmp_path, "macro.sp", "--gates", "gates.sp", "--add", "other_ua:na")
    assert result.returncode == 0
    assert figures(result.stdout)["other_ua"] == pytest.approx(5.0, rel=1e-6)


def test_the_deck_includes_are_inlined(tmp_path):
    run_sum(tmp_path, "macro.sp", "--gates", "gates.sp", "--add", "i_pd_ua:ua")
    written = (tmp_path / "macro.sp").read_text()
    assert f"{FOLDER}/part.spice" in written
    assert ".param current=0.4e-6" in written


@pytest.mark.parametrize("deck, gates, add", [
    ("macro.sp", "gates.sp", "missing_ua:ua"),
    ("macro.sp", "silent.sp", "i_pd_ua:ua"),
    ("failing.sp", "gates.sp", "i_pd_ua:ua"),
    ("macro.sp", "failing.sp", "i_pd_ua:ua"),
    ("macro.sp", "gates.sp", "i_pd_ua:ma"),
    ("absent.sp", "gates.sp", "i_pd_ua:ua"),
])
def test_a_missing_or_failed_part_fails(tmp_path, deck, gates, add):
    result = run_sum(tmp_path, deck, "--gates", gates, "--add", add)
    assert result.returncode != 0
    assert "i_pd_ua" not in figures(result.stdout)


def test_a_missing_header_fails(tmp_path):
    result = run_sum(tmp_path, "macro.sp", "--gates", "gates.sp", "--add", "i_pd_ua:ua", header=False)
    assert result.returncode != 0
