import numpy as np
import pytest

import synthetic
from pohtra import startup
from pohtra.wave import MeasureError

TIME = np.arange(4001) * 5e-9


def test_exponential_approach():
    start, tau = 2e-6, 1e-6
    signal = 0.7 * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))
    assert startup.settling(TIME, signal, start) == pytest.approx(tau * np.log(50), rel=0.01)


def test_falling_approach_and_ringing():
    start, tau = 1e-6, 0.8e-6
    decay = np.exp(-np.clip(TIME - start, 0, None) / tau)
    signal = 1.2 + 0.5 * decay * np.cos(2 * np.pi * 2e6 * (TIME - start))
    settle = startup.settling(TIME, signal, start)
    bound = tau * np.log(0.5 / (0.02 * 1.2))
    assert bound - 0.5e-6 < settle <= bound


def test_settled_from_the_start():
    assert startup.settling(TIME, 1.0 + 0 * TIME, 0) == 0


@pytest.mark.parametrize("signal, message", [
    (TIME / TIME[-1], "still outside"),
    (0 * TIME, "final value is zero"),
])
def test_unsettled_or_degenerate_fails(signal, message):
    with pytest.raises(MeasureError, match=message):
        startup.settling(TIME, signal, 0)


def test_start_outside_the_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        startup.settling(TIME, 1.0 + 0 * TIME, 30e-6)


@pytest.mark.parametrize("order", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_command_prints_the_slowest(tmp_path, post, order):
    for index, tau in enumerate(order):
        vbias = 0.9 * (1 - np.exp(-TIME / tau))
        synthetic.write(tmp_path / f"ramp_{index}.txt", {"time": TIME, "vbias": vbias, "vcas": vbias + 0.3})
    code, figures, _ = post("startup", tmp_path, "ramp_*.txt", "--column", "vbias", "--column", "vcas")
    assert code == 0
    assert figures == {"settle_us": pytest.approx(np.log(50), rel=0.01)}


def test_command_with_missing_column_fails(tmp_path, post):
    synthetic.write(tmp_path / "tran.txt", {"time": TIME, "vbias": 1.0 + 0 * TIME})
    code, figures, _ = post("startup", tmp_path, "--column", "vbias", "--column", "vref")
    assert code != 0 and figures == {}


def test_operating_point_catches_a_core_stuck_low():
    # a line that settles flat, but at a quarter of its operating point
    signal = 0.25 * (1 - np.exp(-TIME / 0.3e-6))
    with pytest.raises(MeasureError, match="still outside"):
        startup.settling(TIME, signal, 0, final=1.0)
    assert startup.settling(TIME, signal, 0) < 2e-6


def test_operating_point_sets_the_band():
    tau = 1e-6
    signal = 1.0 - np.exp(-TIME / tau)
    assert startup.settling(TIME, signal, 0, final=1.0) == pytest.approx(tau * np.log(50), rel=0.01)


@pytest.mark.parametrize("end, fails", [(0.01, False), (0.5, True)])
def test_startup_node_must_end_low(end, fails):
    signal = end + (1.8 - end) * np.exp(-TIME / 0.2e-6)
    if fails:
        with pytest.raises(MeasureError, match="not below"):
            startup.ends_low(TIME, signal, 0.18)
    else:
        assert startup.ends_low(TIME, signal, 0.18) == pytest.approx(end, abs=1e-3)


@pytest.mark.parametrize("order", [(0.4e-6, 1.2e-6), (1.2e-6, 0.4e-6)])
def test_command_against_operating_point_prints_the_slowest(tmp_path, post, order):
    columns = {"time": TIME}
    for index, tau in enumerate(order):
        columns[f"line{index}"] = 0.8 * (1 - np.exp(-TIME / tau))
        columns[f"line{index}_op"] = 0.8 + 0 * TIME
    columns["su"] = 0.002 + 0 * TIME
    synthetic.write(tmp_path / "ramp.txt", columns)
    code, figures, err = post("startup", tmp_path, "ramp.txt", "--column", "line0:line0_op",
                              "--column", "line1:line1_op", "--low", "su=0.18")
    assert code == 0
    assert figures == {"settle_us": pytest.approx(1.2 * np.log(50), rel=0.01)}
    assert f"slowest: ramp.txt line{order.index(1.2e-6)}" in err


def test_startup_node_that_stays_high_reads_longer_than_the_record(tmp_path, post):
    synthetic.write(tmp_path / "ramp.txt", {"time": TIME, "vbias": 1.0 + 0 * TIME, "su": 1.2 + 0 * TIME})
    code, figures, err = post("startup", tmp_path, "ramp.txt", "--column", "vbias", "--low", "su=0.18",
                              "--start", "5e-6")
    assert code == 0
    assert figures["settle_us"] > (TIME[-1] - 5e-6) * 1e6
    assert "not settled" in err


def test_core_stuck_low_reads_longer_than_the_record(tmp_path, post):
    synthetic.write(tmp_path / "ramp.txt", {"time": TIME, "vbias": 0.25 + 0 * TIME, "vbias_op": 1.0 + 0 * TIME})
    code, figures, _ = post("startup", tmp_path, "ramp.txt", "--column", "vbias:vbias_op")
    assert code == 0 and figures["settle_us"] > TIME[-1] * 1e6


def test_command_with_missing_reference_fails(tmp_path, post):
    synthetic.write(tmp_path / "ramp.txt", {"time": TIME, "vbias": 1.0 + 0 * TIME})
    code, figures, _ = post("startup", tmp_path, "ramp.txt", "--column", "vbias:vbias_op")
    assert code != 0 and figures == {}


def test_command_takes_a_start_time_for_each_record(tmp_path, post):
    for name, start in (("late", 2e-6), ("early", 0.0)):
        vbias = 0.9 * (1 - np.exp(-np.clip(TIME - start, 0, None) / 1e-6))
        synthetic.write(tmp_path / f"{name}.txt", {"time": TIME, "vbias": vbias})
    code, figures, _ = post("startup", tmp_path, "late.txt", "early.txt@0", "--column", "vbias", "--start", "2e-6")
    assert code == 0
    assert figures == {"settle_us": pytest.approx(np.log(50), rel=0.01)}
