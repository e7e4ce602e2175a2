# Stage plot title tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import plot_stage  # noqa: E402

NOTE = ("stage tt: gain_fit=1.8884, error_lsb=0.38697\n"
        "Not a sign-off. Schematic of sampler, threshold_ladder, strongarm, bias_dac; runs in build/x\n")


def test_extracted_amplifier_is_named():
    assert plot_stage.netlist_source(NOTE) == \
        "cdl_amp extracted; sampler, threshold_ladder, strongarm, bias_dac schematic"


def test_every_cell_schematic():
    note = NOTE.replace("bias_dac;", "bias_dac, cdl_amp;")
    assert plot_stage.netlist_source(note) == \
        "sampler, threshold_ladder, strongarm, cdl_amp, bias_dac schematic"


def test_two_cells_extracted():
    note = NOTE.replace("sampler, ", "")
    assert plot_stage.netlist_source(note) == \
        "sampler, cdl_amp extracted; threshold_ladder, strongarm, bias_dac schematic"


def test_missing_or_garbled_note_fails():
    with pytest.raises(measure.MeasureError):
        plot_stage.netlist_source("stage tt: gain_fit=1.8884\n")
    with pytest.raises(measure.MeasureError):
        plot_stage.netlist_source(NOTE.replace("strongarm", "comparator"))
