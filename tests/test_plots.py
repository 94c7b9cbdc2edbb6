import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

import synthetic
from conftest import ROOT
from pohtra import plots

CASES = ROOT / "tests" / "cases"
CORNERS = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.2}
SWEEP = np.logspace(6, np.log10(200e6), 60)
PASSBAND = np.logspace(6, np.log10(264e6), 40)


def centre_folders(root):
    entries = []
    for label, scale in CORNERS.items():
        folder = root / label
        folder.mkdir()
        drive = 0.5 * np.ones(len(SWEEP), dtype=complex)
        for code in range(32):
            vbp = drive * synthetic.bandpass(SWEEP, scale * (10e6 + 2e6 * code))
            synthetic.write(folder / f"ac_{code:02d}.txt", {"frequency": SWEEP, "vi": drive, "vbp": vbp})
        entries.append(f"{label}={folder}")
    return entries


def passband_folders(root):
    entries = []
    for label, tilt in zip(CORNERS, (0.1, -0.3, 0.4)):
        folder = root / label
        folder.mkdir()
        vin = 0.9 * np.exp(-0.1j) * np.ones(len(PASSBAND))
        for code in (0, 31):
            ripple = 10 ** (tilt * np.log10(PASSBAND / 1e6) / np.log10(264) / 20)
            synthetic.write(folder / f"ac_{code}.txt", {"frequency": PASSBAND, "vin": vin, "vout": vin * ripple})
        entries.append(f"{label}={folder}")
    return entries


def depth_record(path):
    time = np.arange(6001) * 0.5e-9
    columns = synthetic.notch(time)
    columns["vatt"] = 0.2 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 0.1e-6))
    columns["trim"] = np.full_like(time, 33.0)
    return synthetic.write(path, columns)


def depth_table(path):
    lines = ["code,frequency_hz,depth_db"]
    for code, centre in ((0, 8.2e6), (1, 10.3e6)):
        for frequency in centre + np.linspace(-1.5e6, 1.5e6, 7):
            lines.append(f"{code},{frequency:.6e},{30 - 8 * abs(frequency - centre) / 1e6:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def assert_small_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (600, 350)
    assert len(data) < 60_000


def run(capsys, *arguments):
    code = plots.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


def test_centres(tmp_path, capsys):
    png = tmp_path / "centres.png"
    code, _ = run(capsys, "centres", png, *centre_folders(tmp_path))
    assert code == 0
    assert_small_png(png)


def test_passband(tmp_path, capsys):
    png = tmp_path / "passband.png"
    code, _ = run(capsys, "passband", png, *passband_folders(tmp_path))
    assert code == 0
    assert_small_png(png)


def test_settling_from_the_command_line(tmp_path):
    record = depth_record(tmp_path / "depth_low.txt")
    png = tmp_path / "settling.png"
    done = subprocess.run([sys.executable, "-m", "pohtra.plots", "settling", str(png), f"tt={record}"],
                          cwd=ROOT, capture_output=True, text=True, env={"MPLBACKEND": "Agg", "PATH": ""})
    assert done.returncode == 0, done.stderr
    assert_small_png(png)


def test_frequency(tmp_path, capsys):
    png = tmp_path / "frequency.png"
    code, _ = run(capsys, "frequency", png, f"tt={depth_table(tmp_path / 'depths.csv')}")
    assert code == 0
    assert_small_png(png)


def test_limits_come_from_the_locked_rows():
    assert plots.required("centres.f_lowest_mhz", "max") == 12
    assert plots.required("centres.f_highest_mhz", "min") == 56
    assert plots.required("passband.gain_min_db", "min") == -1
    assert plots.required("passband.gain_max_db", "max") == 1
    assert plots.limit("depth_low.settle_us", "max") == 2
    assert plots.limit("tran.settle_us", "max") is None


def test_missing_code_fails(tmp_path, capsys):
    entries = centre_folders(tmp_path)
    (tmp_path / "slow_cold" / "ac_17.txt").unlink()
    png = tmp_path / "centres.png"
    code, error = run(capsys, "centres", png, *entries)
    assert code == 1
    assert "no sweep for code 17" in error
    assert not png.exists()


@pytest.mark.parametrize("case", ["truncated.txt", "nonnumeric.txt", "short_row.txt"])
def test_garbled_passband_record_fails(tmp_path, capsys, case):
    entries = passband_folders(tmp_path)
    shutil.copy(CASES / case, tmp_path / "fast_hot" / "ac_31.txt")
    code, error = run(capsys, "passband", tmp_path / "passband.png", *entries)
    assert code == 1
    assert "ac_31.txt" in error


def test_missing_passband_folder_fails(tmp_path, capsys):
    code, error = run(capsys, "passband", tmp_path / "passband.png", f"tt={tmp_path / 'absent'}")
    assert code == 1
    assert "no such folder" in error


def test_truncated_depth_record_fails(tmp_path, capsys):
    record = depth_record(tmp_path / "depth_low.txt")
    text = record.read_text()
    record.write_text(text[: len(text) * 3 // 4])
    code, error = run(capsys, "settling", tmp_path / "settling.png", f"tt={record}")
    assert code == 1
    assert "truncated" in error


def test_depth_record_without_vatt_fails(tmp_path, capsys):
    time = np.arange(6001) * 0.5e-9
    record = synthetic.write(tmp_path / "depth_low.txt", synthetic.notch(time))
    code, error = run(capsys, "settling", tmp_path / "settling.png", f"tt={record}")
    assert code == 1
    assert "no column vatt" in error


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("code,frequency_hz", "code,freq"), "header"),
    (lambda text: text.replace("30.000", "3O.000", 1), "malformed number"),
    (lambda text: text.rstrip("\n"), "truncated"),
    (lambda text: text.replace(",30.000", "", 1), "fields"),
    (lambda text: text.splitlines()[0] + "\n", "no rows"),
])
def test_garbled_depth_table_fails(tmp_path, capsys, damage, message):
    table = depth_table(tmp_path / "depths.csv")
    table.write_text(damage(table.read_text()))
    code, error = run(capsys, "frequency", tmp_path / "frequency.png", f"tt={table}")
    assert code == 1
    assert message in error


def test_input_without_label_fails(tmp_path, capsys):
    code, error = run(capsys, "frequency", tmp_path / "frequency.png", depth_table(tmp_path / "depths.csv"))
    assert code == 1
    assert "LABEL=PATH" in error
