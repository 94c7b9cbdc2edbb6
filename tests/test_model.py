import math
from dataclasses import replace

import numpy as np
import pytest

from pohtra import model
from pohtra.wave import MeasureError

AMPLITUDE = 0.1
STEP = 128

# a channel with every path ideal: no compression, no pole, unit input and centre gains,
# and a band-pass gain of 0.9 + vatt, so the loop starts 10 % off and settles at vatt = 0.1 V
IDEAL = model.Parameters(
    corner="test", supply=1.8, code=15, centre_hz=0.0,
    input_gain=1.0, input_cap_f=0.0,
    centre_step_hz=2e6, base_units=4.6, quality=0.8, centre_gain=1.0, lp_ratio=0.8, excess_pole_hz=1e12,
    unit_knee_v=20.0,
    vi_gain=1.0, vi_slope=0.0, vi_off_step=0.0, vi_pole_hz=1e12, bp_gain=(0.9, 1.0, 0.0, 0.0), bp_knee_v=20.0, bp_pole_hz=1e12,
    out_cm_v=1.4,
    gain_ua_v2=500.0, mult_knee_v=20.0, mult_pole_hz=1e12, leak=0.0, offset_mv2=0.0, offset_cal_mv2=0.0,
    int_cap_f=0.5e-12, leakage_ns=0.0, att_cm_v=1.1,
    trim_steps_mv2=(40.0, 80.0, 160.0, 320.0, 640.0, 1280.0), trim_half_mv2=-20.0)


def settle(tmp_path, parameters, name, **options):
    return model.settled_depth(parameters, AMPLITUDE, folder=tmp_path, name=name, step_fraction=STEP, **options)


def test_finite_integrator_gain_sets_the_depth(tmp_path):
    # loop gain L = K A^2 b1 / (2 g) = 9 leaves e0 / (1 + L) of the 10 % start error
    leakage = 500e-6 * AMPLITUDE ** 2 / (2 * 9)
    result = settle(tmp_path, replace(IDEAL, leakage_ns=leakage * 1e9), "leak")
    assert result.depth_db == pytest.approx(20 * math.log10(10 / 0.1), abs=0.3)
    assert result.settled_vatt_v == pytest.approx(0.09, abs=0.002)


def test_offset_depth_follows_a_squared_over_two_p(tmp_path):
    offset = 158.0
    result = settle(tmp_path, replace(IDEAL, offset_mv2=offset), "offset")
    expected = 20 * math.log10((AMPLITUDE * 1e3) ** 2 / (2 * offset))
    assert result.depth_db == pytest.approx(expected, abs=1.0)


def test_trim_sign_moves_the_residual_both_ways(tmp_path):
    up = settle(tmp_path, IDEAL, "up", trim=0b100001)
    down = settle(tmp_path, IDEAL, "down", trim=0b011111)
    # one LSB of 40 mV2 needs 2 * 40e-6 / A^2 = 8 mV more or less of vatt to balance
    assert up.settled_vatt_v - 0.1 == pytest.approx(0.008, rel=0.1)
    assert down.settled_vatt_v - 0.1 == pytest.approx(-0.008, rel=0.1)
    assert up.depth_db == pytest.approx(down.depth_db, abs=0.5)


def test_path_phase_and_multiplier_pole(tmp_path):
    centre = IDEAL.centre()
    path, turn = math.radians(2.0), math.radians(30.0)
    base = replace(IDEAL, bp_pole_hz=centre / math.tan(path))
    plain = settle(tmp_path, base, "path")
    turned = settle(tmp_path, replace(base, mult_pole_hz=centre / math.tan(turn)), "turned")
    assert plain.depth_db == pytest.approx(-20 * math.log10(math.sin(path)), abs=0.3)
    assert turned.depth_db == pytest.approx(-20 * math.log10(math.sin(path) / math.cos(path - turn)), abs=0.3)


def test_centre_follows_the_units():
    assert IDEAL.centre(0) == pytest.approx(2e6 * 4.6, rel=1e-4)
    assert IDEAL.centre(31) == pytest.approx(2e6 * 35.6, rel=1e-4)
    lagging = replace(IDEAL, excess_pole_hz=1e9)
    assert lagging.centre(15) < IDEAL.centre(15)


def test_fits_recover_known_laws():
    frequency = np.geomspace(3e6, 150e6, 200)
    natural, quality, gain, excess = 40e6, 0.8, 0.9, 900e6
    response = model.biquad(frequency, natural, quality, gain, excess)
    centre = model.biquad_centre(natural, quality, excess)
    found = model.fit_biquad(frequency, response, centre)
    assert found[:4] == pytest.approx((natural, quality, gain, excess), rel=1e-3)

    drive = np.linspace(-0.2, 0.2, 9)
    knee, slope = model.fit_knee(drive, 2.5 * 0.15 * np.tanh(drive / 0.15) + 1.3)
    assert (knee, slope) == pytest.approx((0.15, 2.5), rel=0.01)

    ratio = model.fundamental_ratio(0.1, 0.2) / model.fundamental_ratio(0.02, 0.2)
    assert model.fit_tanh_knee(ratio, 0.1, 0.02) == pytest.approx(0.2, rel=0.01)


def test_garbled_parameter_fails():
    with pytest.raises(model.ModelError, match="quality"):
        replace(IDEAL, quality=float("nan")).card()


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCE", tmp_path / "absent.va")
    with pytest.raises(model.ModelError, match="missing"):
        settle(tmp_path, IDEAL, "absent")


def test_truncated_record_fails(tmp_path):
    result = settle(tmp_path, IDEAL, "whole")
    text = result.record.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        model.read_settled(cut, result.frequency, model.RELEASE)
