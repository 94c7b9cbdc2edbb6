import numpy as np
import pytest

import synthetic
from pohtra import depth, wave
from pohtra.wave import MeasureError

TIME = np.arange(6001) * 0.5e-9
DEPTH = 20 * np.log10(1 / 0.05)


def record(tmp_path, name="tran.txt", time=TIME, drop=(), **options):
    columns = synthetic.notch(time, release=20e-9, **options)
    for column in drop:
        del columns[column]
    return wave.read(synthetic.write(tmp_path / name, columns))


def measure(data, periods=1):
    result = depth.measure(data)
    return result, depth.settling(data, result, periods=periods)


@pytest.mark.parametrize("frequency", [40e6, 33.3e6])
def test_known_depth_and_settling_from_cal_done(tmp_path, frequency):
    result, settle = measure(record(tmp_path, frequency=frequency))
    assert result.depth_db == pytest.approx(DEPTH, abs=0.05)
    assert result.frequency == pytest.approx(frequency, rel=1e-6)
    assert result.start_edge == "cal_done"
    assert settle == pytest.approx(0.2e-6 + synthetic.settle_time(), rel=0.02)


def test_settling_without_cal_done_runs_from_notch_on(tmp_path):
    result, settle = measure(record(tmp_path, drop=["cal_done"]))
    assert result.start_edge == "notch_on"
    assert settle == pytest.approx(synthetic.settle_time(), rel=0.02)


@pytest.mark.parametrize("periods", [1, 3])
def test_settling_follows_the_time_constant(tmp_path, periods):
    _, settle = measure(record(tmp_path, tau=0.2e-6, drop=["cal_done"]), periods)
    assert settle == pytest.approx(synthetic.settle_time(tau=0.2e-6), rel=0.03)


@pytest.mark.parametrize("residue", [0.02, 0.1])
def test_depth_follows_the_residue(tmp_path, residue):
    result, _ = measure(record(tmp_path, residue=residue))
    assert result.depth_db == pytest.approx(-20 * np.log10(residue), abs=0.05)


def test_uneven_time_steps(tmp_path):
    steps = 0.5e-9 * (0.5 + np.random.default_rng(7).random(6000))
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time * 3e-6 / time[-1]
    result, settle = measure(record(tmp_path, time=time))
    assert result.depth_db == pytest.approx(DEPTH, abs=0.05)
    assert settle == pytest.approx(0.2e-6 + synthetic.settle_time(), rel=0.02)


