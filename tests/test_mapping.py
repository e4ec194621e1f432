"""Yosys mapping check tests."""

import json
import os
from pathlib import Path

import pytest

from attempcontours.liberty import write_library
from attempcontours.mapping import MappingError, check_mapping, judge, read_stat
from test_liberty import make_cell, make_corner, make_header

CASES = Path(__file__).parent / "cases" / "mapping"


def test_clear_flop_maps_the_built_in_design(tmp_path):
    counts = check_mapping(CASES / "clear_flop.lib", tmp_path)
    print("mapped:", counts)
    assert counts == {"test_dffr": 4}


def test_clear_flop_maps_the_case_design(tmp_path):
    counts = check_mapping(CASES / "clear_flop.lib", tmp_path, design=CASES / "registers.v", top="shift3")
    print("mapped:", counts)
    assert counts == {"test_dffr": 3}


def test_written_library_maps(tmp_path):
    path = write_library(tmp_path / "written.lib", make_header(), make_corner(), [make_cell()],
                         "test_library", "atc mapping test")
    counts = check_mapping(path, tmp_path / "yosys")
    print("mapped:", counts)
    assert counts == {"test_dfrtp": 4}


def test_flop_without_clear_fails(tmp_path):
    with pytest.raises(MappingError, match="plain_flop.lib") as error:
        check_mapping(CASES / "plain_flop.lib", tmp_path)
    print(error.value)
    assert "DFF_PN0" in str(error.value)


def test_flop_with_active_high_clear_leaves_an_inverter(tmp_path):
    with pytest.raises(MappingError, match=r"unmapped: .*\$_NOT_"):
        check_mapping(CASES / "high_clear_flop.lib", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="yosys exited"):
        check_mapping(CASES / "garbled.lib", tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        check_mapping(CASES / "absent.lib", tmp_path)


def test_broken_design_fails(tmp_path):
    with pytest.raises(MappingError, match="syntax error"):
        check_mapping(CASES / "clear_flop.lib", tmp_path, design=CASES / "broken.v", top="shift3")


def test_missing_design_fails(tmp_path):
    with pytest.raises(MappingError, match="design file not found"):
        check_mapping(CASES / "clear_flop.lib", tmp_path, design=CASES / "absent.v", top="shift3")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys not found"):
        check_mapping(CASES / "clear_flop.lib", tmp_path)


def test_yosys_time_out_fails(tmp_path, monkeypatch):
    # Put a yosys that never finishes first on PATH, so that only the time-out can end it
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "yosys").write_text("#!/bin/sh\nexec sleep 3600\n")
    (tools / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MappingError, match="did not finish"):
        check_mapping(CASES / "clear_flop.lib", tmp_path / "work", timeout=1.0)
    print("a yosys that never finishes is ended by the time-out")


def test_unmapped_flop_fails():
    with pytest.raises(MappingError, match=r"unmapped: 1 x \$_DFF_PN0_"):
        judge({"$_DFF_PN0_": 4}, {"test_dffr": 3, "$_DFF_PN0_": 1}, "case.lib")


def test_unmapped_coarse_flop_fails():
    with pytest.raises(MappingError, match=r"\$adff"):
        judge({"$adff": 1}, {"$adff": 1}, "case.lib")


@pytest.mark.parametrize("mapped", [{"test_dffr": 3}, {"test_dffr": 5}, {"test_dffr": 2, "test_dff": 3}])
def test_mapped_count_differing_from_flops_fails(mapped):
    with pytest.raises(MappingError, match="4 flip-flops before mapping"):
        judge({"$_DFF_PN0_": 4}, mapped, "case.lib")


def test_mapped_counts_are_returned():
    assert judge({"$_DFF_PN0_": 3, "$_DFF_P_": 2}, {"b_cell": 2, "a_cell": 3}, "case.lib") == {"a_cell": 3, "b_cell": 2}


def test_design_without_flops_fails():
    with pytest.raises(MappingError, match="no flip-flops"):
        judge({"$_NOT_": 1}, {}, "case.lib")


def write_stat(path, text):
    path.write_text(text)
    return path


def test_stat_is_read(tmp_path):
    data = {"design": {"num_cells": 2, "num_cells_by_type": {"test_dffr": 2}}}
    assert read_stat(write_stat(tmp_path / "stat.json", json.dumps(data))) == {"test_dffr": 2}


@pytest.mark.parametrize("text", [
    '{"design": {"num_cells_by_type": {"test_dffr": 2}',
    '{"modules": {}}',
    '{"design": {"num_cells_by_type": {"test_dffr": "two"}}}',
    '{"design": {"num_cells_by_type": ["test_dffr"]}}',
    '{"design": {"num_cells_by_type": {"test_dffr": -1}}}',
    "",
])
def test_garbled_stat_fails(tmp_path, text):
    with pytest.raises(MappingError, match="stat output"):
        read_stat(write_stat(tmp_path / "stat.json", text))


def test_missing_stat_fails(tmp_path):
    with pytest.raises(MappingError, match="no stat output"):
        read_stat(tmp_path / "stat.json")
