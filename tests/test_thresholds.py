"""Switching points of a kit header and of a kept record."""

import dataclasses
import math
from pathlib import Path

import pytest

from attempcontours import kits, measure

CASES = Path(__file__).parent / "cases" / "kits"
GOOD = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
FRACTIONS = [field.name for field in dataclasses.fields(measure.Thresholds) if field.name != "slew_derate"]


def refused(words, **changes):
    with pytest.raises(measure.MeasureError) as caught:
        dataclasses.replace(GOOD, **changes)
    message = str(caught.value)
    for word in words:
        assert word in message, message
    print(f"refused {changes}: {message}")


# Thresholds as fractions

@pytest.mark.parametrize("name", FRACTIONS)
def test_a_fraction_lies_off_both_rails(name):
    # Move the other slew point of a pair along, so that the pair stays in order
    partner = {}
    if "lower" in name:
        partner = {"low": {}, "high": {name.replace("lower", "upper"): 0.9995}}
    elif "upper" in name:
        partner = {"low": {name.replace("upper", "lower"): 0.0005}, "high": {}}
    dataclasses.replace(GOOD, **{name: 0.001, **partner.get("low", {})})
    dataclasses.replace(GOOD, **{name: 0.999, **partner.get("high", {})})
    refused([name, "between 0 and 1"], **{name: 0.0})
    refused([name, "between 0 and 1"], **{name: 1.0})
    refused([name, "not a finite number"], **{name: math.nan})
    refused([name, "not a finite number"], **{name: "0.5"})


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_lower_slew_point_lies_below_the_upper(sense):
    lower, upper = f"slew_lower_{sense}", f"slew_upper_{sense}"
    dataclasses.replace(GOOD, **{lower: 0.499, upper: 0.5})
    refused([lower, upper, "is not below"], **{lower: 0.5, upper: 0.5})
    refused([lower, upper, "is not below"], **{lower: 0.6, upper: 0.5})


def test_slew_derate_lies_above_zero_and_at_most_one():
    dataclasses.replace(GOOD, slew_derate=1.0)
    dataclasses.replace(GOOD, slew_derate=0.001)
    refused(["slew_derate", "at most 1"], slew_derate=1.001)
    refused(["slew_derate", "above 0"], slew_derate=0.0)
    refused(["slew_derate", "not a finite number"], slew_derate=math.inf)


# Thresholds of a kit's Liberty header

def header_with(tmp_path, line, replacement):
    text = (CASES / "units.lib").read_text()
    assert text.count(line) == 1, line
    case = tmp_path / "header.lib"
    case.write_text(text.replace(line, replacement))
    return case


@pytest.mark.parametrize("case, words", [
    ("equal_slew.lib", ["slew_lower_threshold_pct_rise (81) is not below slew_upper_threshold_pct_rise (81)"]),
    ("nan_threshold.lib", ["input_threshold_pct_rise is nan"]),
])
def test_bad_header_thresholds_name_the_file_and_the_item(case, words):
    print(f"reading the header of {case}")
    with pytest.raises(kits.KitError) as caught:
        kits.read_liberty_header(CASES / case)
    message = str(caught.value)
    assert str(CASES / case) in message and all(word in message for word in words), message


@pytest.mark.parametrize("line, inside, outside, words", [
    ("input_threshold_pct_rise : 51;", "0.1", "0", "input_threshold_pct_rise is 0"),
    ("input_threshold_pct_fall : 49;", "99.9", "100", "input_threshold_pct_fall is 100"),
    ("output_threshold_pct_rise : 52;", "99.9", "100.1", "output_threshold_pct_rise is 100.1"),
    ("slew_lower_threshold_pct_fall : 19;", "78.9", "79", "slew_lower_threshold_pct_fall (79) is not below"),
    ("slew_upper_threshold_pct_rise : 81;", "21.1", "20", "slew_lower_threshold_pct_rise (21) is not below"),
    ("slew_derate_from_library : 0.5;", "1", "1.01", "slew_derate_from_library is 1.01"),
    ("slew_derate_from_library : 0.5;", "0.01", "0", "slew_derate_from_library is 0"),
])
def test_header_thresholds_just_inside_and_outside(line, inside, outside, words, tmp_path):
    name = line.split()[0]
    print(f"{name} at {inside} is read, at {outside} refused")
    header = kits.read_liberty_header(header_with(tmp_path, line, f"{name} : {inside};"))
    measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    case = header_with(tmp_path, line, f"{name} : {outside};")
    with pytest.raises(kits.KitError) as caught:
        kits.read_liberty_header(case)
    message = str(caught.value)
    assert str(case) in message and words in message, message


def test_kit_headers_pass():
    for name in ("sky130A", "ihp-sg13g2"):
        kit = kits.load_kit(name)
        for corner in kit.corners.values():
            header = kits.read_liberty_header(corner.liberty)
            measure.Thresholds.from_header(header.thresholds, header.slew_derate)
        print(f"{name}: every corner's thresholds are read")


@pytest.mark.parametrize("line, replacement, words", [
    ("nom_voltage : 1500;", "nom_voltage : inf;", "nom_voltage is inf, not a finite number"),
    ("voltage_map (PWR, 1500);", "voltage_map (PWR, nan);", "voltage_map PWR is nan, not a finite number"),
])
def test_header_numbers_that_are_not_finite_name_the_file_and_the_item(line, replacement, words, tmp_path):
    case = header_with(tmp_path, line, replacement)
    print(f"reading a header with {replacement}")
    with pytest.raises(kits.KitError) as caught:
        kits.read_liberty_header(case)
    assert str(case) in str(caught.value) and words in str(caught.value), str(caught.value)
