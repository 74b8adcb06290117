#!/usr/bin/env python3
"""Trimmed hunpeak: calibration from power-up, then runs at the found code"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hunpeak.measure import MeasurementError, gain_at, harmonic_dbc, lowest_headroom, response, rising_edges, thd  # noqa: E402
from hunpeak.raw import RawFileError, axis, read_raw, trace  # noqa: E402

COSIM = ROOT / "build/cosim/sar_cal_cosim.spice"
REST = ROOT / "build/cosim/sar_cal_rest.spice"
CLOCK = 50e-9
RESET = 2.2e-6
CAL_STOP = 3.25e-6
THD_FREQUENCY = 150e6
THD_OUTPUT_PPD = 0.300
NOISE_FREQUENCY = 500e6
# Draws of the same sample agree to within solver tolerance, far below the mismatch spread
SAME_DRAW_MV = 0.3
# Replica step gain at its gates against the main stages' small-signal gain, centred over the
# five sign-off corners (extracted stages, no mismatch)
REPLICA_CORRECTION_DB = 0.10
# Charge division at the comparator, tt, from the sampler testbench
SAMPLER_DIVISION = 0.902
CODES = 32
COMPARATOR_VIEW = ["xdut.strobe", "xdut.xcore.xp", "xdut.xcore.xn", "xdut.xcore.refp", "xdut.xcore.refn"]
COLD = -40.0
HOT = 85.0
# Tail sinks by their drains; every source is at vss
TAILS = {f"xstage{stage}.xtail{side}": f"s{side}{stage}" for stage in (1, 2) for side in "ab"}
TAILS.update({f"xreplica.xtail{side}": f"xreplica.s{side}" for side in "ab"})


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def circuit(settings, logic, sources):
    """The deck's circuit: models, cells, the top level, the logic model and the testbench sources."""
    return "\n".join([
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f'.include "{ROOT / "spice/hunpeak.spice"}"',
        f'.include "{logic}"',
        ".param vref=0.9",
        sources.get("power_up", "vsupply supply 0 {vdd}"),
        "rsupply supply vdd 0.1",
        sources.get("reference", "vref_src vref_drive 0 {vref}"),
        "rref vref_drive vref 50",
        sources.get("clock", "vclk clk 0 0"),
        sources.get("reset", "vrst rst_n 0 {vdd}"),
        sources.get("mode", "vman man 0 0"),
        sources.get("code", "vcode4 mc4 0 0\nvcode3 mc3 0 0\nvcode2 mc2 0 0\nvcode1 mc1 0 0\nvcode0 mc0 0 0"),
        sources.get("input", "vin_p inp_drive 0 {vref}\nvin_n inn_drive 0 {vref}"),
        "rinp inp_drive inp 50 noisy=0",
        "rinn inn_drive inn 50 noisy=0",
        "xdut vdd 0 inp inn outp outn vref clk rst_n man mc4 mc3 mc2 mc1 mc0 done code4 code3 code2 code1 code0 hunpeak",
        "coutp outp 0 100f",
        "coutn outn 0 100f",
        # Start the set-reset latch cleared. At DC it can settle half way, which the
        # bridge reads as unknown, and the table at rest then drives every code line high.
        ".nodeset v(xdut.xcore.cmp)=0 v(xdut.xcore.cmpb)={vdd}",
    ])


def applied(name, vdd):
    """Lines that read the code that the sequencer drives at an operating point."""
    levels = [f"v(xdut.l_code{bit})" for bit in range(4, -1, -1)]
    code = " + ".join(f"{1 << bit} * ({level} gt {vdd / 2:g})" for bit, level in zip(range(4, -1, -1), levels))
    unknown = " + ".join(f"(abs({level} - {vdd / 2:g}) lt {0.4 * vdd:g})" for level in levels)
    return ["op", f"let applied_{name} = {code}", f"let unknown_{name} = {unknown}", f"print applied_{name} unknown_{name}"]


def check_applied(values, name, code):
    applied_code, unknown = need(values, f"applied_{name}", f"unknown_{name}")
    if unknown or int(round(applied_code)) != code:
        raise BenchError(f"the {name} run applied code {applied_code:g} with {unknown:g} unknown lines in place of code {code}")


