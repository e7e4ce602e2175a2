# Mismatch re-trim tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import trim_spread  # noqa: E402


def linear_a3(null, slope=1.0):
    """Runner of a cubic term crossing zero at a fractional code, with the codes it was asked for."""
    asked = []

    def many(codes):
        asked.append(list(codes))
        return [{"a3": slope * (code - null) * 1e-4, "hd3_dbc": -80 + 20 * abs(code - null) / 3}
                for code in codes]
    return many, asked


@pytest.mark.parametrize("null,center,best", [(35.3, 35, 35), (33.6, 35, 34), (38.9, 35, 39), (36.5001, 35, 37)])
def test_search_near_finds_nearest_code(null, center, best):
    many, asked = linear_a3(null)
    found, tried = trim_spread.search_near(many, center)
    assert found == best
    assert trim_spread.null_code(tried) == pytest.approx(null, abs=1e-9)
    assert len(tried) <= 6
    assert len(asked) == 2


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_search_near_either_slope(slope):
    many, _ = linear_a3(21.7, slope)
    found, tried = trim_spread.search_near(many, 20)
    assert found == 22
    assert trim_spread.null_code(tried) == pytest.approx(21.7)


def test_search_near_outside_bracket():
    """A null far from the stored code is reached by the secant in one more round."""
    many, asked = linear_a3(50.2)
    found, tried = trim_spread.search_near(many, 20)
    assert found == 50
    assert trim_spread.null_code(tried) == pytest.approx(50.2)
    assert len(asked) == 2


def test_printed_figures_without_the_stored_code():
    """The search from 35 to a null at 40.3 never runs code 35; the printed figures must not need it."""
    many, _ = linear_a3(40.3)
    found, tried = trim_spread.search_near(many, 35)
    assert 35 not in tried
    figures = trim_spread.printed(found, tried)
    assert figures["trim_code"] == 40
    assert figures["null_code"] == pytest.approx(40.3)
    assert figures["trim_runs"] == len(tried)


def curved_a3(null):
    """Runner of a cubic term that falls steeply at low codes and flattens towards the top,
    as the amplifier's does, crossing zero at a fractional code."""
    import math
    asked = []

    def many(codes):
        asked.append(list(codes))
        return [{"a3": 3e-2 * (math.exp(-code / 15) - math.exp(-null / 15)),
                 "hd3_dbc": -80 + 20 * abs(code - null) / 3} for code in codes]
    return many, asked


@pytest.mark.parametrize("null,center", [(46.3, 55), (62.6, 55), (29.4, 21), (13.2, 21), (35.6, 35)])
def test_search_near_curved(null, center):
    many, asked = curved_a3(null)
    found, tried = trim_spread.search_near(many, center)
    assert found == round(null)
    # the interpolated null sits between the two codes that bracket it
    assert int(null) <= trim_spread.null_code(tried) <= int(null) + 1
    assert len(asked) <= 4
    assert len(tried) <= 8


def test_search_near_edge_of_range():
    many, _ = linear_a3(1.4)
    found, _ = trim_spread.search_near(many, 2)
    assert found == 1


def test_null_code_needs_neighbours():
    tried = {30: {"a3": 1e-4}, 34: {"a3": -1e-4}}
    with pytest.raises(measure.MeasureError):
        trim_spread.null_code(tried)


def test_null_code_unequal_sides():
    """A zero three quarters of the way from 30 to 31, with the signs in both orders."""
    assert trim_spread.null_code({30: {"a3": 3e-4}, 31: {"a3": -1e-4}}) == pytest.approx(30.75)
    assert trim_spread.null_code({30: {"a3": -3e-4}, 31: {"a3": 1e-4}}) == pytest.approx(30.75)


def test_no_null_in_range_fails():
    many, _ = linear_a3(80.0)
    with pytest.raises(measure.MeasureError):
        trim_spread.search_near(many, 35)


