#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "bench": ("logic/tb/pohtra_ctrl_tb.sv", "failures"),
    "reset": ("logic/tb/pohtra_ctrl_reset_tb.sv", "unknowns"),
}

TIMEOUT_S = 600

# expected readings of the bridge check, with their tolerances
COSIM_EXPECTED = {
    "trim_final": (22, 0.01),
    "therm_final": (22, 0.01),
    "start_clocks": (659.5, 0.5),
    "search_clocks": (456, 0.01),
    "settle_clocks": (48, 0.01),
    "release_lag": (2, 0.01),
    "notch_lag": (1, 0.01),
}


def fail(message):
    print(f"run_bench: {message}", file=sys.stderr)
    sys.exit(1)


def work_folder(name):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")


def cosim():
    require("make", "iverilog", "ngspice")
    built = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        sys.stderr.write(built.stdout + built.stderr)
        fail("make logic failed")

    # ngspice reads no environment here, so $ROOT is written out in copies of the deck and its include
    work = work_folder("cosim")
    include = work / "ctrl_cosim.inc"
    include.write_text((ROOT / "benches" / "ctrl_cosim.inc").read_text().replace("$ROOT", str(ROOT)))
    deck = (ROOT / "logic" / "cosim_check.sp").read_text()
    deck = deck.replace("$ROOT/benches/ctrl_cosim.inc", str(include)).replace("$ROOT", str(ROOT))
    (work / "cosim_check.sp").write_text(deck)

    try:
        run = subprocess.run(["ngspice", "-b", "cosim_check.sp"], cwd=work, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past {TIMEOUT_S} s")
    (work / "cosim_check.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}")

    readings = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match and match.group(1) in COSIM_EXPECTED:
            readings[match.group(1)] = float(match.group(2))

    mismatches = 0
    for name, (value, tolerance) in COSIM_EXPECTED.items():
        if name not in readings:
            fail(f"ngspice printed no {name}")
        if abs(readings[name] - value) > tolerance:
            mismatches += 1
            print(f"run_bench: {name} reads {readings[name]:g}, expected {value:g}", file=sys.stderr)
        print(f"{name} = {readings[name]:g}")
    print(f"mismatches = {mismatches}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in list(BENCHES) + ["cosim"]:
        fail(f"usage: run_bench.py {'|'.join(BENCHES)}|cosim")
    name = sys.argv[1]
    if name == "cosim":
        cosim()
        return
    testbench, figure = BENCHES[name]

    require("iverilog", "vvp")

    # signoff gives each run its own folder, and nothing may be written outside it
    work = work_folder(name)
    image = work / f"{name}.vvp"

    sources = [ROOT / "logic" / "pohtra_ctrl.sv", ROOT / testbench]
    for source in sources:
        if not source.is_file():
            fail(f"{source} is missing")

    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        fail("iverilog failed")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=work)
    except subprocess.TimeoutExpired:
        fail(f"vvp ran past {TIMEOUT_S} s")
    (work / f"{name}.log").write_text(run.stdout + run.stderr)

    pattern = re.compile(rf"^{figure} = (\d+)$")
    figures = []
    for line in run.stdout.splitlines():
        match = pattern.match(line.strip())
        if match:
            figures.append(int(match.group(1)))
        elif line.strip() and "$finish called" not in line:
            print(line, file=sys.stderr)
    sys.stderr.write(run.stderr)

    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}")
    if len(figures) != 1:
        fail(f"the testbench printed {len(figures)} '{figure}' lines, not one")

    print(f"{figure} = {figures[0]}")


if __name__ == "__main__":
    main()
