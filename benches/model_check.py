import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pohtra import model  # noqa: E402
from pohtra.wave import MeasureError  # noqa: E402

import tran  # noqa: E402

# Code 15 sits mid-band, where a whole-channel transient costs about half of one at the top code.
CODE = 15
TONE = 0.1


def tool_minutes():
    times = os.times()
    return (times.children_user + times.children_system) / 60


def note(text):
    print(text, file=sys.stderr)


def transistors(parameters, code, amplitude, step_fraction):
    """The channel's settled depth on the same stimulus as the model's, logic held by sources."""
    tone = parameters.centre_hz
    release, fall, stop = model.timeline(parameters, amplitude, tone)
    lines = model.stimulus(code, tone, amplitude, release, fall)
    name = f"channel_{step_fraction}"
    tran.transient(name, lines, [code], stop, 1 / tone / step_fraction, ramp=False)
    return model.read_settled(tran.folder() / f"{name}.txt", tone, release)


def both_steps(label, run, fractions):
    coarse, fine = (run(fraction) for fraction in fractions)
    value = model.extrapolated_depth(coarse, fine)
    note(f"{label}: depth {coarse.depth_db:.2f} dB at a step of 1/{fractions[0]} of the tone period, "
         f"{fine.depth_db:.2f} dB at 1/{fractions[1]}, {value:.2f} dB extrapolated to a zero step; "
         f"vatt settles at {fine.settled_vatt_v * 1e3:.1f} mV, {fine.excursion_v * 1e3:+.1f} mV from the release")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=CODE)
    arguments = parser.parse_args()

    try:
        before = tool_minutes()
        parameters = model.block_parameters(arguments.code, amplitude=TONE, report=note)
        blocks = tool_minutes()
        note(f"parameters at {parameters.corner}:\n{parameters.table()}")
        modelled = both_steps("model", lambda fraction: model.settled_depth(
            parameters, TONE, frequency=parameters.centre_hz, code=arguments.code, folder=tran.folder(),
            name=f"model_{fraction}", step_fraction=fraction), (64, 128))
        simulated = both_steps("transistors", lambda fraction: transistors(
            parameters, arguments.code, TONE, fraction), (16, 32))
        after = tool_minutes()
    except (model.ModelError, tran.BenchError, MeasureError) as error:
        note(f"model_check: {error}")
        return 1

    note(f"tool time: block runs {blocks - before:.2f} min, model and channel {after - blocks:.2f} min")
    print(f"model_depth_db = {modelled:.4f}")
    print(f"channel_depth_db = {simulated:.4f}")
    print(f"depth_error_db = {abs(modelled - simulated):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