def write_record(folder, name, line, hd3=(-70.0, -75.0)):
    """A record whose search tried code 29 and the trimmed code, with HD3 there as given."""
    best = line.split(" best ")[1].split()[0]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(line + f"\ncode 29 a3 +1.0e-04 hd3_dbc {hd3[0]} hd2_dbc -71.0 gain 1.9\n"
                     f"code {best} a3 -2.0e-05 hd3_dbc {hd3[1]} hd2_dbc -68.5 gain 1.9\n")
    return path


def test_spread_summary(tmp_path):
    import spread_report
    write_record(tmp_path, "a.txt", "corner tt temp 27 sample mismatch seed 1 amplifier extracted stored 35 best 33 null 33.20",
                 (-60.0, -72.5))
    write_record(tmp_path, "b.txt", "corner tt temp 27 sample mismatch seed 2 amplifier extracted stored 35 best 39 null 38.70",
                 (-50.0, -78.0))
    write_record(tmp_path, "c.txt", "corner tt temp 0 sample mismatch seed 1 amplifier extracted stored 35 best 30 null 30.10")
    records = [spread_report.read_record(os.path.join(tmp_path, name)) for name in ("a.txt", "b.txt", "c.txt")]
    rows = {(row["corner"], row["temp"]): row for row in spread_report.summary(records)}
    assert rows[("tt", 27.0)]["samples"] == 2
    assert rows[("tt", 27.0)]["spread"] == pytest.approx(5.5)
    assert rows[("tt", 27.0)]["codes_below"] == pytest.approx(33.2)
    assert rows[("tt", 27.0)]["codes_above"] == pytest.approx(63 - 38.7)
    assert rows[("tt", 0.0)]["spread"] == 0
    # the worst trimmed HD3 is the one at each sample's trimmed code, not at code 29
    assert rows[("tt", 27.0)]["hd3_worst"] == pytest.approx(-72.5)
    assert rows[("tt", 0.0)]["hd3_worst"] == pytest.approx(-75.0)


def test_spread_worst_in_both_orders(tmp_path):
    import spread_report
    for order, seeds in (("ab", (1, 2)), ("ba", (2, 1))):
        folder = tmp_path / order
        folder.mkdir()
        write_record(folder, "x.txt", f"corner ff_hot temp 70 sample mismatch seed {seeds[0]} amplifier extracted stored 21 best 20 null 20.4",
                     (-40.0, -66.0))
        write_record(folder, "y.txt", f"corner ff_hot temp 70 sample mismatch seed {seeds[1]} amplifier extracted stored 21 best 22 null 22.1",
                     (-40.0, -79.0))
        records = [spread_report.read_record(str(folder / name)) for name in ("x.txt", "y.txt")]
        assert spread_report.summary(records)[0]["hd3_worst"] == pytest.approx(-66.0)
        assert spread_report.summary(list(reversed(records)))[0]["hd3_worst"] == pytest.approx(-66.0)


def test_spread_missing_trimmed_code_line_fails(tmp_path):
    import spread_report
    path = tmp_path / "short.txt"
    path.write_text("corner tt temp 0 sample mismatch seed 1 amplifier extracted stored 35 best 37 null 37.1\n"
                    "code 36 a3 +1.0e-04 hd3_dbc -70.0 hd2_dbc -71.0 gain 1.9\n")
    with pytest.raises(measure.MeasureError):
        spread_report.read_record(str(path))


def test_spread_garbled_record_fails(tmp_path):
    import spread_report
    path = write_record(tmp_path, "bad.txt", "corner tt temp 27 sample mismatch seed 1 stored 35 best x")
    with pytest.raises(measure.MeasureError):
        spread_report.read_record(path)
    path = write_record(tmp_path, "bad2.txt", "corner tt temp 27 sample mismatch seed 1 amplifier extracted stored 35 best x null 3")
    with pytest.raises(measure.MeasureError):
        spread_report.read_record(path)


def test_spread_no_records_fails(tmp_path):
    import spread_report
    with pytest.raises(measure.MeasureError):
        spread_report.main(str(tmp_path), str(tmp_path / "out"))

