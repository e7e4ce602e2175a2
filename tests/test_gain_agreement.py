# Gain agreement bench tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import deck  # noqa: E402
import gain_agreement  # noqa: E402
import measure  # noqa: E402


def test_agreement_known_values():
    assert gain_agreement.agreement_pct(1.818, 1.786) == pytest.approx(100 * (1.818 / 1.786 - 1), rel=1e-12)
    assert gain_agreement.agreement_pct(1.8, 1.8) == 0


def test_agreement_sign_and_reference():
    # a gain 1% low reads like one 1% high, and the fitted gain is the reference in both orders
    assert gain_agreement.agreement_pct(0.99 * 1.8, 1.8) == pytest.approx(1.0, rel=1e-9)
    assert gain_agreement.agreement_pct(1.01 * 1.8, 1.8) == pytest.approx(1.0, rel=1e-9)
    assert gain_agreement.agreement_pct(1.9, 1.8) == pytest.approx(5.5556, rel=1e-4)
    assert gain_agreement.agreement_pct(1.8, 1.9) == pytest.approx(5.2632, rel=1e-4)


@pytest.mark.parametrize("gain_hd,gain_fit", [(0.0, 1.8), (1.8, 0.0), (-1.8, 1.8), (1.8, -1.8), (float("nan"), 1.8)])
def test_agreement_rejects_bad_gains(gain_hd, gain_fit):
    with pytest.raises(measure.MeasureError):
        gain_agreement.agreement_pct(gain_hd, gain_fit)


def test_deck_body_drops_title_and_end(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("* A title\n.param x=1\n.include $ROOT/trim/codes.spice\n.end\n")
    lines = deck.body(str(path))
    assert lines[0] == ".param x=1"
    assert lines[-1].startswith(".param code_trimmed")
    assert all(line.strip().lower() != ".end" for line in lines)


def test_deck_body_without_end_fails(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("* A title\n.param x=1\n")
    with pytest.raises(deck.DeckError):
        deck.body(str(path))


def test_bench_decks_have_bodies():
    for _, path in gain_agreement.DECKS.values():
        assert any(line.startswith(".control") for line in deck.body(path))


def test_command_fails_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    script = os.path.join(ROOT, "python", "gain_agreement.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not run by signoff" in result.stderr


def test_log_errors_pass_a_paused_search():
    assert deck.reported_error("Reference value : 1e-9\ndoAnalyses: pause requested\n\ntran simulation interrupted\n") is None
    assert deck.reported_error("doAnalyses: TRAN:  Timestep too small\n") == "Timestep too small"
    assert deck.reported_error("doAnalyses: pause requested\ndoAnalyses: iteration limit reached\n") == "doAnalyses:"
    assert deck.reported_error("Error: unknown subckt: xfoo\n") == "Error"