def simulate(settings, name, body):
    """Run one deck in the run folder; return {name: value} of its printed figures."""
    folder = Path(settings["dir"])
    deck = folder / f"{name}.sp"
    deck.write_text(f"trimmed {name}\n{body}\n.end\n")
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|failed!?$", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({problems[:2] or done.returncode}); see {folder / (name + '.log')}")
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        values[match[1].lower()] = float(match[2])
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return [values[name] for name in names]


def code_alters(code, vdd):
    """Control lines that set the manual code pins to a code."""
    return [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]


def same_draw(figure, fingerprint, again, runs):
    """Print how far a run's bias lies from the calibration run's, and fail when it saw another draw."""
    difference = max(abs(a - b) for a, b in zip(fingerprint, again))
    print(f"{figure} = {difference:.4f}")
    if difference > SAME_DRAW_MV:
        raise BenchError(f"{runs} differs by {difference:.3f} mV, so they saw another mismatch draw")


def code_sources(code):
    return "\n".join(f"vcode{bit} mc{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4, -1, -1))


def calibrate(settings, record=False, name="calibrate", reference=None, first_ratio=False):
    """Calibrate from power-up in d_cosim; return the found code and the draw's fingerprint, and the ratio at the first decision if asked."""
    sources = {
        "power_up": "vsupply supply 0 pwl(0 0 0.2u {vdd})",
        "clock": f"vclk clk_drive 0 pulse(0 {{vdd}} {CLOCK / 2} 100p 100p {CLOCK / 2 - 100e-12} {CLOCK})\nrclk clk_drive clk 50",
        "reset": f"vrst rst_drive 0 pwl(0 0 {RESET} 0 {RESET + 100e-12} {{vdd}})\nrrst rst_drive rst_n 50",
    }
    if reference:
        sources["reference"] = reference
    saved = "v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.nbias) v(xdut.xcore.pbias)"
    if record:
        saved += " " + " ".join(f"v({node})" for node in COMPARATOR_VIEW)
    ratio_lines = ""
    if first_ratio:
        saved += " v(xdut.xcore.refp) v(xdut.xcore.refn) v(xdut.xcore.tapp) v(xdut.xcore.tapn) v(xdut.step) v(xdut.strobe)"
        ratio_lines = """let threshold = v(xdut.xcore.refp) - v(xdut.xcore.refn)
let replica_in = v(xdut.xcore.tapp) - v(xdut.xcore.tapn)
meas tran threshold_first find threshold when v(xdut.strobe)=0.9 rise=1
meas tran step_high find replica_in when v(xdut.strobe)=0.9 rise=1
meas tran step_low find replica_in when v(xdut.step)=0.9 rise=1
let ratio_first = threshold_first / (step_high - step_low)
print ratio_first"""
    body = circuit(settings, COSIM, sources) + f"""
.save {saved}
.control
tran 1n {CAL_STOP} 0 0.5n
{"write calibrate.raw" if record else ""}
let last = length(v(done)) - 1
let found_code = 16 * (v(code4)[last] gt 0.9) + 8 * (v(code3)[last] gt 0.9) + 4 * (v(code2)[last] gt 0.9) + 2 * (v(code1)[last] gt 0.9) + (v(code0)[last] gt 0.9)
let done_level = v(done)[last]
let nbias_mv = v(xdut.xcore.nbias)[last] * 1000
let pbias_mv = v(xdut.xcore.pbias)[last] * 1000
print found_code done_level nbias_mv pbias_mv
{ratio_lines}
.endc"""
    values = simulate(settings, name, body)
    code, done_level, nbias, pbias = need(values, "found_code", "done_level", "nbias_mv", "pbias_mv")
    if done_level < 0.5 * float(settings["vdd"]):
        raise BenchError("calibration did not raise done")
    if first_ratio:
        return int(round(code)), (nbias, pbias), need(values, "ratio_first")[0]
    return int(round(code)), (nbias, pbias)


def tail_names(prefix):
    """Names of the vectors that hold every tail sink's drain in mV."""
    return [f"{prefix}_{index}_mv" for index in range(len(TAILS))]


def tail_lines(prefix):
    """Control lines that read every tail sink's drain in mV at the last operating point."""
    return [f"let {name} = v(xdut.xcore.{node}) * 1000" for name, node in zip(tail_names(prefix), TAILS.values())]


def tail_volts(values, prefix):
    """Every tail sink's drain in V, from the printed vectors of tail_lines."""
    return {sink: volts / 1e3 for sink, volts in zip(TAILS, need(values, *tail_names(prefix)))}


def other_temperatures(temperature):
    """The ends of the temperature range other than the corner's own."""
    return [end for end in (COLD, HOT) if abs(end - temperature) > 1e-6]


def far_name(temperature):
    return f"frozen_{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def frozen(settings, code):
    """Operating point, AC, noise, trim span and the far temperatures at the frozen code."""
    sources = {
        "mode": "vman man 0 {vdd}",
        "code": code_sources(code),
        "input": "vdiff diff 0 dc 0 ac 1\nein_p inp_drive cm diff 0 0.5\nein_n inn_drive cm diff 0 -0.5\nvcm cm 0 {vref}",
    }
    vdd = float(settings["vdd"])
    temperature = float(settings["temp"])
    drains = "\n".join(tail_lines("tail"))
    tails = " ".join(tail_names("tail"))

    # Step the code at the corner's temperature, then move only the temperature
    # option temp moves every device without a new parse, so the draw stays; the bias is read back at the end to show it.
    span = applied("found", vdd)
    for name, span_code in (("span_low", 0), ("span_high", CODES - 1)):
        span += code_alters(span_code, vdd)
        span += applied(name, vdd)
        span += ["ac dec 10 10meg 1g", "let first = v(xdut.xcore.midp) - v(xdut.xcore.midn)", f"write {name}.raw first"]
    span += code_alters(code, vdd)
    drift = []
    for other in other_temperatures(temperature):
        far_tails = " ".join(tail_names(f"{far_name(other)}_tail"))
        drift += [f"option temp = {other:g}"] + applied(far_name(other), vdd) + tail_lines(f"{far_name(other)}_tail")
        drift += [f"print {far_tails}", "ac dec 40 10meg 30g", "let chain = v(outp) - v(outn)", f"write {far_name(other)}.raw chain"]
    drift += [f"option temp = {temperature:g}", "op", "let nbias_back_mv = v(xdut.xcore.nbias) * 1000",
              "let pbias_back_mv = v(xdut.xcore.pbias) * 1000", "print nbias_back_mv pbias_back_mv"]
    steps = "\n".join(span + drift)

    body = circuit(settings, REST, sources) + f"""
.options sparse
.control
op
let nbias_mv = v(xdut.xcore.nbias) * 1000
let pbias_mv = v(xdut.xcore.pbias) * 1000
{drains}
print nbias_mv pbias_mv {tails}
ac dec 40 10meg 30g
let chain = v(outp) - v(outn)
let first = v(xdut.xcore.midp) - v(xdut.xcore.midn)
write frozen_ac.raw chain first
noise v(outp, outn) vdiff dec 10 400meg 600meg
setplot noise1
write frozen_noise.raw inoise_spectrum
{steps}
.endc"""
    values = simulate(settings, "frozen", body)
    folder = Path(settings["dir"])
    for name, expected in [("found", code), ("span_low", 0), ("span_high", 31)] + [(far_name(other), code) for other in other_temperatures(temperature)]:
        check_applied(values, name, expected)

    # Check that ngspice moved the circuit's temperature
    seen = {float(match) for match in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", (folder / "frozen.log").read_text())}
    for other in other_temperatures(temperature):
        if not any(abs(other - value) < 1e-6 for value in seen):
            raise BenchError(f"the frozen run never analysed at {other:g} C; it saw {sorted(seen)}")

    traces = read_raw(folder / "frozen_ac.raw")
    freq = axis(traces)
    result = {"values": values}
    result["gain_db"], result["bandwidth"], result["peaking"] = response(freq, trace(traces, "chain"))
    result["first_db"], _, _ = response(freq, trace(traces, "first"))
    result["at_thd"] = np.interp(np.log10(THD_FREQUENCY), np.log10(freq), np.abs(trace(traces, "chain")))
    noise = read_raw(folder / "frozen_noise.raw")
    result["density"] = np.interp(NOISE_FREQUENCY, axis(noise), np.real(trace(noise, "inoise_spectrum")))
    result["tails"] = tail_volts(values, "tail")
    for name in ("span_low", "span_high"):
        traces = read_raw(folder / f"{name}.raw")
        result[name] = gain_at(axis(traces), trace(traces, "first"))
    result["far"], result["far_response"] = {}, {}
    for other in other_temperatures(temperature):
        traces = read_raw(folder / f"{far_name(other)}.raw")
        result["far"][other], bandwidth, peaking = response(axis(traces), trace(traces, "chain"))
        result["far_response"][other] = {"bandwidth": bandwidth, "peaking": peaking,
                                          "tails": tail_volts(values, f"{far_name(other)}_tail")}
    return result


def distortion(settings, code, gain_at_thd, name="distortion", cm_offset=0.0):
    """THD, second and third harmonic at 300 mVppd out and 150 MHz, with the input CM moved from vref if asked."""
    amplitude = THD_OUTPUT_PPD / gain_at_thd / 2
    period = 1 / THD_FREQUENCY
    sources = {
        "mode": "vman man 0 {vdd}",
        "code": code_sources(code),
        "input": (f"vin_p inp_drive 0 sin({{vref{cm_offset:+g}}} {amplitude / 2:.6g} {THD_FREQUENCY:.6g})\n"
                  f"vin_n inn_drive 0 sin({{vref{cm_offset:+g}}} {-amplitude / 2:.6g} {THD_FREQUENCY:.6g})"),
    }
    body = circuit(settings, REST, sources) + f"""
.save v(outp) v(outn)
.control
tran {period / 200:.4g} {14 * period:.6g} 0 {period / 200:.4g}
let vod = v(outp) - v(outn)
write {name}.raw vod
.endc"""
    simulate(settings, name, body)
    traces = read_raw(Path(settings["dir"]) / f"{name}.raw")
    time, output = axis(traces), np.real(trace(traces, "vod"))
    swing = output[time > 4 * period].max() - output[time > 4 * period].min()
    return thd(time, output, THD_FREQUENCY, periods=10), harmonic_dbc(time, output, THD_FREQUENCY, periods=10), swing


def step_fixture(settings, half=True):
    """A copy of the table at rest in which zero follows rst_n low and step follows the clock pin, and half is off if asked."""
    table = REST.read_text()
    match = re.search(r'table_values="([01]+)"', table)
    if not match or len(match[1]) != 5120:
        raise BenchError(f"{REST} holds no table of 5120 entries")
    rows = [list(match[1][index * 512:(index + 1) * 512]) for index in range(10)]

    # Hold the rest outputs through rst_n low, so that rst_n only zeroes the replica
    for row in rows:
        for index in range(512):
            row[index] = row[index | 2]
    rows[7] = ["0" if index & 2 else "1" for index in range(512)]
    rows[6] = ["1" if index & 1 else "0" for index in range(512)]
    name = "sar_cal_step_fixture.spice"
    if not half:
        rows[5] = ["0"] * 512
        name = "sar_cal_step_half_off_fixture.spice"
    fixture = Path(settings["dir"]) / name
    fixture.write_text(f"* zero follows rst_n low and step follows clk{'' if half else ', half off'}, a testbench fixture made from the table at rest\n"
                       + table.replace(match[1], "".join("".join(row) for row in rows)))
    return fixture


def step_gain(low_in, low_out, high_in, high_out):
    step_in = (high_in - low_in) * 1e3
    if step_in < 50:
        raise BenchError(f"the replica's input step is {step_in:.1f} mV; the step did not follow the fixture")
    return (high_out - low_out) / (high_in - low_in)


def pulses(times, start, stop, high):
    """PWL points of a level that is high from start to stop in every trial."""
    points = []
    for begin in times:
        points += [(begin + start, 0), (begin + start + 100e-12, high), (begin + stop, high), (begin + stop + 100e-12, 0)]
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def step_trials(settings, codes, half=True):
    """The replica's gain across the step, one trial a code, from the taps and from its gates, with the division between them."""
    vdd = float(settings["vdd"])
    times = [index * 3 * CLOCK for index in range(len(codes))]
    code_lines = []
    for bit in range(4, -1, -1):
        points = []
        for begin, code in zip(times, codes):
            level = vdd if code >> bit & 1 else 0
            points += [(begin, level), (begin + 3 * CLOCK - 100e-12, level)]
        code_lines.append(f"vcode{bit} mc{bit} 0 pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")")

    # Zero the replica in the first clock, hold the low step in the second and raise it in the third
    sources = {
        "mode": "vman man 0 {vdd}",
        "code": "\n".join(code_lines),
        "reset": f"vrst rst_n 0 pwl(0 0 {pulses(times, CLOCK, 3 * CLOCK - 200e-12, vdd)})",
        "clock": f"vclk clk 0 pwl(0 0 {pulses(times, 2 * CLOCK, 3 * CLOCK - 200e-12, vdd)})",
    }
    measures = []
    for index, begin in enumerate(times):
        for name, moment in (("low", begin + 2 * CLOCK - 1e-9), ("high", begin + 2.5 * CLOCK - 0.5e-9)):
            measures += [f"meas tran {name}_in_{index} find tap at={moment:.6g}",
                         f"meas tran {name}_gate_{index} find gate at={moment:.6g}",
                         f"meas tran {name}_out_{index} find out at={moment:.6g}"]
    body = circuit(settings, step_fixture(settings, half), sources) + f"""
.save v(xdut.xcore.tapp) v(xdut.xcore.tapn) v(xdut.xcore.rinp) v(xdut.xcore.rinn) v(xdut.xcore.repp) v(xdut.xcore.repn) v(xdut.half)
.control
tran 0.2n {times[-1] + 3 * CLOCK:.6g} 0 0.2n
let tap = v(xdut.xcore.tapp) - v(xdut.xcore.tapn)
let gate = v(xdut.xcore.rinp) - v(xdut.xcore.rinn)
let out = v(xdut.xcore.repp) - v(xdut.xcore.repn)
let half_level = v(xdut.half)[length(v(xdut.half)) - 1]
print half_level
""" + "\n".join(measures) + "\n.endc"
    values = simulate(settings, "replica_step" if len(codes) == 1 else "rounding_sweep", body)
    half_level = need(values, "half_level")[0]
    if not half and half_level > 0.1 * vdd:
        raise BenchError(f"half reads {half_level:.3f} V in the sweep, so the fixture did not hold it off")
    gains, gate_gains, steps, divisions = [], [], [], []
    for index in range(len(codes)):
        low_in, low_gate, low_out, high_in, high_gate, high_out = need(
            values, *(f"{level}_{name}_{index}" for level in ("low", "high") for name in ("in", "gate", "out")))
        gains.append(step_gain(low_in, low_out, high_in, high_out))
        gate_gains.append((high_out - low_out) / (high_gate - low_gate))
        steps.append(high_in - low_in)
        divisions.append((high_gate - low_gate) / (high_in - low_in))
    return gains, gate_gains, steps, divisions


def replica_step(settings, code):
    """The replica's gain across the step from the taps and at its gates, at the found code; the coupling division is printed apart."""
    gains, gate_gains, _, divisions = step_trials(settings, [code])
    print(f"coupling_division = {divisions[0]:.4f}")
    return gains[0], gate_gains[0]


def rounding_sweep(settings):
    """The replica's step gain at every code with half off, and the target that the ladder sets."""
    sources = {"mode": "vman man 0 {vdd}", "code": code_sources(0)}
    body = circuit(settings, REST, sources) + """
.control
op
let threshold = v(xdut.xcore.refp) - v(xdut.xcore.refn)
print threshold
.endc"""
    threshold = need(simulate(settings, "rounding_threshold", body), "threshold")[0]
    gains, _, steps, _ = step_trials(settings, list(range(CODES)), half=False)
    step = float(np.mean(steps))
    return gains, threshold, step, threshold / (step * SAMPLER_DIVISION)


def trials(settings, code):
    """What the comparator saw at each decision of the calibration run."""
    traces = read_raw(Path(settings["dir"]) / "calibrate.raw")
    time = axis(traces)

    def level(node):
        return np.real(trace(traces, f"v({node})"))

    edges = rising_edges(time, level("xdut.strobe"), 0.5 * float(settings["vdd"]))
    if len(edges) != 5:
        raise BenchError(f"the calibration run strobed the comparator {len(edges)} times, not 5")
    seen = []
    for index, edge in enumerate(edges):
        # Sample just before the strobe, while the sampling nodes still hold the replica's change
        moment = edge - 0.2e-9
        sampled = np.interp(moment, time, level("xdut.xcore.xp") - level("xdut.xcore.xn"))
        threshold = np.interp(moment, time, level("xdut.xcore.refp") - level("xdut.xcore.refn"))
        bit = 4 - index
        trial = (code >> (bit + 1) << (bit + 1)) | 1 << bit
        seen.append((trial, sampled, threshold, code >> bit & 1))
    return seen


def record_sweep(settings, code, found_gain):
    """Write the rounding sweep and the decisions of the calibration run into the run folder."""
    gains, threshold, step, target = rounding_sweep(settings)
    table = Path(settings["dir"]) / "rounding.csv"
    with table.open("w") as out:
        out.write("code,half,gain\n")
        out.writelines(f"{index},0,{gain:.6f}\n" for index, gain in enumerate(gains))
        out.write(f"{code},1,{found_gain:.6f}\n")
        out.write(f"threshold,,{threshold:.6f}\nstep,,{step:.6f}\ntarget,,{target:.6f}\n")
    print(f"wrote {table}")
    table = Path(settings["dir"]) / "decisions.csv"
    with table.open("w") as out:
        out.write("trial,sampled,threshold,kept\n")
        out.writelines(f"{trial},{sampled:.6f},{level:.6f},{kept}\n" for trial, sampled, level, kept in trials(settings, code))
    print(f"wrote {table}")
    print(f"rounding_target_db = {20 * np.log10(target):.3f}")


def main():
    try:
        settings = environment()
        for path in (COSIM, REST):
            if not path.is_file():
                raise BenchError(f"{path} is missing; run make cosim")
        sweep = os.environ.get("HUNPEAK_SWEEP") == "rounding"
        code, fingerprint = calibrate(settings, record=sweep)
        print(f"found_code = {code}")
        result = frozen(settings, code)
        values = result["values"]
        same_draw("draw_difference_mv", fingerprint, need(values, "nbias_mv", "pbias_mv"),
                  "the frozen runs' bias against the calibration run's")
        same_draw("drift_draw_difference_mv", fingerprint, need(values, "nbias_back_mv", "pbias_back_mv"),
                  "the bias back at the calibration temperature after the far temperatures")
        gain_db, first_db = result["gain_db"], result["first_db"]
        print(f"gain_db = {gain_db:.3f}")
        print(f"stage1_db = {first_db:.3f}")
        print(f"bw_ghz = {result['bandwidth'] / 1e9:.4f}")
        print(f"peaking_db = {result['peaking']:.3f}")
        print(f"noise_nv = {result['density'] * 1e9:.3f}")
        sink, lowest = lowest_headroom(result["tails"])
        print(f"lowest tail sink: {sink}")
        print(f"tail_vds_mv = {lowest * 1e3:.1f}")
        print(f"span_low = {10 ** ((result['span_low'] - first_db) / 20):.4f}")
        print(f"span_high = {10 ** ((result['span_high'] - first_db) / 20):.4f}")
        temperature = float(settings["temp"])
        by_temperature = {temperature: gain_db}
        for other, far_db in result["far"].items():
            far = result["far_response"][other]
            print(f"at {other:g} C, calibrated at {temperature:g} C")
            print(f"gain_drift_db = {far_db:.3f}")
            print(f"bw_drift_ghz = {far['bandwidth'] / 1e9:.4f}")
            print(f"peaking_drift_db = {far['peaking']:.3f}")
            sink, lowest = lowest_headroom(far["tails"])
            print(f"lowest tail sink at {other:g} C: {sink}")
            print(f"tail_drift_mv = {lowest * 1e3:.1f}")
            by_temperature[other] = far_db
        print(f"drift_db = {by_temperature[HOT] - by_temperature[COLD]:.3f}")
        found_gain, gate_gain = replica_step(settings, code)
        replica_db = 20 * np.log10(gate_gain)
        print(f"replica_step_db = {replica_db:.3f}")
        print(f"replica_vs_main_db = {replica_db - REPLICA_CORRECTION_DB - gain_db / 2:.3f}")
        if sweep:
            record_sweep(settings, code, found_gain)
        distortion_dbc, (second, third), swing = distortion(settings, code, result["at_thd"])
        print(f"thd_swing_mvppd = {swing * 1e3:.1f}")
        print(f"thd_dbc = {distortion_dbc:.2f}")
        print(f"h2_dbc = {second:.2f}")
        print(f"h3_dbc = {third:.2f}")
    except (BenchError, RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
