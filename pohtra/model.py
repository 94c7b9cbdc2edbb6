import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from pohtra import centres, depth, tone, wave
from pohtra.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tran  # noqa: E402

SOURCE = ROOT / "model/pohtra_model.va"
WRAPPER = ROOT / "model/pohtra.spice"
CARD = "pohtra_channel"

C_INT = 0.33e-12
CLOCK = tran.CLOCK
SAMPLE_TONE_HZ = 20e6
RELEASE = 0.2e-6
SETTLED_MIN = 1.0e-6
SEGMENT_SETTLE = 60e-9
SEGMENT_WINDOW = 240e-9
SERVO = 1e-4
STEP_FRACTION = 128
CODES = 32


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """Parameters of the Verilog-A model of one channel, from block runs at one corner.

    Every product and offset is in V2 at the multiplier's pins (mV2 in the fields that say so), and
    the multiplier's gain and the integrator's capacitance are the true ones, so that the loop gain
    of the drawn core comes out as the block run found it.
    """

    corner: str
    supply: float
    code: int
    centre_hz: float

    # input coupling
    input_gain: float
    input_cap_f: float

    # biquad, centre = centre_step_hz * (base_units + count of thermometer lines)
    centre_step_hz: float
    base_units: float
    quality: float
    centre_gain: float
    lp_ratio: float
    excess_pole_hz: float
    unit_knee_v: float

    # summer, vi gain = vi_gain (1 + vi_slope vatt), and (1 + vi_off_step) times that with the notch off;
    # band-pass gain = bp_gain[0] + bp_gain[1] vatt + bp_gain[2] vatt^2 + bp_gain[3] vatt^3
    vi_gain: float
    vi_slope: float
    vi_off_step: float
    vi_pole_hz: float
    bp_gain: tuple
    bp_knee_v: float
    bp_pole_hz: float
    out_cm_v: float

    # multiplier
    gain_ua_v2: float
    mult_knee_v: float
    mult_pole_hz: float
    leak: float
    offset_mv2: float
    offset_cal_mv2: float

    # integrator
    int_cap_f: float
    leakage_ns: float
    att_cm_v: float

    # trim DAC steps from code 100000, bit 0 to bit 5, and the half-LSB cell
    trim_steps_mv2: tuple
    trim_half_mv2: float

    # the comparator's offset is not extracted
    cmp_offset_v: float = 0.0

    def card(self):
        values = {
            "input_gain": self.input_gain, "input_cap": self.input_cap_f,
            "centre_step": self.centre_step_hz, "base_units": self.base_units, "quality": self.quality,
            "centre_gain": self.centre_gain, "lp_ratio": self.lp_ratio, "excess_pole": self.excess_pole_hz,
            "unit_knee": self.unit_knee_v,
            "vi_gain": self.vi_gain, "vi_slope": self.vi_slope, "vi_off_step": self.vi_off_step,
            "vi_pole": self.vi_pole_hz,
            "bp_knee": self.bp_knee_v, "bp_pole": self.bp_pole_hz, "out_cm": self.out_cm_v,
            "mult_gain": self.gain_ua_v2 * 1e-6, "mult_knee": self.mult_knee_v, "mult_pole": self.mult_pole_hz,
            "leak": self.leak, "offset_run": self.offset_mv2 * 1e-6, "offset_cal": self.offset_cal_mv2 * 1e-6,
            "int_cap": self.int_cap_f, "int_leak": self.leakage_ns * 1e-9, "att_cm": self.att_cm_v,
            "trim_half_w": self.trim_half_mv2 * 1e-6, "cmp_offset": self.cmp_offset_v,
        }
        values.update({f"bp_gain{k}": value for k, value in enumerate(self.bp_gain)})
        values.update({f"trim_w{k}": value * 1e-6 for k, value in enumerate(self.trim_steps_mv2)})
        for name, value in values.items():
            if not math.isfinite(value):
                raise ModelError(f"model parameter {name} is {value}")
        body = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
        return f".model {CARD} pohtra_model\n{body}"

    def with_sample(self, gain_ua_v2, offset_mv2, leakage_ns=None, tone_hz=SAMPLE_TONE_HZ):
        """A copy with one mismatch sample's core, from the figures that depth_small prints.

        depth_small gives the in-phase conversion gain at tone_hz with the integrating capacitance
        taken as 0.33 pF, and the loop offset left after trim. The gain is turned into the model's
        own (true capacitance, no multiplier pole), and the offset stands for every state of
        cal_zero, because the model then runs with the trim at 100000.
        """
        lag = math.atan(tone_hz / self.mult_pole_hz)
        gain = gain_ua_v2 * (self.int_cap_f / C_INT) / math.cos(lag) ** 2
        changes = {"gain_ua_v2": gain, "offset_mv2": offset_mv2, "offset_cal_mv2": offset_mv2}
        if leakage_ns is not None:
            changes["leakage_ns"] = leakage_ns
        return replace(self, **changes)

    def save(self, path, made_by):
        """Writes the parameters as JSON, with a line that names the run that made them."""
        body = {"made_by": made_by, **asdict(self)}
        Path(path).write_text(json.dumps(body, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            body = json.loads(Path(path).read_text())
        except OSError as error:
            raise ModelError(f"{path}: {error.strerror or error}") from None
        except ValueError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(body, dict):
            raise ModelError(f"{path}: not a table of parameters")
        body.pop("made_by", None)
        names = {item.name for item in fields(cls)}
        missing = [item.name for item in fields(cls) if item.name not in body and item.name != "cmp_offset_v"]
        unknown = sorted(set(body) - names)
        if missing or unknown:
            raise ModelError(f"{path}: missing {', '.join(missing) or 'nothing'}, unknown {', '.join(unknown) or 'nothing'}")
        for key in ("bp_gain", "trim_steps_mv2"):
            body[key] = tuple(body[key])
        return cls(**body)

    def centre(self, code=None):
        """Phase-zero centre of a code in the model, small signal."""
        code = self.code if code is None else code
        natural = self.centre_step_hz * (self.base_units + code)
        return biquad_centre(natural, self.quality, self.excess_pole_hz)

    def table(self):
        lines = []
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, tuple):
                text = " ".join(f"{part:.6g}" for part in value)
            elif isinstance(value, float):
                text = f"{value:.6g}"
            else:
                text = str(value)
            lines.append(f"  {item.name:<16} {text}")
        return "\n".join(lines)


@dataclass
class Settled:
    depth_db: float
    excursion_v: float
    settled_vatt_v: float
    frequency: float
    record: Path
    settled_ratio: complex
    off_ratio: complex


def extrapolated_depth(coarse, fine):
    """Depth with the integration error removed, from two runs whose steps differ by a factor of two.

    The trapezoidal rule's error in the settled output grows as the square of the step, so the
    settled ratio of vout to vin is extrapolated to a zero step as (4 fine - coarse) / 3.
    """
    settled = (4 * fine.settled_ratio - coarse.settled_ratio) / 3
    return float(20 * np.log10(abs(fine.off_ratio) / abs(settled)))


# small-signal laws


def biquad(frequency, natural, quality, gain, excess):
    ratio = np.asarray(frequency) / natural
    core = gain * (1j * ratio / quality) / (1 - ratio ** 2 + 1j * ratio / quality)
    return core / (1 + 1j * np.asarray(frequency) / excess)


def biquad_centre(natural, quality, excess):
    """Frequency where the biquad with its excess pole has zero phase."""
    low, high = natural * 0.5, natural
    for _ in range(80):
        middle = (low + high) / 2
        if np.angle(biquad(middle, natural, quality, 1, excess)) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_biquad(frequency, response, centre):
    """Quality, centre gain and excess pole, with the natural frequency set by the phase-zero centre."""
    band = (frequency > centre / 1.6) & (frequency < centre * 1.6)
    if np.count_nonzero(band) < 8:
        raise MeasureError("the biquad sweep holds too few points around the centre")
    f, h = frequency[band], response[band]

    def natural_for(quality, excess):
        # raise the natural frequency until the model's phase crosses zero at the measured centre
        low, high = centre * 0.9, centre * 1.5
        for _ in range(80):
            middle = (low + high) / 2
            if np.angle(biquad(centre, middle, quality, 1, excess)) > 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def residual(point):
        quality, excess = math.exp(point[0]), math.exp(point[1])
        natural = natural_for(quality, excess)
        shape = biquad(f, natural, quality, 1, excess)
        gain = float(np.real(np.vdot(shape, h) / np.vdot(shape, shape)))
        error = (gain * shape - h) / np.abs(h)
        return np.concatenate([error.real, error.imag]), natural, gain

    point = np.array([math.log(0.8), math.log(20 * centre)])
    for _ in range(40):
        base, _, _ = residual(point)
        jacobian = np.empty((len(base), 2))
        for k in range(2):
            nudged = point.copy()
            nudged[k] += 1e-4
            jacobian[:, k] = (residual(nudged)[0] - base) / 1e-4
        step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        step = np.clip(step, -0.5, 0.5)
        point = point + step
        point[1] = min(point[1], math.log(1e12))
        if np.max(np.abs(step)) < 1e-6:
            break
    error, natural, gain = residual(point)
    quality, excess = math.exp(point[0]), math.exp(point[1])
    worst = float(np.max(np.hypot(*np.split(error, 2))))
    return natural, quality, gain, excess, worst


def fundamental_ratio(amplitude, knee):
    """Fundamental of knee * tanh(x / knee) for x = amplitude sin, over the amplitude."""
    phase = (np.arange(256) + 0.5) * 2 * np.pi / 256
    wave_ = knee * np.tanh(amplitude * np.sin(phase) / knee)
    return float(2 * np.mean(wave_ * np.sin(phase)) / amplitude)


def fit_knee(drive, response):
    """Knee and small-signal slope of a tanh law through a DC transfer."""
    order = np.argsort(drive)
    drive, response = np.asarray(drive)[order], np.asarray(response)[order]
    if not drive[0] < 0 < drive[-1]:
        raise MeasureError("the DC transfer does not cross zero drive")
    data = response - np.interp(0.0, drive, response)
    best = None
    for knee in np.geomspace(0.02, 20, 600):
        shape = knee * np.tanh(drive / knee)
        slope = float(np.dot(shape, data) / np.dot(shape, shape))
        error = float(np.sum((slope * shape - data) ** 2))
        if best is None or error < best[2]:
            best = (float(knee), slope, error)
    if best[1] == 0:
        raise MeasureError("the DC transfer has no slope at zero")
    return best[0], best[1]


def fit_tanh_knee(ratio, large, small):
    """Knee for which the fundamental gain at the large amplitude over that at the small one is ratio."""
    if ratio >= fundamental_ratio(large, 20) / fundamental_ratio(small, 20):
        return 20.0
    low, high = 0.005, 20.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        if fundamental_ratio(large, middle) / fundamental_ratio(small, middle) < ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pole_for(lag_rad, frequency):
    if lag_rad <= 1e-6:
        return 1e12
    return frequency / math.tan(lag_rad)


# simulation


def compile_model(folder):
    """The model compiled by OpenVAF into folder, so that parallel runs never share one file."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not installed")
    if not SOURCE.is_file():
        raise ModelError(f"{SOURCE} is missing")
    target = Path(folder) / "pohtra_model.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {(done.stderr or done.stdout).strip()[-400:]}")
    return target


def simulate(folder, name, lines):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = tran.ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed in {name}: {reason}; see {log}")
    return text


def timeline(parameters, amplitude, frequency):
    """Release of the integrator, the notch's fall, and the end of the record, in seconds.

    The settled window is at least eight loop time constants after the release, because the
    constant grows as 1/A^2 and a weak tone would otherwise be measured while the loop still moves.
    """
    tau = loop_time_constant(parameters, amplitude, frequency)
    fall = RELEASE + max(SETTLED_MIN, 8 * tau) + depth.SETTLED_WINDOW
    stop = fall + 0.3e-6 + 4 / frequency
    return RELEASE, fall, stop


def loop_time_constant(parameters, amplitude, frequency):
    natural = parameters.centre_step_hz * (parameters.base_units + parameters.code)
    band = abs(biquad(frequency, natural, parameters.quality, parameters.centre_gain, parameters.excess_pole_hz))
    swing = parameters.input_gain * amplitude * band
    slope = abs(parameters.bp_gain[1]) or 1.0
    return parameters.int_cap_f / (parameters.leakage_ns * 1e-9 + parameters.gain_ua_v2 * 1e-6 * slope * swing ** 2 / 2)


def stimulus(code, frequency, amplitude, release, fall, trim=0b100000):
    """Logic held by sources in its state after calibration, the integrator released with the tone on.

    lms_hold rises one clock before notch_on falls, as the logic orders them.
    """
    lines = tran.static_lines(code, frequency, amplitude)
    swap = {f"vtr{bit}": f"vtr{bit} trim{bit} {'vdd' if trim >> bit & 1 else '0'} dc 0" for bit in range(6)}
    swap |= {
        "vreset": f"vreset int_reset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 0.1e-9:.6e} 0)",
        "vhold": f"vhold lms_hold 0 pwl(0 0 {fall - 1 / CLOCK:.6e} 0 {fall - 1 / CLOCK + 0.1e-9:.6e} {{vdd}})",
        "vnotch": f"vnotch notch_on 0 pwl(0 {{vdd}} {fall:.6e} {{vdd}} {fall + 0.1e-9:.6e} 0)",
    }
    lines = [swap.get(line.split()[0], line) for line in lines]
    return lines + [f"vdone cal_done 0 pwl(0 0 {release:.6e} 0 {release + 0.1e-9:.6e} {{vdd}})"]


def model_deck(parameters, osdi, title):
    """Top of a deck that runs the model in place of the channel, with the harness of the benches."""
    return [f"* {title}", f".param vdd={parameters.supply:.6g}", f'.include "{WRAPPER}"', parameters.card(),
            "vsup vdd 0 {vdd}",
            "rsp src_p in_p 50", "rsn src_n in_n 50",
            # The model drives its outputs through a few ohms, so the load is a plain capacitor.
            "cl1 out_p 0 0.25p", "cl2 out_n 0 0.25p",
            f"xdut vdd 0 in_p in_n out_p out_n {tran.THERM}",
            "+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_zero int_reset lms_hold notch_on cmp_clk cmp_out pohtra"
            ], [".control", f"pre_osdi {osdi}", "set num_threads=1"]


def settled_depth(parameters, amplitude, frequency=None, code=None, folder=".", name="model", trim=0b100000,
                  step_fraction=STEP_FRACTION):
    """Settled depth of the model for a tone of the given peak amplitude (V, at the 100 ohm source).

    The tone sits at the model's own centre of the code unless a frequency is given. The logic is
    held in its state after calibration with the trim at 100000, the integrator is released from
    reset with the tone on, and the notch is dropped afterwards, so the record is read exactly as
    the transistor benches are (pohtra.depth.measure). Returns the depth and vatt's excursion from
    the release to the settled window.

    For a mismatch sample, pass parameters.with_sample(gain_ua_v2, offset_mv2) with the figures of
    that sample's core, for example settled_depth(parameters.with_sample(gain, offset), 0.02).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code = parameters.code if code is None else code
    frequency = parameters.centre(code) if frequency is None else frequency
    release, fall, stop = timeline(parameters, amplitude, frequency)
    osdi = compile_model(folder)
    top, control = model_deck(parameters, osdi, f"{name}: model of one channel")
    lines = top + stimulus(code, frequency, amplitude, release, fall, trim) + control + [
        "set wr_singlescale", "set wr_vecnames",
        f"tran {1 / frequency / step_fraction:.4e} {stop:.6e}", "linearize",
        "let vin = v(in_p) - v(in_n)", "let vout = v(out_p) - v(out_n)",
        "let vatt = v(xdut.vatt_p) - v(xdut.vatt_n)", "let notch_on = v(notch_on)", "let lms_hold = v(lms_hold)",
        "let cal_done = v(cal_done)", f"wrdata {name}.txt vin vout notch_on lms_hold cal_done vatt", ".endc"]
    simulate(folder, name, lines)
    return read_settled(folder / f"{name}.txt", frequency, release)


def read_settled(path, frequency, release):
    record = wave.read(path)
    result = depth.measure(record, window=max(depth.SETTLED_WINDOW, 3 / frequency))
    time, vatt = record.scale, record.real("vatt")
    vin, vout = record.real("vin"), record.real("vout")
    ratios = []
    for start, stop in (result.on_window, result.off_window):
        periods = int(round((stop - start) * result.frequency))
        ratios.append(tone.phasor(time, vout, result.frequency, start, periods)
                      / tone.phasor(time, vin, result.frequency, start, periods))
    start, stop = result.on_window
    settled = float(np.mean(vatt[(time >= start) & (time <= stop)]))
    released = float(np.interp(release, time, vatt))
    return Settled(result.depth_db, settled - released, settled, result.frequency, Path(path), *ratios)


# block runs, inside a signoff bench at its corner


def values(text, names):
    """The named values that an ngspice log prints as name = value; a missing one raises ModelError."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ModelError(f"the value {name} is missing from the run's log")
        found[name] = float(match.group(1))
    return found


def channel_ac(codes):
    """The biquad in the channel, loaded as in use: vi, bp, lp, the input pins and the output.

    The deck is that of the centres: logic at the rails in its state after calibration, with the
    integrator in reset, so vatt is zero.
    """
    lines = tran.head("channel small signal for the model") + [
        "vsup vdd 0 {vdd}", "vsrcp src_p 0 dc 0.9 ac 0.5", "vsrcn src_n 0 dc 0.9 ac 0.5 180",
        f'.include "{ROOT}/benches/static.inc"', ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "let supply = v(vdd)", "setplot const", "let vsup = op1.supply", "alter vnotch dc=$&vsup", "op",
        "let vi_cm = (v(xdut.vi_p) + v(xdut.vi_n)) / 2", "let bp_cm = (v(xdut.bp_p) + v(xdut.bp_n)) / 2",
        "let out_cm = (v(out_p) + v(out_n)) / 2", "let att_cm = v(xdut.vatt_cm)", "let vcm = v(xdut.vcm)",
        "print vi_cm bp_cm out_cm att_cm vcm", "setplot const"]
    for code in codes:
        lines += ["let k = 0", "while k < 31",
                  f"  if k < {code}", "    alter vt$&k dc=$&vsup", "  else", "    alter vt$&k dc=0", "  end",
                  "  let k = k + 1", "end",
                  "ac dec 100 3meg 150meg", "let vi = v(xdut.vi_p) - v(xdut.vi_n)",
                  "let vbp = v(xdut.bp_p) - v(xdut.bp_n)", "let vlp = v(xdut.xbq.lp_p) - v(xdut.xbq.lp_n)",
                  "let vin = v(in_p) - v(in_n)", "let iin = (v(src_p) - v(in_p)) / 50 / v(in_p)",
                  "let vout = v(out_p) - v(out_n)",
                  f"wrdata model_ac_{code:02d}.txt vi vbp vlp vin iin vout", "destroy all", "setplot const"]
    lines += [".endc"]
    text = tran.run("model_ac", lines)
    levels = values(text, ["vi_cm", "bp_cm", "out_cm", "att_cm", "vcm"])
    sweeps = {code: wave.read(tran.folder() / f"model_ac_{code:02d}.txt") for code in codes}
    return levels, sweeps


def summer_lines(levels):
    """summer biased from bias_gm, loaded by the next stage and by lms_core; vi, bp and vatt driven apart."""
    core_nodes = " ".join(["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "trim_half", "cal_zero",
                           "int_reset", "lms_hold", "cmp_clk"])
    return [
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vcm vatt_cm ilms isum bias_gm",
        "",
        "* differential drives on the channel's common-mode levels",
        f"vvicm vicm vcm dc {levels['vi_cm'] - levels['vcm']:.6f}",
        f"vbpcm bpcm vcm dc {levels['bp_cm'] - levels['vcm']:.6f}",
        "vvid vid 0 dc 0 ac 0", "vbpd bpd 0 dc 0 ac 0", "vattd attd 0 dc 0",
        "evip vis_p vicm vid 0 0.5", "evin vis_n vicm vid 0 -0.5",
        "ebpp bps_p bpcm bpd 0 0.5", "ebpn bps_n bpcm bpd 0 -0.5",
        "eattp vatt_p vatt_cm attd 0 0.5", "eattn vatt_n vatt_cm attd 0 -0.5",
        "rvip vis_p vi_p 50", "rvin vis_n vi_n 50", "rbpp bps_p bp_p 50", "rbpn bps_n bp_n 50",
        "",
        "vnotch notch_on 0 dc {vdd}",
        "xsum vdd 0 vi_p vi_n bp_p bp_n vatt_p vatt_n notch_on vcm isum out_p out_n summer",
        "xcl1 out_p 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1",
        "xcl2 out_n 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1",
        "cw1 vi_p 0 30f", "cw2 vi_n 0 30f", "cw3 out_p 0 20f", "cw4 out_n 0 20f",
        "",
        "* the core as the load on bp and out, held in reset on its own vatt",
        f"xlms vdd 0 ilms bp_p bp_n out_p out_n catt_p catt_n vatt_cm {core_nodes} cmp_out lms_core",
        "vtr5 trim5 vdd dc 0", "vtr4 trim4 0 dc 0", "vtr3 trim3 0 dc 0", "vtr2 trim2 0 dc 0", "vtr1 trim1 0 dc 0",
        "vtr0 trim0 0 dc 0", "vthalf trim_half 0 dc 0", "vcalz cal_zero 0 dc 0", "vreset int_reset vdd dc 0",
        "vhold lms_hold vdd dc 0", "vclk cmp_clk 0 dc 0",
    ] + tran.latch_nodeset("xlms")


ATT_POINTS = (-0.3, -0.15, 0.0, 0.15, 0.3)
BP_LEVELS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)


def summer_run(levels, frequency):
    """Gains of both paths at the tone against vatt, and the DC compression of the band-pass path at vatt = 0."""
    lines = [f"* summer for the model at {frequency / 1e6:.3f} MHz", *head_lines()] + summer_lines(levels) + [
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(ATT_POINTS):
        lines += [f"alter vattd dc={point}",
                  "alter vvid ac=1", "alter vbpd ac=0", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                  "let gi = (v(out_p) - v(out_n)) / (v(vi_p) - v(vi_n))",
                  f"let gi_re_{index} = real(gi)", f"let gi_im_{index} = imag(gi)",
                  f"print gi_re_{index} gi_im_{index}",
                  "alter vvid ac=0", "alter vbpd ac=1", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                  "let gb = -(v(out_p) - v(out_n)) / (v(bp_p) - v(bp_n))",
                  f"let gb_re_{index} = real(gb)", f"let gb_im_{index} = imag(gb)",
                  f"print gb_re_{index} gb_im_{index}", "destroy all"]

    # A dc sweep needs gmin stepping at every point with the core as the load, so each level is its own op.
    lines += ["alter vattd dc=0", "alter vbpd ac=0"]
    for index, level in enumerate(BP_LEVELS):
        lines += [f"alter vbpd dc={level}", "op", f"let bp_drive_{index} = v(bp_p) - v(bp_n)",
                  f"let bp_out_{index} = v(out_p) - v(out_n)", f"print bp_drive_{index} bp_out_{index}",
                  "destroy all"]

    # vi path with the band-pass path steered off
    lines += ["alter vbpd dc=0", "alter vnotch dc=0", "alter vvid ac=1", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
              "let gi = (v(out_p) - v(out_n)) / (v(vi_p) - v(vi_n))", "let gi_off_re = real(gi)",
              "let gi_off_im = imag(gi)", "print gi_off_re gi_off_im", ".endc"]
    text = tran.run("model_summer", lines)
    names = [f"{kind}_{part}_{index}" for index in range(len(ATT_POINTS)) for kind in ("gi", "gb")
             for part in ("re", "im")]
    names += [f"bp_{kind}_{index}" for index in range(len(BP_LEVELS)) for kind in ("drive", "out")]
    names += ["gi_off_re", "gi_off_im"]
    found = values(text, names)
    drive = np.array([found[f"bp_drive_{index}"] for index in range(len(BP_LEVELS))])
    response = np.array([found[f"bp_out_{index}"] for index in range(len(BP_LEVELS))])
    through = np.array([complex(found[f"gi_re_{k}"], found[f"gi_im_{k}"]) for k in range(len(ATT_POINTS))])
    band = np.array([complex(found[f"gb_re_{k}"], found[f"gb_im_{k}"]) for k in range(len(ATT_POINTS))])
    return through, band, (drive, response), complex(found["gi_off_re"], found["gi_off_im"])


def unit_run():
    """DC transfer of one gm_cell unit biased from bias_gm, outputs held at a buffered copy of vcm."""
    lines = ["* one gm_cell unit for the model", *head_lines(),
             "vsup vdd 0 {vdd}", "xbias vdd 0 vbn vcm vatt_cm ilms isum bias_gm",
             "xdsum isum isum 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xdlms ilms ilms 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "vdrive drive 0 dc 0", "einp inp vcm drive 0 0.5", "einn inn vcm drive 0 -0.5",
             "ehold hold 0 vcm 0 1", "voutp outp hold dc 0", "voutn outn hold dc 0",
             "xunit 0 inp inn vdd vbn outp outn gm_cell",
             # the knee is fitted over the swing of a 200 mV tone, which a wider sweep would outweigh
             ".control", "set wr_singlescale", "set wr_vecnames", "dc vdrive -0.2 0.2 0.005",
             "let unit_drive = v(inp) - v(inn)", "let unit_current = (i(voutn) - i(voutp)) / 2",
             "wrdata model_unit.txt unit_drive unit_current", ".endc"]
    tran.run("model_unit", lines)
    return wave.read(tran.folder() / "model_unit.txt")


def head_lines():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise ModelError(f"{name} is not set: run this through signoff")
    return [f'.include "{os.environ[name]}"' for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]


def core_lines(frequency, levels, tones):
    """lms_core biased from bias_gm with the source impedances of the channel.

    Its vatt is held by a servo whose error is low-passed with a time constant of 1e9 s, so the
    servo sets the operating point and stays frozen in .ac and .tran. Its current is then the
    core's own at vatt = 0.
    """
    lines = [
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vcm vatt_cm ibias isum bias_gm",
        "xdsum isum isum 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "rbp_p bps_p bp_p 2k", "rbp_n bps_n bp_n 2k",
        "rout_p outs_p out_p 330", "rout_n outs_n out_n 330",
        "xcl_p out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
        "xcl_n out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
        "xdut vdd 0 ibias bp_p bp_n out_p out_n vatt_p vatt_n vatt_cm trim5 trim4 trim3 trim2 trim1 trim0 "
        "trim_half cal_zero int_reset lms_hold cmp_clk cmp_out lms_core",
        "berr err 0 v = v(vatt_p) - v(vatt_n)", "rlp err lpf 1e9", "clp lpf 0 1",
        f"bservo vatt_p vatt_n i = {SERVO:g} * v(lpf)",
        "iac vatt_n vatt_p dc 0 ac 0",
    ]
    if tones:
        omega = f"2*pi*{frequency:.9e}*time"
        lines += [
            f"bbp_p bps_p 0 v = v(vcm) + {levels['bp_cm'] - levels['vcm']:.6f} + 0.5*v(ab)*sin({omega})",
            f"bbp_n bps_n 0 v = v(vcm) + {levels['bp_cm'] - levels['vcm']:.6f} - 0.5*v(ab)*sin({omega})",
            f"bout_p outs_p 0 v = {levels['out_cm']:.6f} + 0.5*(v(ao)*sin({omega}) + v(aq)*cos({omega}))",
            f"bout_n outs_n 0 v = {levels['out_cm']:.6f} - 0.5*(v(ao)*sin({omega}) + v(aq)*cos({omega}))",
        ]
    else:
        lines += [f"vbp_p bps_p vcm dc {levels['bp_cm'] - levels['vcm']:.6f}",
                  f"vbp_n bps_n vcm dc {levels['bp_cm'] - levels['vcm']:.6f}",
                  f"vout_p outs_p 0 dc {levels['out_cm']:.6f}", f"vout_n outs_n 0 dc {levels['out_cm']:.6f}"]
    return lines + tran.latch_nodeset("xdut")


def control_sources(pwl=None):
    pwl = pwl or {}
    levels = {"trim5": "{vdd}", "trim4": "0", "trim3": "0", "trim2": "0", "trim1": "0", "trim0": "0",
              "trim_half": "0", "cal_zero": "0", "int_reset": "0", "lms_hold": "0", "cmp_clk": "0"}
    lines = []
    for node, level in levels.items():
        shape = pwl.get(node, f"dc {level}")
        lines.append(f"v{node} {node} 0 {shape}")
    return lines


def core_dc(levels):
    """Offset current at vatt = 0 for cal_zero low and high and for each trim bit, and the
    admittance of vatt (leakage at 10 Hz, capacitance at 1 MHz)."""
    lines = ["* lms_core offsets and admittance for the model", *head_lines()]
    lines += core_lines(None, levels, tones=False) + control_sources() + [
        ".control", "op", "let supply = v(vdd)", "setplot const", "let vsup = op1.supply", "destroy all",
        "op", f"let i_run = {SERVO:g} * v(lpf)", "print i_run", "destroy all",
        "alter iac ac=1",
        "ac lin 1 10 10", "let y = 1 / (v(vatt_p) - v(vatt_n))", "let y_low = real(y)", "print y_low", "destroy all",
        "ac lin 1 1meg 1meg", "let y = 1 / (v(vatt_p) - v(vatt_n))", "let y_mid = imag(y)", "print y_mid",
        "destroy all", "alter iac ac=0",
        "alter vcal_zero dc=$&vsup", "op", f"let i_cal = {SERVO:g} * v(lpf)", "print i_cal", "destroy all",
        "alter vcal_zero dc=0",
        "alter vtrim_half dc=$&vsup", "op", f"let i_half = {SERVO:g} * v(lpf)", "print i_half", "destroy all",
        "alter vtrim_half dc=0"]
    for bit in range(6):
        on, off = ("0", "$&vsup") if bit == 5 else ("$&vsup", "0")
        lines += [f"alter vtrim{bit} dc={on}", "op", f"let i_bit{bit} = {SERVO:g} * v(lpf)", f"print i_bit{bit}",
                  "destroy all", f"alter vtrim{bit} dc={off}"]
    lines += [".endc"]
    text = tran.run("model_core_dc", lines)
    names = ["i_run", "y_low", "y_mid", "i_cal", "i_half"] + [f"i_bit{bit}" for bit in range(6)]
    return values(text, names)


def core_transient(levels, frequency, large, small, residue, calibration=None):
    """Product currents at the tone with the servo frozen, from the slopes of vatt.

    The segments hold bp at the large amplitude with out in phase, in quadrature, and both
    reversed, then bp at the small amplitude, and with calibration = (bp, out) two more with
    cal_zero high, with and without the tones. Amplitudes change at zero crossings of their own
    carrier. Returns each segment's window and the record.
    """
    period = 1 / frequency
    length = SEGMENT_SETTLE + SEGMENT_WINDOW
    plan = [("in_phase", large, residue, 0), ("quadrature", large, 0, residue),
            ("in_phase_back", large, -residue, 0), ("quadrature_back", large, 0, -residue),
            ("small", small, residue, 0), ("small_back", small, -residue, 0)]
    if calibration:
        plan += [("calibration", calibration[0], calibration[1], 0), ("calibration_quiet", 0, 0, 0)]

    # segment starts on whole periods, so sin starts at a zero crossing and cos a quarter later
    start = math.ceil(100e-9 / period) * period
    segments, points = [], {"ab": [(0, 0)], "ao": [(0, 0)], "aq": [(0, 0)], "cal_zero": [(0, "0")]}
    for name, bp, out, quadrature in plan:
        begin = start
        for key, level, shift in (("ab", bp, 0), ("ao", out, 0), ("aq", quadrature, period / 4)):
            last = points[key][-1][1]
            if level != last:
                points[key] += [(begin + shift, last), (begin + shift + 0.1e-9, level)]
        zero = "{vdd}" if name.startswith("calibration") else "0"
        if zero != points["cal_zero"][-1][1]:
            points["cal_zero"] += [(begin, points["cal_zero"][-1][1]), (begin + 0.1e-9, zero)]
        window_start = begin + math.ceil(SEGMENT_SETTLE / period) * period
        periods = int(SEGMENT_WINDOW / period)
        segments.append((name, window_start, periods))
        start = math.ceil((window_start + periods * period) / period) * period
    stop = start + 2 * period

    def shape(key):
        return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points[key]) + ")"

    lines = ["* lms_core product at the tone for the model", *head_lines()]
    lines += core_lines(frequency, levels, tones=True) + control_sources({"cal_zero": shape("cal_zero")})
    lines += [f"vab ab 0 {shape('ab')}", f"vao ao 0 {shape('ao')}", f"vaq aq 0 {shape('aq')}",
              ".save v(vatt_p) v(vatt_n) v(bp_p) v(bp_n) v(out_p) v(out_n)",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {period / 32:.4e} {stop:.6e}", "linearize",
              "let vatt = v(vatt_p) - v(vatt_n)", "let vbp = v(bp_p) - v(bp_n)", "let vout = v(out_p) - v(out_n)",
              "wrdata model_core_tran.txt vatt vbp vout", ".endc"]
    tran.run("model_core_tran", lines)
    return segments, wave.read(tran.folder() / "model_core_tran.txt")


def segment_current(record, frequency, window_start, periods, capacitance):
    """Mean current into vatt over a window, from the means of its first and last period, and the
    phasors of bp and out over the window."""
    time, vatt = record.scale, record.real("vatt")
    period = 1 / frequency
    first = tone.resample(time, vatt, window_start, window_start + period, 64)[1].mean()
    end = window_start + periods * period
    last = tone.resample(time, vatt, end - period, end, 64)[1].mean()
    current = capacitance * (last - first) / ((periods - 1) * period)
    bp = tone.phasor(time, record.real("vbp"), frequency, window_start, periods)
    out = tone.phasor(time, record.real("vout"), frequency, window_start, periods)
    return current, bp, out


def block_parameters(code, neighbour=None, amplitude=0.1, calibration=False, report=None):
    """The model's parameters at the corner that signoff gives, from block runs.

    code is the code whose centre the tone sits at, neighbour a second code for the centre's step
    (code + 1, or code - 1 at the top). amplitude is the tone at the source that sets the levels
    of the multiplier's run. With calibration, the tone that leaks through cal_zero is measured
    as well. report, when given, is called with lines of text for stderr.
    """
    say = report or (lambda text: None)
    neighbour = (code + 1 if code < CODES - 1 else code - 1) if neighbour is None else neighbour
    levels, sweeps = channel_ac(sorted({code, neighbour}))
    say("levels: " + ", ".join(f"{key} {value:.4f} V" for key, value in levels.items()))

    # biquad in the channel
    fits = {}
    for each, record in sweeps.items():
        frequency = record.scale
        vi, vbp = record.complex("vi"), record.complex("vbp")
        centre = centres.sweep_centre(record.path)
        natural, quality, gain, excess, worst = fit_biquad(frequency, vbp / vi, centre)
        fits[each] = (centre, natural, quality, gain, excess)
        say(f"biquad code {each}: centre {centre / 1e6:.3f} MHz, natural {natural / 1e6:.3f} MHz, Q {quality:.4f}, "
            f"gain {gain:.4f}, excess pole {excess / 1e6:.1f} MHz, worst fit error {worst:.2%}")
    centre, natural, quality, gain, excess = fits[code]
    step = (fits[neighbour][1] - natural) / (neighbour - code)
    base = natural / step - code
    record = sweeps[code]
    at = np.argmin(np.abs(record.scale - centre))
    lp_ratio = float(abs(record.complex("vlp")[at] / record.complex("vbp")[at]))
    input_gain = float(abs(np.interp(centre, record.scale, np.abs(record.complex("vi") / record.complex("vin")))))
    admittance = np.interp(centre, record.scale, record.complex("iin").imag)
    input_cap = float(max(admittance / (2 * np.pi * centre), 0.0))

    # gm_cell unit
    unit = unit_run()
    unit_knee, unit_gm = fit_knee(unit.real("unit_drive"), unit.real("unit_current"))
    say(f"gm_cell: gm {unit_gm * 1e6:.2f} uS, tanh knee {unit_knee * 1e3:.1f} mV")

    # summer
    through, band, bp_sweep, through_off = summer_run(levels, centre)
    middle = ATT_POINTS.index(0.0)
    vi_lag = -float(np.angle(through[middle]))
    bp_lag = -float(np.angle(band[middle]))
    vi_pole = pole_for(vi_lag, centre)
    bp_pole = pole_for(bp_lag, centre)
    vi_along = np.real(through * np.exp(1j * vi_lag)) / (math.cos(vi_lag) if vi_lag > 1e-6 else 1.0)
    vi_fit = np.polyfit(np.array(ATT_POINTS), vi_along, 1)
    vi_gain, vi_slope = float(vi_fit[1]), float(vi_fit[0] / vi_fit[1])
    vi_off_step = float(abs(through_off) / abs(through[middle]) - 1)
    along = np.real(band * np.exp(1j * bp_lag)) / (math.cos(bp_lag) if bp_lag > 1e-6 else 1.0)
    bp_gain = tuple(float(c) for c in np.polyfit(np.array(ATT_POINTS), along, 3)[::-1])
    bp_knee, _ = fit_knee(*bp_sweep)
    say(f"summer: vi gain {abs(through[middle]):.4f} lag {math.degrees(vi_lag):.2f} deg, band-pass gain at vatt 0 "
        f"{abs(band[middle]):.4f} lag {math.degrees(bp_lag):.2f} deg, paths apart {math.degrees(bp_lag - vi_lag):.2f} deg")
    say("summer: band-pass gain against vatt " + ", ".join(
        f"{point:+.2f} V {value:.4f}" for point, value in zip(ATT_POINTS, along)))
    say(f"summer: vi gain against vatt {vi_slope:+.4f} /V, {vi_off_step:+.2%} with the notch off, "
        f"tanh knee of the band-pass path {bp_knee * 1e3:.0f} mV")

    # core, offsets and admittance
    dc = core_dc(levels)
    leakage = dc["y_low"]
    capacitance = dc["y_mid"] / (2 * np.pi * 1e6)
    say(f"core: vatt leakage {leakage * 1e9:.3f} nS, integrating capacitance {capacitance * 1e12:.4f} pF")

    # core, product at the tone
    bp_large = input_gain * amplitude * gain
    bp_small = bp_large / 5
    out_off = input_gain * amplitude * abs(np.mean(through))
    residue = 0.1 * bp_large
    segments, tran_record = core_transient(levels, centre, bp_large, bp_small, residue,
                                           (bp_large, out_off) if calibration else None)
    found = {name: segment_current(tran_record, centre, start, periods, capacitance)
             for name, start, periods in segments}
    matrix, currents = [], []
    for forward, back in (("in_phase", "in_phase_back"), ("quadrature", "quadrature_back")):
        (i1, b1, o1), (i2, b2, o2) = found[forward], found[back]
        product = (b1 * np.conj(o1) - b2 * np.conj(o2)) / 2
        # I = Re(c z) / 2 for a gain c that holds the pole: solve for Re c and Im c
        matrix.append([product.real / 2, -product.imag / 2])
        currents.append((i1 - i2) / 2)
    real, imaginary = np.linalg.solve(np.array(matrix), np.array(currents))
    gain_large = complex(real, imaginary)
    mult_lag = -math.atan2(gain_large.imag, gain_large.real)
    (i1, b1, o1), (i2, b2, o2) = found["small"], found["small_back"]
    small_current = (i1 - i2) / 2
    small_product = (b1 * np.conj(o1) - b2 * np.conj(o2)) / 2
    gain_small = small_current / (np.real(gain_large / abs(gain_large) * small_product) / 2)
    ratio = abs(gain_large) / gain_small
    mult_knee = fit_tanh_knee(ratio, abs(found["in_phase"][1]), abs(b1))
    conversion = gain_small / fundamental_ratio(abs(b1), mult_knee) / math.cos(mult_lag)
    mult_pole = pole_for(mult_lag, centre)
    say(f"multiplier: gain {conversion * 1e6:.1f} uA/V2 at small bp, {abs(gain_large) / math.cos(mult_lag) * 1e6:.1f} "
        f"at {abs(found['in_phase'][1]) * 1e3:.1f} mV, lag from bp to out {math.degrees(mult_lag):.2f} deg "
        f"at {centre / 1e6:.3f} MHz, tanh knee {mult_knee * 1e3:.0f} mV")
    leak = 0.0
    if calibration:
        (i1, b1, o1), (i2, _, _) = found["calibration"], found["calibration_quiet"]
        full = np.real(gain_large * b1 * np.conj(o1)) / 2
        leak = float((i1 - i2) / full)
        say(f"multiplier: product through cal_zero {leak:.4%} of the open product, "
            f"{(i1 - i2) / conversion * 1e6:.2f} mV2")

    offset = dc["i_run"] / conversion * 1e6
    offset_cal = dc["i_cal"] / conversion * 1e6
    steps = []
    for bit in range(6):
        change = dc[f"i_bit{bit}"] - dc["i_run"]
        steps.append((change if bit < 5 else -change) / conversion * 1e6)
    half = (dc["i_half"] - dc["i_run"]) / conversion * 1e6
    say(f"core: offset {offset:.2f} mV2 (cal_zero low) and {offset_cal:.2f} mV2 (high) at trim 100000; "
        "trim steps " + " ".join(f"{value:.2f}" for value in steps) + f" mV2, half cell {half:.2f} mV2")

    return Parameters(
        corner=os.environ["SIGNOFF_CORNER"], supply=float(os.environ["SIGNOFF_VDD"]),
        code=code, centre_hz=centre, input_gain=input_gain, input_cap_f=input_cap,
        centre_step_hz=step, base_units=base, quality=quality, centre_gain=gain, lp_ratio=lp_ratio,
        excess_pole_hz=excess, unit_knee_v=unit_knee,
        vi_gain=vi_gain, vi_slope=vi_slope, vi_off_step=vi_off_step, vi_pole_hz=vi_pole, bp_gain=bp_gain,
        bp_knee_v=bp_knee, bp_pole_hz=bp_pole, out_cm_v=levels["out_cm"],
        gain_ua_v2=conversion * 1e6, mult_knee_v=mult_knee, mult_pole_hz=mult_pole, leak=leak,
        offset_mv2=offset, offset_cal_mv2=offset_cal,
        int_cap_f=capacitance, leakage_ns=leakage * 1e9, att_cm_v=levels["att_cm"],
        trim_steps_mv2=tuple(steps), trim_half_mv2=half)