@pytest.mark.parametrize("order", [(0.05, 0.1), (0.1, 0.05)])
def test_lowest_depth_and_longest_settling_of_two_files(tmp_path, post, order):
    taus = {0.05: 0.1e-6, 0.1: 0.15e-6}
    for index, residue in enumerate(order):
        record(tmp_path, f"tran_{index}.txt", residue=residue, tau=taus[residue])
    code, figures, _ = post("depth", tmp_path, "tran_0.txt", "tran_1.txt")
    assert code == 0
    assert figures["depth_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["settle_us"] == pytest.approx(1e6 * (0.2e-6 + synthetic.settle_time(0.1, 0.15e-6)), rel=0.02)


def test_command_prints_exactly_its_figures(tmp_path, post):
    record(tmp_path)
    code, figures, _ = post("depth", tmp_path, "--plot", tmp_path / "spectrum.png")
    assert code == 0 and set(figures) == {"depth_db", "settle_us"}
    assert (tmp_path / "spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    code, figures, _ = post("depth", tmp_path, "--no-settle")
    assert code == 0 and set(figures) == {"depth_db"}


@pytest.mark.parametrize("options, message", [
    ({"tau": 1e-6}, "not within 1 dB"),
    ({"stop": 0.6e-6}, "less than the settled window"),
    ({"time": np.arange(5201) * 0.5e-9}, "too early"),
    ({"time": np.arange(4951) * 0.5e-9}, "never falls"),
    ({"calibrated": 2.4e-6}, "does not rise before"),
])
def test_records_that_cannot_be_measured_fail(tmp_path, post, options, message):
    record(tmp_path, **options)
    code, figures, error = post("depth", tmp_path)
    assert code != 0 and figures == {}
    assert message in error


def test_inverted_notch_on_fails(tmp_path):
    columns = synthetic.notch(TIME)
    columns["notch_on"] = synthetic.SUPPLY - columns["notch_on"]
    data = wave.read(synthetic.write(tmp_path / "tran.txt", columns))
    with pytest.raises(MeasureError, match="rises again"):
        depth.measure(data)


@pytest.mark.parametrize("column, message", [("vin", "no tone"), ("vout", "no tone with the notch disabled")])
def test_missing_tone_fails(tmp_path, column, message):
    columns = synthetic.notch(TIME)
    columns[column] = 0.01 * np.ones_like(TIME)
    data = wave.read(synthetic.write(tmp_path / "tran.txt", columns))
    with pytest.raises(MeasureError, match=message):
        depth.measure(data)


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column vout"):
        depth.measure(record(tmp_path, drop=["vout"]))


def test_missing_file_among_several_fails(tmp_path, post):
    record(tmp_path, "tran_0.txt")
    code, figures, _ = post("depth", tmp_path, "tran_0.txt", "tran_1.txt")
    assert code != 0 and figures == {}


def control(time, start, final, tau=0.1e-6, begin=0.3e-6):
    """A control voltage that starts at start and settles to final after begin."""
    level = np.full_like(time, start)
    later = time >= begin
    level[later] = final + (start - final) * np.exp(-(time[later] - begin) / tau)
    return level


@pytest.mark.parametrize("start, final", [(0.0, 0.12), (0.05, -0.2)])
def test_excursion_from_cal_done_to_the_settled_window(tmp_path, start, final):
    columns = synthetic.notch(TIME, release=20e-9)
    columns["vatt"] = control(TIME, start, final)
    data = wave.read(synthetic.write(tmp_path / "tran.txt", columns))
    result = depth.measure(data)
    assert depth.excursion(data, result) == pytest.approx(final - start, abs=1e-3)


def test_frozen_control_has_no_excursion(tmp_path):
    columns = synthetic.notch(TIME, release=20e-9)
    columns["vatt"] = np.full_like(TIME, 0.07)
    data = wave.read(synthetic.write(tmp_path / "tran.txt", columns))
    assert depth.excursion(data, depth.measure(data)) == pytest.approx(0, abs=1e-9)


def test_excursion_without_the_control_column_fails(tmp_path):
    data = record(tmp_path)
    with pytest.raises(MeasureError, match="no column vatt"):
        depth.excursion(data, depth.measure(data))


@pytest.mark.parametrize("level", [1e-3, 4e-3])
def test_third_harmonic_against_the_input_tone(tmp_path, level):
    data = record(tmp_path, harmonic=level)
    result = depth.measure(data)
    assert depth.harmonic(data, result) == pytest.approx(20 * np.log10(level / 0.1), abs=0.01)
    assert depth.harmonic(data, result, order=5) < -150


def test_third_harmonic_on_uneven_steps(tmp_path):
    steps = 0.5e-9 * (0.5 + np.random.default_rng(11).random(6000))
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time * 3e-6 / time[-1]
    data = record(tmp_path, time=time, harmonic=3e-3)
    result = depth.measure(data)
    assert depth.harmonic(data, result) == pytest.approx(20 * np.log10(0.03), abs=0.01)


def test_third_harmonic_read_in_the_settled_window_only(tmp_path):
    columns = synthetic.notch(TIME, release=20e-9, harmonic=1e-3)
    phase = 2 * np.pi * 40e6 * TIME
    late = TIME >= 2.5e-6
    columns["vout"][late] += 0.02 * np.sin(3 * phase[late])
    columns["vin"] += 0.01 * np.sin(3 * phase)
    data = wave.read(synthetic.write(tmp_path / "tran.txt", columns))
    result = depth.measure(data)
    assert depth.harmonic(data, result) == pytest.approx(-40.0, abs=0.01)


def test_third_harmonic_on_a_coarse_record_fails(tmp_path):
    data = record(tmp_path, time=np.arange(1001) * 3e-9)
    result = depth.measure(data)
    with pytest.raises(MeasureError, match="too few points"):
        depth.harmonic(data, result)


def held_record(tmp_path, hold_rise, kick=0.02):
    """A record whose loop is held at hold_rise, after which the output carries a kick until the notch falls."""
    columns = synthetic.notch(TIME, release=20e-9)
    columns["lms_hold"] = synthetic.logic(TIME, [0, hold_rise], [0.55e-6])
    held = (TIME >= hold_rise) & (TIME < 2.5e-6)
    columns["vout"][held] += kick * np.sin(2 * np.pi * 40e6 * TIME[held])
    return wave.read(synthetic.write(tmp_path / "tran.txt", columns))


def test_settled_window_ends_before_the_loop_is_held(tmp_path):
    result = depth.measure(held_record(tmp_path, 2.47e-6))
    assert result.on_window[1] == pytest.approx(2.47e-6 - depth.EDGE_GUARD, abs=1e-9)
    assert result.depth_db == pytest.approx(DEPTH, abs=0.05)


def test_a_kick_after_the_hold_would_have_moved_the_depth(tmp_path):
    data = held_record(tmp_path, 2.47e-6)
    columns = {name: data.real(name) for name in ("vin", "vout", "notch_on", "cal_done")}
    columns = {"time": data.scale, **columns}
    result = depth.measure(wave.read(synthetic.write(tmp_path / "bare.txt", columns)))
    assert result.on_window[1] == pytest.approx(2.5e-6 - depth.EDGE_GUARD, abs=1e-9)
    assert abs(result.depth_db - DEPTH) > 1


def test_constant_hold_line_leaves_the_window_at_the_notch_edge(tmp_path):
    columns = synthetic.notch(TIME, release=20e-9)
    columns["lms_hold"] = np.zeros_like(TIME)
    result = depth.measure(wave.read(synthetic.write(tmp_path / "tran.txt", columns)))
    assert result.on_window[1] == pytest.approx(2.5e-6 - depth.EDGE_GUARD, abs=1e-9)
