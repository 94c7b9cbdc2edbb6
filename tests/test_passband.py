import numpy as np
import pytest

from pohtra import passband, wave
from pohtra.wave import MeasureError
import synthetic

CODES = (0, 31)
TONES = (1, 10, 50, 150, 264)


def tone_record(path, mhz, gain_db, phase=0.7, drift=0.0):
    frequency = mhz * 1e6
    settle = max(0.5 / frequency, 25e-9)
    time = np.arange(int(round((settle + 2 / frequency) * 40 * frequency)) + 1) / (40 * frequency)
    vin = 0.1 * np.sin(2 * np.pi * frequency * time)
    level = 0.1 * 10 ** (gain_db / 20)
    # a decaying offset like the input coupling's start-up, and a small third harmonic
    vout = (level * np.sin(2 * np.pi * frequency * time + phase) + 1e-3 * np.sin(6 * np.pi * frequency * time)
            + drift * np.exp(-time / 1e-6))
    return synthetic.write(path, {"time": time, "vin": vin, "vout": vout})


def ac_record(path, low_db, high_db, start=1e6, stop=264e6):
    frequency = np.logspace(np.log10(start), np.log10(stop), 122)
    gain = np.linspace(low_db, high_db, len(frequency))
    vin = np.full(len(frequency), 1 + 0j)
    vout = 10 ** (gain / 20) * np.exp(-1j * frequency / 1e9)
    return synthetic.write(path, {"frequency": frequency, "vin": vin, "vout": vout})


def folder_with(tmp_path, ac=(-0.2, 0.3), tones=None):
    tones = tones or {mhz: 0.1 for mhz in TONES}
    for code in CODES:
        ac_record(tmp_path / f"ac_{code}.txt", *ac)
        for mhz, gain in tones.items():
            tone_record(tmp_path / f"tone_{code}_{mhz:g}.txt", mhz, gain, drift=0.015)
    return tmp_path


def test_tone_gain_of_a_known_tone(tmp_path):
    for mhz, gain in ((1, -0.5), (264, 0.4)):
        record = wave.read(tone_record(tmp_path / "tone.txt", mhz, gain, drift=0.015))
        assert passband.tone_gain_db(record, mhz * 1e6) == pytest.approx(gain, abs=0.01)


def test_tone_gain_at_the_wrong_frequency_fails(tmp_path):
    record = wave.read(tone_record(tmp_path / "tone.txt", 10, 0.0))
    with pytest.raises(MeasureError, match="not a clean tone"):
        passband.tone_gain_db(record, 13e6)


def test_ac_extremes(tmp_path):
    record = wave.read(ac_record(tmp_path / "ac.txt", -0.3, 0.2))
    _, gain = passband.ac_gain_db(record)
    assert gain.min() == pytest.approx(-0.3, abs=1e-6)
    assert gain.max() == pytest.approx(0.2, abs=1e-6)


def test_ac_sweep_short_of_264_mhz_fails(tmp_path):
    record = wave.read(ac_record(tmp_path / "ac.txt", 0, 0, stop=200e6))
    with pytest.raises(MeasureError, match="sweep covers"):
        passband.ac_gain_db(record)


@pytest.mark.parametrize("worst", [(1, -0.8), (264, 0.9)])
def test_figures_take_the_worse_of_ac_and_tones(tmp_path, worst, capsys):
    tones = {mhz: 0.1 for mhz in TONES}
    tones[worst[0]] = worst[1]
    folder = folder_with(tmp_path, tones=tones)
    assert passband.main([str(folder), "--codes", "0", "31", "--tones", *map(str, TONES)]) == 0
    figures = {name: float(value) for name, _, value in
               (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["ac_gain_min_db"] == pytest.approx(-0.2, abs=1e-4)
    assert figures["ac_gain_max_db"] == pytest.approx(0.3, abs=1e-4)
    assert figures["gain_min_db"] == pytest.approx(min(-0.2, worst[1]), abs=0.01)
    assert figures["gain_max_db"] == pytest.approx(max(0.3, worst[1]), abs=0.01)


def test_garbled_tone_record_fails(tmp_path, capsys):
    folder = folder_with(tmp_path)
    path = folder / "tone_31_150.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("".join(lines))
    assert passband.main([str(folder), "--codes", "0", "31", "--tones", *map(str, TONES)]) == 1
    assert "tone_31_150.txt" in capsys.readouterr().err


def test_missing_tone_record_fails(tmp_path, capsys):
    folder = folder_with(tmp_path)
    (folder / "tone_0_264.txt").unlink()
    assert passband.main([str(folder), "--codes", "0", "31", "--tones", *map(str, TONES)]) == 1
    assert capsys.readouterr().out == ""


def test_record_too_short_to_settle_fails(tmp_path):
    frequency = 50e6
    time = np.arange(81) / (40 * frequency)
    path = synthetic.write(tmp_path / "tone.txt", {"time": time, "vin": 0.1 * np.sin(2 * np.pi * frequency * time),
                                         "vout": 0.1 * np.sin(2 * np.pi * frequency * time)})
    with pytest.raises(MeasureError, match="to settle"):
        passband.tone_gain_db(wave.read(path), frequency)
