# Datasheet table tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import datasheet_table  # noqa: E402
import measure  # noqa: E402

ROWS = {"hd2": {"name": "hd2", "max": -55, "unit": "dBc", "about": "HD2"},
        "sndr": {"name": "sndr", "min": 58, "unit": "dB", "about": "SNDR"},
        "gain": {"name": "gain", "min": 1.75, "max": 2.0, "unit": "V/V", "about": "gain"}}


def write_values(folder, lines):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [(-70.0, -62.0), (-62.0, -70.0)])
def test_worst_sample_of_a_max_row(tmp_path, order):
    path = write_values(tmp_path, [f"hd2,tt sample 1,{order[0]},dBc,schematic",
                                   f"hd2,tt sample 2,{order[1]},dBc,schematic",
                                   "hd2,ss_cold sample 1,-80,dBc,schematic"])
    lines = datasheet_table.table({"hd2": ROWS["hd2"]}, datasheet_table.read_values(path))
    assert lines[0]["corners"] == {"tt": -62.0, "ss_cold": -80.0}
    assert (lines[0]["least"], lines[0]["greatest"]) == (-80.0, -62.0)


@pytest.mark.parametrize("order", [(61.0, 59.0), (59.0, 61.0)])
def test_worst_of_a_min_row(tmp_path, order):
    path = write_values(tmp_path, [f"sndr,ss_cold sample 1,{order[0]},dB,model",
                                   f"sndr,ss_cold sample 2,{order[1]},dB,model"])
    lines = datasheet_table.table({"sndr": ROWS["sndr"]}, datasheet_table.read_values(path))
    assert lines[0]["corners"] == {"ss_cold": 59.0}


def test_window_row_and_conditions(tmp_path):
    """A window row keeps the value farthest from its middle, and each temperature apart."""
    path = write_values(tmp_path, ["gain,tt temp=0,1.76,V/V,schematic", "gain,tt temp=70,1.99,V/V,schematic",
                                   "gain,ff_hot temp=0,1.90,V/V,schematic"])
    lines = datasheet_table.table({"gain": ROWS["gain"]}, datasheet_table.read_values(path))
    by_condition = {line["condition"]: line["corners"] for line in lines}
    assert by_condition == {"temp=0": {"tt": 1.76, "ff_hot": 1.90}, "temp=70": {"tt": 1.99}}
    assert datasheet_table.worst([1.80, 1.99, 1.76], ROWS["gain"]) == 1.99


def test_quoted_statistic_place(tmp_path):
    path = write_values(tmp_path, ['hd2,"tt, sigma of 30 samples",1.8,mV,schematic'])
    assert datasheet_table.read_values(path) == {("hd2", "tt", ""): [1.8]}


@pytest.mark.parametrize("line", ["hd2,nokit,-60,dBc,schematic", "hd2,tt,minus sixty,dBc,schematic"])
def test_garbled_values_fail(tmp_path, line):
    path = write_values(tmp_path, [line])
    with pytest.raises(measure.MeasureError):
        datasheet_table.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        datasheet_table.read_values(os.path.join(tmp_path, "values.csv"))
