#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model fitted to them, one whole-receiver run."""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lockin import decks, demod, gain_search, model  # noqa: E402

REF_HZ = float(os.environ.get("SIGNOFF_TONE_HZ", gain_search.TONE_HZ))
DC_A = gain_search.DC_A
TONE_A = 1e-6
FULL_SCALE_A = 5e-6
STOP_S = 0.150
SETTLE_S = 0.070
# the tone run of the gain check ends where the receiver bench reads its output; the records' runs
# keep 150 ms, as the 100 Hz one needs
TONE_STOP_S = 0.110
MAX_STEP_S = 20e-6 * gain_search.TONE_HZ / REF_HZ
DRIFT_TEMPS = (-20.0, 27.0, 85.0)
RECORD_TONES_HZ = np.geomspace(100, 2000, 14)
RECORD_TEMPS = np.arange(-20, 86, 5)
LINEARITY_TONES_A = np.linspace(0.25e-6, FULL_SCALE_A, 20)
UNIT_SWEEP_V = 0.7
FILTER_SWEEP_V = 0.35
# The filter's DC transfer is read from a staircase from -FILTER_SWEEP_V to +FILTER_SWEEP_V in
# FILTER_LEVELS steps, FILTER_HOLD_S a level: its poles settle with a time constant of at most 10 ms
# (f0 24 Hz, Q 0.72 at ss_cold), so a level holds 6 of them. One direction throughout, so that the
# little each level lags behind is the same everywhere and does not bend the transfer. A DC sweep
# needed gmin stepping at every point (about 200 CPU s a corner).
FILTER_LEVELS = 70
FILTER_HOLD_S = 0.060
FILTER_RAMP_S = 1e-3
TIA_SWEEP_A = 6e-6
# make model asks for the records' own transistor runs; CI runs the 1 uA one alone
RECORDS = os.environ.get("SIGNOFF_RECORDS", "0") not in ("", "0")

CORE_LOADS = """\
* mixer with the straight path on, filter at its centre code
rref_hold vdd ref 1k
xmixer vdd 0 ref tia_p tia_n mix_p mix_n mixer
xlpf vdd 0 mix_p mix_n out_p out_n mid_p mid_n mid_p mid_n out_p out_n vcm ib_lpf fd0 fd1 fd2 fd3 fd4 fd_half lpf
* comparator tail diodes on ib_cmp
xdcmp1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdcmp2 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_tia_p tia_p 0 40f
cw_tia_n tia_n 0 40f
cw_mix_p mix_p 0 30f
cw_mix_n mix_n 0 30f
cw_vcm vcm 0 60f
"""
CORE_FIXTURE = ("xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias\n"
                "xcore vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo\n"
                "+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core\n" + CORE_LOADS)

CONTROL_HEAD = decks.WRDATA_HEAD


def filter_inputs(prefix="fd"):
    return decks.code_sources(prefix, 16, [f"{prefix}{bit}" for bit in range(5)]) + \
        decks.logic_source(f"{prefix}h", f"{prefix}_half", 0)


TIA_NODES = ("cmc", "cmd", "cms", "cs1", "cs2", "ctail", "tail", "x_p", "x_n", "z_p", "z_n",
             "r1_p", "r2_p", "r3_p", "r4_p", "r5_p", "r1_n", "r2_n", "r3_n", "r4_n", "r5_n",
             "trim0_b", "trim1_b", "trim2_b", "trim3_b", "trim4_b")
PORT_NODES = ("in_p", "in_n", "tia_p", "tia_n")
BIAS_NODES = ("ib_tia", "ib_servo", "ib_lpf", "ib_cmp")


def core_node(sign, node):
    """A TIA node inside the core, as the extraction (flat, xtia_ prefix) or the schematic names it."""
    if "xtia_x_p" in sign.netlist.read_text():
        return f"xcore.xtia_{node}"
    return f"xcore.xtia.{node}"


def core_deck(sign, code):
    """Core transimpedance over frequency, loaded by the mixer and filter, and its noise."""
    deck = decks.preamble(sign, "* model: core")
    deck += "vdd vdd 0 {vdd}\n"
    deck += decks.PHOTODIODE.format(idc=DC_A, stimulus="ac 1")
    deck += decks.code_sources("gt", code, [f"gain_trim{bit}" for bit in range(5)])
    deck += filter_inputs()
    deck += CORE_FIXTURE
    control = [".control"] + CONTROL_HEAD + [
        "op",
        'echo "core tia_dc $&v(tia_p) $&v(tia_n)"',
    ] + [f'echo "bias {node} $&v({node})"' for node in BIAS_NODES] + [
        f'echo "node {node} $&v({node})"' for node in PORT_NODES] + [
        f'echo "node {node} $&v({core_node(sign, node)})"' for node in TIA_NODES] + [
        "ac dec 20 0.05 1meg",
        "let z_re = real(v(tia_p) - v(tia_n))", "let z_im = imag(v(tia_p) - v(tia_n))",
        "wrdata core_ac.txt z_re z_im",
    ]
    # every device's spectrum goes to the rawfile, for the shares by block
    control += [
        "set sqrnoise",
        "noise v(tia_p,tia_n) ipd dec 10 10 100k 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
    ]
    control += [".endc", ".end", ""]
    return deck + "\n".join(control)


# The filter deck takes the long transients' solver (see lockin/decks.py), with the same figures.
# The mixer deck keeps Sparse: with KLU its fitted rise time moved from 2.98 to 2.75 ns at tt.
KLU = ".option klu\n"


def biased(sign, title):
    """A deck's opening: the corner, the supply and the bias block with its outputs by name."""
    return (decks.preamble(sign, title) + "vdd vdd 0 {vdd}\n"
            + "xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias\n")


def tia_deck(sign, code, temp, sweep, working_point):
    """The TIA alone: its transimpedance at the tone and, at the corner, its DC transfer.

    The servo holds the photodiode's DC, so none reaches the TIA. Without the servo's sources on
    its inputs the TIA has a second DC state, with inputs and outputs at 0 V and the input pair off
    (found at ff_hot and ss_cold), so the solution is started from the core's own operating point
    and each sweep runs out from zero.
    """
    deck = decks.preamble(sign, f"* model: TIA at {temp:g} C", temp=temp)
    deck += f".include {decks.ROOT / 'spice' / 'tia.spice'}\n"
    deck += "vdd vdd 0 {vdd}\n"
    deck += "xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias\n"
    deck += "iin in_n in_p dc 0 ac 1\nrpd in_p in_n 100meg\n"
    deck += decks.code_sources("gt", code, [f"gain_trim{bit}" for bit in range(5)])
    deck += ("xtia vdd 0 in_p in_n tia_p tia_n tia_p tia_n vcm ib_tia"
             " gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 tia\n")
    deck += ".nodeset " + " ".join(
        f"v({node if node in PORT_NODES else 'xtia.' + node})={value:.6g}"
        for node, value in working_point.items()) + "\n"
    control = [".control"] + CONTROL_HEAD + [
        "op", 'echo "tia inputs $&v(in_p) $&v(in_n)"',
        f"ac lin 1 {REF_HZ:g} {REF_HZ:g}",
        "let z = abs(v(tia_p) - v(tia_n))", 'echo "tia z $&z"']
    if sweep:
        step = TIA_SWEEP_A / 24
        control += [f"dc iin 0 {TIA_SWEEP_A} {step}",
                    "let vtia = v(tia_p) - v(tia_n)", "wrdata tia_up.txt vtia",
                    f"dc iin 0 {-TIA_SWEEP_A} {-step}",
                    "let vtia = v(tia_p) - v(tia_n)", "wrdata tia_down.txt vtia"]
    control += [".endc", ".end", ""]
    return deck + "\n".join(control)


# Model noise, block by block. Each run keeps the core's working point and counts the noise of its
# own block's devices only, so that no device is counted twice; all of them are read at NOISE_HZ.
NOISE_HZ = 1000.0
LOAD_NAMES = ("xdcmp", "rpd", "rsa", "rsk", "rgt")

# The TIA run takes capacitors for the mixer and filter. With the real blocks, whose noise reached
# the input at 0.013 pA/rtHz, each of its four operating points needed gmin stepping, and the run took
# 14 to 43 CPU-s a corner against 0.3 s; the TIA's transimpedance moved by less than 0.001%.
TIA_NOISE_LOADS = """\
* mixer switches and filter input gates, comparator tail diodes on ib_cmp
cload_p tia_p 0 12p
cload_n tia_n 0 12p
xdcmp1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdcmp2 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_vcm vcm 0 60f
"""


def noise_probe(name, node):
    """An AC current into node, off until the control block turns it on."""
    return f"i{name} 0 {node} dc 0 ac 0\n"


def ac_point(label, expression):
    """An AC run at NOISE_HZ that echoes the real and imaginary part of expression."""
    return [f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
            f"let point_re = real({expression})", f"let point_im = imag({expression})",
            f'echo "{label} $&point_re $&point_im"']


def noise_point(output, source, name):
    """A noise analysis at NOISE_HZ, every device's share kept in name.raw."""
    # with one frequency the spectral plot is the current one, so no plot is named
    return ["set sqrnoise", f"noise {output} {source} lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
            "set filetype=ascii", f"write {name}.raw"]


def servo_noise_deck(sign, working_point, bias_levels, rf_ohm):
    """The servo alone with its inputs held at the core's working voltages.

    A noiseless stand-in for the TIA drives each sense input to where the feedback resistor would put
    the TIA output (fb_n faces in_p), from the current in the holding source, so the integrator
    closes its DC loop at the core's state. The output is half the difference of the held
    currents, which reads 1 A for a photodiode current of 1 A.
    """
    deck = biased(sign, "* model: servo noise")
    deck += f".include {decks.ROOT / 'spice' / 'servo.spice'}\n"
    deck += "".join(f"vhold_{node} {node} 0 dc {bias_levels[node]:.6g}\n" for node in ("ib_tia", "ib_lpf", "ib_cmp"))
    deck += f"vhold_p in_p 0 dc {working_point['in_p']:.6g}\nvhold_n in_n 0 dc {working_point['in_n']:.6g}\n"
    deck += f"iprobe_pd in_n in_p dc {DC_A:g} ac 1\n"
    deck += noise_probe("probe_bias", "ib_servo")
    deck += f"hsense_n sense_n in_p vhold_p {-rf_ohm:.6g}\nhsense_p sense_p in_n vhold_n {-rf_ohm:.6g}\n"
    deck += "hout_p out mid vhold_p 0.5\nhout_n mid 0 vhold_n -0.5\n"
    deck += "xservo vdd 0 in_p in_n sense_p sense_n ib_servo servo\n"
    return deck + block_noise_control(
        "servo", ['echo "servo held $&i(vhold_p) $&i(vhold_n)"', 'echo "servo sense $&v(sense_p) $&v(sense_n)"'],
        "v(out)", "v(out)", "iprobe_pd")


def block_noise_control(label, echoes, output, difference, source):
    """Operating point, the noise of output with source as input, then the transfers to difference
    from source and from the bias probe."""
    control = [".control"] + CONTROL_HEAD + ["op"] + echoes
    control += noise_point(output, source, f"{label}_noise") + ac_point(f"{label} probe_pd", difference)
    control += [f"alter @{source}[acmag] = 0", "alter @iprobe_bias[acmag] = 1"]
    control += ac_point(f"{label} probe_bias", difference) + [".endc", ".end", ""]
    return "\n".join(control)


def tia_noise_deck(sign, code, working_point, bias_levels, servo_a):
    """The TIA alone with the photodiode model, loaded as the gain search loads it.

    Ideal DC sources put the servo's currents (servo_a, into in_p and in_n, from the servo run) on the
    inputs, so the lift current through the feedback resistors is the core's.
    """
    deck = biased(sign, "* model: TIA noise")
    deck += f".include {decks.ROOT / 'spice' / 'tia.spice'}\n"
    deck += decks.PHOTODIODE.format(idc=DC_A, stimulus="ac 1")
    deck += f"iservo_p 0 in_p dc {servo_a[0]:.6g}\niservo_n 0 in_n dc {servo_a[1]:.6g}\n"
    deck += f"vhold_ib_servo ib_servo 0 dc {bias_levels['ib_servo']:.6g}\n"
    deck += noise_probe("probe_bias", "ib_tia")
    deck += decks.code_sources("gt", code, [f"gain_trim{bit}" for bit in range(5)])
    deck += ("xtia vdd 0 in_p in_n tia_p tia_n tia_p tia_n vcm ib_tia"
             " gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 tia\n")
    deck += TIA_NOISE_LOADS
    deck += ".nodeset " + " ".join(
        f"v({node if node in PORT_NODES else 'xtia.' + node})={value:.6g}"
        for node, value in working_point.items()) + "\n"
    return deck + block_noise_control(
        "tia", ['echo "tia inputs $&v(in_p) $&v(in_n)"', 'echo "tia outputs $&v(tia_p) $&v(tia_n)"'],
        "v(tia_p,tia_n)", "v(tia_p) - v(tia_n)", "ipd")


def bias_noise_deck(sign, bias_levels, transfers):
    """The bias alone with its outputs held at the core's working voltages.

    The held currents of ib_servo and ib_tia, each times its path's transfer to the input
    (transfers, A/A), add into one output, so that their shared noise adds as it does in the core.
    vcm reaches the TIA in common mode only, and ib_lpf and ib_cmp feed the loads, so those paths
    are left out.
    """
    deck = biased(sign, "* model: bias noise")
    deck += "".join(f"vhold_{node} {node} 0 dc {bias_levels[node]:.6g}\n" for node in BIAS_NODES)
    # .noise needs an input with an AC value; its inoise is not used
    deck += "vnoise_input noise_input 0 dc 0 ac 1\n"
    deck += (f"hout_servo out mid vhold_ib_servo {transfers['ib_servo']:.6g}\n"
             f"hout_tia mid 0 vhold_ib_tia {transfers['ib_tia']:.6g}\n")
    control = [".control"] + CONTROL_HEAD + ["op"] + noise_point("v(out)", "vnoise_input", "bias_noise") + [
        ".endc", ".end", ""]
    return deck + "\n".join(control)


def unit_deck(sign):
    """One filter unit's DC transfer with its outputs held at vcm."""
    deck = biased(sign, "* model: filter unit DC transfer")
    deck += "xunit_bias vdd 0 ib_lpf vbp vbnc vbpc lpf_bias\n"
    # a buffered copy of vcm holds the outputs, so the unit's common-mode current does not pull the bias
    deck += "ecm vcm_copy 0 vcm 0 1\n"
    deck += "vdiff vdiff 0 0\nein_p in_p vcm_copy vdiff 0 0.5\nein_n in_n vcm_copy vdiff 0 -0.5\n"
    deck += "vout_p out_p vcm_copy 0\nvout_n out_n vcm_copy 0\n"
    deck += "xunit vdd 0 in_p in_n out_p out_n vcm out_p out_n trim_p trim_n ib_lpf vbp vbnc vbpc lpf_ota\n"
    deck += "\n".join([".control"] + CONTROL_HEAD + [
        f"dc vdiff {-UNIT_SWEEP_V} {UNIT_SWEEP_V} {UNIT_SWEEP_V / 70}",
        # current out of the unit into out_p, less that into out_n
        "let iout = (i(vout_p) - i(vout_n)) / 2",
        "wrdata unit_dc.txt iout",
        ".endc", ".end", ""])
    return deck


def staircase():
    """PWL points of the filter's input staircase: level k from k x hold, after a ramp of FILTER_RAMP_S."""
    step = 2 * FILTER_SWEEP_V / FILTER_LEVELS
    points = [(0.0, -FILTER_SWEEP_V)]
    for level in range(1, FILTER_LEVELS + 1):
        start = level * FILTER_HOLD_S
        below = -FILTER_SWEEP_V + (level - 1) * step
        points += [(start, below), (start + FILTER_RAMP_S, below + step)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def staircase_levels(path):
    """The filter's settled levels from the staircase run: input, output and output CM at the end of
    each hold."""
    data = read_columns(path, ["time", "vin", "vout", "vcm_out"])
    ends = (np.arange(FILTER_LEVELS + 1) + 1) * FILTER_HOLD_S - FILTER_RAMP_S / 2
    if data["time"][-1] < ends[-1]:
        raise decks.BenchError(f"{path}: the staircase stops at {data['time'][-1]:.4g} s")
    return {key: np.interp(ends, data["time"], data[key]) for key in ("vin", "vout", "vcm_out")}


def filter_deck(sign):
    """The whole filter: DC gain, offset, one DAC step, response and input capacitance."""
    deck = biased(sign, "* model: filter")
    deck += KLU
    # the input is the AC source plus the staircase, which estair leaves out of the other analyses
    deck += "vdiff vdiff vstair 0 ac 1\nestair vstair 0 stair 0 0\n"
    deck += f"vst stair 0 pwl({staircase()})\n"
    deck += "ediff_p fin_pd vcm vdiff 0 0.5\nediff_n fin_nd vcm vdiff 0 -0.5\n"
    deck += "rfin_p fin_pd fin_p 10k\nrfin_n fin_nd fin_n 10k\n"
    deck += ("xlpf vdd 0 fin_p fin_n fout_p fout_n fmid_p fmid_n fmid_p fmid_n fout_p fout_n vcm ib_lpf fd0 fd1 fd2 fd3 fd4 fd_half lpf\n"
             "cload_p fout_p 0 6p\ncload_n fout_n 0 6p\n")
    deck += filter_inputs()
    stop = (FILTER_LEVELS + 1) * FILTER_HOLD_S
    control = [".control"] + CONTROL_HEAD + [
        "op", 'echo "filter offset $&v(fout_p) $&v(fout_n)"',
        "alter @estair[gain] = 1",
        f"tran {FILTER_RAMP_S:g} {stop:g} 0 {FILTER_RAMP_S:g}",
        "let vin = v(vdiff)", "let vout = v(fout_p) - v(fout_n)",
        "let vcm_out = (v(fout_p) + v(fout_n)) / 2 - v(vcm)",
        "wrdata filter_dc.txt vin vout vcm_out"]
    control += ["alter @estair[gain] = 0",
        "ac dec 20 0.5 2k",
        "let h_re = real(v(fout_p) - v(fout_n))", "let h_im = imag(v(fout_p) - v(fout_n))",
        "wrdata filter_ac.txt h_re h_im",
        "ac lin 1 1k 1k",
        "let c_in = imag((v(fin_pd) - v(fin_p)) / 10k / v(fin_p)) / (2 * pi * 1k)",
        'echo "filter c_in $&c_in"',
        f"alter vfd0 dc = {sign.vdd}",
        "op", 'echo "filter code17 $&v(fout_p) $&v(fout_n)"',
        ".endc", ".end", ""]
    return deck + "\n".join(control)


def mixer_deck(sign):
    """The mixer into the filter: on-resistance, switching delays and offset at the tone."""
    period = 1.0 / REF_HZ
    deck = biased(sign, "* model: mixer")
    deck += "ecm vcm_copy 0 vcm 0 1\n"
    deck += "vdiff vdiff 0 0.05\nein_p tia_p vcm_copy vdiff 0 0.5\nein_n tia_n vcm_copy vdiff 0 -0.5\n"
    deck += decks.reference_clock(REF_HZ)
    deck += "iprobe 0 mix_p dc 0 ac 1\n"
    deck += "xmixer vdd 0 ref tia_p tia_n mix_p mix_n mixer\n"
    deck += "xlpf vdd 0 mix_p mix_n out_p out_n mid_p mid_n mid_p mid_n out_p out_n vcm ib_lpf fd0 fd1 fd2 fd3 fd4 fd_half lpf\n"
    deck += filter_inputs()
    deck += "cw_mix_p mix_p 0 30f\ncw_mix_n mix_n 0 30f\n"
    step = period / 1000
    control = [".control"] + CONTROL_HEAD + [
        # at the operating point the reference is low, so the crossed path is on
        "ac lin 1 1k 1k",
        "let r_on = real(v(mix_p) - v(tia_n))",
        'echo "mixer r_on $&r_on"',
        f"tran {step:.6g} {2 * period:.6g} 0 {step:.6g}",
        "let mix = v(mix_p) - v(mix_n)", "let refv = v(ref)",
        "wrdata mixer_tran.txt mix refv",
        "alter vdiff dc = 0",
        f"tran {step:.6g} {2 * period:.6g} 0 {step:.6g}",
        "let mix = v(mix_p) - v(mix_n)",
        "wrdata mixer_zero.txt mix",
        ".endc", ".end", ""]
    return deck + "\n".join(control)


def read_columns(path, names):
    """A wrdata file as named columns; the first name is given to the sweep, whatever ngspice calls it."""
    data = demod.read_wrdata(path, names[1:])
    scale = Path(path).read_text().split(None, 1)[0]
    data[names[0]] = data[scale]
    return data


def read_sweep(path, names):
    """A wrdata file of a sweep that may run downwards, columns named in order."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if len(lines) < 3 or len(lines[0].split()) != len(names):
        raise decks.BenchError(f"{path}: missing, empty or not {len(names)} columns")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise decks.BenchError(f"{path}: unreadable value") from None
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise decks.BenchError(f"{path}: uneven rows or values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_ascii_raw(path):
    """Every vector of an ascii rawfile, real parts, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise decks.BenchError(f"{path}: rawfile header unread") from None
    # each point is its index and first value on one line, then one value a line
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise decks.BenchError(f"{path}: {len(fields)} fields for {points} points of {count} vectors")
    try:
        table = np.array([float(field.split(",")[0]) for field in fields]).reshape(points, count + 1)
    except ValueError:
        raise decks.BenchError(f"{path}: unreadable value") from None
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def _is_part(name, names):
    """A device's share by mechanism (.1overf, .id, _thermal) rather than its own total."""
    for mark in (".", "_"):
        cut = name.rfind(mark)
        if cut > 0 and name[:cut] in names:
            return True
    return False


def noise_groups(raw, frequency_hz=1000.0):
    """Output noise power at one frequency by block, referred to the input; in pA/rtHz."""
    if "inoise_spectrum" not in raw or "onoise_spectrum" not in raw or "frequency" not in raw:
        raise decks.BenchError("noise: no total spectra in the rawfile")
    point = int(np.argmin(np.abs(raw["frequency"] - frequency_hz)))
    if abs(raw["frequency"][point] / frequency_hz - 1) > 1e-6:
        raise decks.BenchError(f"noise: no point at {frequency_hz:g} Hz")
    parts = {name: float(values[point]) for name, values in raw.items()}
    to_input = parts["inoise_spectrum"] / parts["onoise_spectrum"]
    groups = {"core": 0.0, "bias": 0.0, "photodiode": 0.0, "loads": 0.0, "logic inputs": 0.0}
    for name, value in parts.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or _is_part(name, parts):
            continue
        if ".xcore." in name:
            groups["core"] += value
        elif ".xbias." in name:
            groups["bias"] += value
        elif ".xmixer." in name or ".xlpf." in name or ".xdcmp" in name:
            groups["loads"] += value
        elif name in ("onoise_rpd", "onoise_rsa", "onoise_rsk"):
            groups["photodiode"] += value
        elif name.startswith(("onoise_rgt", "onoise_rfd", "onoise_rref")):
            groups["logic inputs"] += value
        else:
            raise decks.BenchError(f"noise: {name} belongs to no block")
    total = 1e12 * math.sqrt(parts["inoise_spectrum"])
    return {key: 1e12 * math.sqrt(value * to_input) for key, value in groups.items()}, total


def noise_by_block(raw, blocks, others=(), to_input=None):
    """Noise at NOISE_HZ of the devices under each block's instance names, in pA/rtHz at the input.

    blocks maps a part's name to instance names at the top of the run. Devices under others are left
    out, and any other device fails the run. to_input refers output power to the input; by default
    it is the run's own inoise over onoise.
    """
    if "onoise_spectrum" not in raw or "frequency" not in raw or len(raw["frequency"]) != 1:
        raise decks.BenchError("noise: no one-point spectrum in the rawfile")
    if abs(raw["frequency"][0] / NOISE_HZ - 1) > 1e-6:
        raise decks.BenchError(f"noise: the run is at {raw['frequency'][0]:g} Hz, not {NOISE_HZ:g} Hz")
    parts = {name: float(values[0]) for name, values in raw.items()}
    if to_input is None:
        if "inoise_spectrum" not in parts:
            raise decks.BenchError("noise: no input spectrum in the rawfile")
        to_input = parts["inoise_spectrum"] / parts["onoise_spectrum"]
    found = dict.fromkeys(blocks, 0.0)
    for name, value in parts.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or _is_part(name, parts):
            continue
        # onoise.m.xservo.xmb.msky130_fd_pr__nfet_01v8, onoise_r.xtia.xrb_p.rbody, onoise_rpd
        instance = re.sub(r"^onoise(\.m\.|_r\.|_)", "", name).split(".")[0]
        owner = [key for key, names in blocks.items() if instance.startswith(names)]
        if owner:
            found[owner[0]] += value
        elif not instance.startswith(tuple(others)):
            raise decks.BenchError(f"noise: {name} belongs to no block")
    if not all(math.isfinite(value) and value >= 0 for value in found.values()) or not to_input > 0:
        raise decks.BenchError("noise: a negative or non-finite share")
    return {key: 1e12 * math.sqrt(value * to_input) for key, value in found.items()}


def read_complex(log, label):
    real, imaginary = read_two(log, label)
    return complex(real, imaginary)


def path_transfer(log, label):
    """The transfer of a bias output's current to the input, from the run's two AC probes.

    The magnitude takes the sign of the real part; at NOISE_HZ both probes are nearly in phase.
    """
    ratio = read_complex(log, f"{label} probe_bias") / read_complex(log, f"{label} probe_pd")
    return math.copysign(abs(ratio), ratio.real)


def transient_point(sign, code, tone_a, name, ref_hz, temp=None, stop_s=STOP_S):
    """Start a whole-receiver run; temp overrides the corner's temperature."""
    step = 20e-6 * gain_search.TONE_HZ / ref_hz
    deck = decks.receiver_transient(sign, code, tone_a, DC_A, name, ref_hz, step, stop_s)
    if temp is not None:
        deck = deck.replace(f".include {sign.netlist}", f".temp {temp}\n.include {sign.netlist}", 1)
    return decks.start(deck, sign.folder, name)


def read_transient(sign, name, ref_hz, tone_a):
    data = read_columns(sign.folder / f"{name}.txt", ["time", "out_p", "out_n", "tia_p", "tia_n", "idd", "ipd"])
    demod.check_stimulus(data["time"], data["ipd"], ref_hz, SETTLE_S, DC_A, tone_a)
    vout = demod.period_mean(data["time"], data["out_p"] - data["out_n"], ref_hz, SETTLE_S)
    return vout, data


def main():
    sign = decks.Sign.from_environment()
    started = time.process_time()
    print(f"tone_hz = {REF_HZ:g}")

    # gain trim at 27 C and 1.8 V, as the receiver bench finds it
    trim = gain_search.find(sign)
    code = trim["code"]
    print(f"gain_code = {code}")

    # block simulations at the corner and the whole-receiver run, one after another
    temps = sorted(set(DRIFT_TEMPS) | {sign.temp})
    core_job = decks.start(core_deck(sign, code), sign.folder, "core")
    jobs = {}
    jobs["unit"] = decks.start(unit_deck(sign), sign.folder, "unit")
    jobs["filter"] = decks.start(filter_deck(sign), sign.folder, "filter")
    jobs["mixer"] = decks.start(mixer_deck(sign), sign.folder, "mixer")
    jobs["tone"] = transient_point(sign, code, TONE_A, "tone", REF_HZ, stop_s=TONE_STOP_S)
    records_jobs = {}
    if RECORDS:
        other_temp = 85.0 if sign.temp < 50 else -20.0
        records_jobs["full_scale"] = transient_point(sign, code, FULL_SCALE_A, "full_scale", REF_HZ)
        records_jobs["low_tone"] = transient_point(sign, code, 1e-6, "low_tone", 100.0)
        records_jobs["other_temp"] = transient_point(sign, code, 1e-6, "other_temp", REF_HZ, temp=other_temp)
    logs, cpu = {}, {"trim": trim["cpu_s"]}
    # the TIA decks start from the core's operating point
    logs["core"], cpu["core"] = decks.finish(core_job)
    working_point = decks.values(logs["core"], "node")
    if len(working_point) != len(TIA_NODES) + len(PORT_NODES):
        raise decks.BenchError("core: TIA nodes missing from the log")
    bias_levels = decks.values(logs["core"], "bias")
    if len(bias_levels) != len(BIAS_NODES):
        raise decks.BenchError("core: bias outputs missing from the log")
    data = read_columns(sign.folder / "core_ac.txt", ["frequency", "z_re", "z_im"])
    core = model.fit_core(data["frequency"], data["z_re"] + 1j * data["z_im"], sign.temp)
    for temp in temps:
        name = f"tia_{temp:g}"
        jobs[name] = decks.start(tia_deck(sign, code, temp, temp == sign.temp, working_point),
                                 sign.folder, name)

    # noise runs of the servo, the TIA on the servo's currents, then the bias with both transfers
    logs["servo_noise"], cpu["servo_noise"] = decks.run(
        servo_noise_deck(sign, working_point, bias_levels, core.rf_ohm / 2), sign.folder, "servo_noise")
    held = read_two(logs["servo_noise"], "servo held")
    servo_a = (held[0] - DC_A, held[1] + DC_A)
    logs["tia_noise"], cpu["tia_noise"] = decks.run(
        tia_noise_deck(sign, code, working_point, bias_levels, servo_a), sign.folder, "tia_noise")
    transfers = {"ib_servo": path_transfer(logs["servo_noise"], "servo"),
                 "ib_tia": path_transfer(logs["tia_noise"], "tia")}
    logs["bias_noise"], cpu["bias_noise"] = decks.run(
        bias_noise_deck(sign, bias_levels, transfers), sign.folder, "bias_noise")
    for name, job in jobs.items():
        logs[name], cpu[name] = decks.finish(job)

    # a records run that fails is written down as failed and leaves the model's figures alone
    records_failed = {}
    for name, job in records_jobs.items():
        try:
            logs[name], cpu[name] = decks.finish(job)
        except decks.BenchError as error:
            records_failed[name] = str(error)

    # core: Rf drift from the TIA's transimpedance at each temperature
    tia_z = []
    for temp in temps:
        log = logs[f"tia_{temp:g}"]
        if abs(read_pair(log, "tia inputs")) > 0.01 or not 0.3 < read_sum(log, "tia inputs") / 2 < 1.5:
            raise decks.BenchError(f"TIA at {temp:g} C: inputs not at their working level")
        tia_z.append(decks.values(log, "tia")["z"])
    core.tc1, core.tc2 = model.fit_drift(temps, tia_z, sign.temp)
    tia_dc = read_pair(logs["core"], "core tia_dc")

    # TIA and filter units: DC transfers
    up = read_sweep(sign.folder / "tia_up.txt", ["current", "vtia"])
    down = read_sweep(sign.folder / "tia_down.txt", ["current", "vtia"])
    tia = model.Transfer(np.concatenate([down["current"][::-1], up["current"][1:]]),
                         np.concatenate([down["vtia"][::-1], up["vtia"][1:]]))
    data = read_columns(sign.folder / "unit_dc.txt", ["vdiff", "iout"])
    unit = model.Transfer(data["vdiff"], data["iout"])

    # filter
    filter_values = decks.values(logs["filter"], "filter")
    offset = read_pair(logs["filter"], "filter offset")
    code17 = read_pair(logs["filter"], "filter code17")
    data = read_columns(sign.folder / "filter_ac.txt", ["frequency", "h_re", "h_im"])
    _, f0, q = model.fit_biquad(data["frequency"], data["h_re"] + 1j * data["h_im"])
    sweep = staircase_levels(sign.folder / "filter_dc.txt")
    lpf = model.Filter(transfer=model.Transfer(sweep["vin"], sweep["vout"]), f0_hz=f0, q=q,
                       dac_step_v=code17 - offset, input_unit=unit)

    # mixer
    r_on = decks.values(logs["mixer"], "mixer")["r_on"]
    data = read_columns(sign.folder / "mixer_tran.txt", ["time", "mix", "refv"])
    rise, fall = model.fit_mixer(data["time"], data["refv"], data["mix"], 0.05, sign.vdd, REF_HZ)
    zero = read_columns(sign.folder / "mixer_zero.txt", ["time", "mix"])
    mixer_offset = demod.period_mean(zero["time"], zero["mix"], REF_HZ, 1.0 / REF_HZ)
    mixer = model.Mixer(rise_delay_s=rise, fall_delay_s=fall, on_resistance_ohm=r_on,
                        load_farad=filter_values["c_in"], offset_v=mixer_offset)

    receiver = model.Receiver(core=core, tia=tia, mixer=mixer, filter=lpf, tia_dc_v=tia_dc)

    # conversion gain, model against the transistors, with the 1 uA tone of the gain rows
    vout_tran, run = read_transient(sign, "tone", REF_HZ, TONE_A)
    vout_model = receiver.output(TONE_A, REF_HZ)
    gain_error = model.error_pct(vout_model, vout_tran)
    errors, linearity = receiver.linearity_pct(LINEARITY_TONES_A, REF_HZ)

    # noise at 1 kHz: the block runs, each at the core's working point, against the whole core
    sense = read_two(logs["servo_noise"], "servo sense")
    if max(abs(sense[0] - working_point["tia_p"]), abs(sense[1] - working_point["tia_n"])) > 0.02 or \
            abs(sense[0] - sense[1] - tia_dc) > 0.005:
        raise decks.BenchError(f"servo noise run: sense inputs at {sense}, not at the core's TIA outputs")
    inputs = read_two(logs["tia_noise"], "tia inputs")
    outputs = read_two(logs["tia_noise"], "tia outputs")
    # the TIA schematic against the extracted core leaves the inputs up to 4 mV off (ss_cold)
    if max(abs(inputs[0] - working_point["in_p"]), abs(inputs[1] - working_point["in_n"])) > 0.02 or \
            abs(outputs[0] - outputs[1] - tia_dc) > 0.005:
        raise decks.BenchError(f"TIA noise run: inputs {inputs} and outputs {outputs} off the core's")
    noise_parts = noise_by_block(read_ascii_raw(sign.folder / "tia_noise.raw"),
                                 {"tia": ("xtia",), "loads": LOAD_NAMES}, others=("xbias",))
    noise_parts |= noise_by_block(read_ascii_raw(sign.folder / "servo_noise.raw"),
                                  {"servo": ("xservo",)}, others=("xbias",))
    # the bias run's output is already referred to the input
    noise_parts |= noise_by_block(read_ascii_raw(sign.folder / "bias_noise.raw"),
                                  {"bias": ("xbias",)}, to_input=1.0)
    noise_model = model.root_sum(noise_parts)
    raw = read_ascii_raw(sign.folder / "noise.raw")
    groups, noise_total = noise_groups(raw)
    noise_error = model.noise_error_pct(noise_parts, noise_total)
    spectrum = {"frequency": raw["frequency"], "in_pa": 1e12 * np.sqrt(raw["inoise_spectrum"])}

    # parameters
    print(f"rf_kohm = {core.rf_ohm / 1e3:.4f}")
    print(f"cf_pf = {core.cf_farad * 1e12:.4f}")
    print(f"feedback_pole_hz = {core.pole_hz:.5g}")
    print(f"servo_corner_hz = {core.servo_hz:.4g}")
    print(f"rf_tc1_ppm = {core.tc1 * 1e6:.1f}")
    print(f"rf_tc2_ppm = {core.tc2 * 1e6:.3f}")
    print(f"tia_dc_mv = {tia_dc * 1e3:.4g}")
    factor = mixer.in_phase_factor(REF_HZ)
    print(f"mixer_factor = {abs(factor):.6f}")
    print(f"mixer_rise_ns = {rise * 1e9:.3g}")
    print(f"mixer_fall_ns = {fall * 1e9:.3g}")
    print(f"mixer_r_on_kohm = {r_on / 1e3:.4g}")
    print(f"mixer_offset_uv = {mixer_offset * 1e6:.4g}")
    print(f"filter_dc_gain = {lpf.dc_gain:.5f}")
    print(f"filter_f0_hz = {lpf.f0_hz:.4g}")
    print(f"filter_q = {lpf.q:.4f}")
    print(f"filter_offset_mv = {lpf.offset_v * 1e3:.4g}")
    print(f"dac_step_mv = {lpf.dac_step_v * 1e3:.4g}")
    print(f"filter_c_in_pf = {mixer.load_farad * 1e12:.4g}")
    # output common mode where the output reaches the full-scale 500 mV
    full_in = float(np.interp(0.5, sweep["vout"], sweep["vin"]))
    print(f"filter_cm_at_full_scale_mv = {np.interp(full_in, sweep['vin'], sweep['vcm_out']) * 1e3:.4g}")

    # model and transistors
    gain_model = receiver.gain(REF_HZ)
    print(f"model_gain_kohm = {gain_model / 1e3:.4f}")
    print(f"model_offset_mv = {receiver.offset(REF_HZ) * 1e3:.4g}")
    print(f"model_vout_mv = {vout_model * 1e3:.3f}")
    print(f"transistor_vout_mv = {vout_tran * 1e3:.3f}")
    print(f"gain_error_pct = {abs(gain_error):.4g}")
    print(f"linearity_pct = {linearity:.4g}")
    for key, value in noise_parts.items():
        print(f"noise_{key}_pa = {value:.4g}")
    print(f"noise_model_pa = {noise_model:.4g}")
    print(f"noise_total_pa = {noise_total:.4g}")
    print(f"noise_error_pct = {noise_error:.4g}")
    print(f"noise_error_signed_pct = {model.error_pct(noise_model, noise_total):.4g}")
    for key, value in transfers.items():
        print(f"noise_transfer_{key} = {value:.4g}")

    checks = [{"record": "linearity", "x": TONE_A * 1e6, "unit": "kOhm",
               "run": f"model bench whole-receiver transient, {TONE_A * 1e6:g} uA on 10 uA DC at {REF_HZ:g} Hz",
               "model": vout_model / TONE_A / 1e3, "transistor": vout_tran / TONE_A / 1e3},
              {"record": "noise", "x": NOISE_HZ, "unit": "pA/rtHz",
               "run": "noise analysis of the whole core with the photodiode model and its loads, against the "
                      "root sum of the noise analyses of the TIA, the servo and the bias, each run alone",
               "built_from": ["tia_noise", "servo_noise", "bias_noise"], "checked_against": "core",
               "parts_pa": noise_parts, "model": noise_model, "transistor": noise_total}]
    if RECORDS:
        cases = {"full_scale": ("linearity", FULL_SCALE_A * 1e6, REF_HZ, None, f"at {REF_HZ:g} Hz"),
                 "low_tone": ("gain_vs_frequency", 100.0, 100.0, None, "at 100 Hz"),
                 "other_temp": ("gain_vs_temperature", other_temp, REF_HZ, other_temp, f"at {other_temp:g} C")}
        for name, (record, x, frequency, temp, where) in cases.items():
            tone = FULL_SCALE_A if name == "full_scale" else TONE_A
            check = {"record": record, "x": x, "unit": "kOhm",
                     "run": f"model bench whole-receiver transient, {tone * 1e6:g} uA on 10 uA DC {where}",
                     "model": receiver.output(tone, frequency, temp_c=temp) / tone / 1e3}
            try:
                if name in records_failed:
                    raise decks.BenchError(records_failed[name])
                vout, _ = read_transient(sign, name, frequency, tone)
                check["transistor"] = vout / tone / 1e3
                print(f"{name}_error_pct = {model.error_pct(check['model'], check['transistor']):.4g}")
            except (decks.BenchError, demod.WaveformError) as error:
                check["transistor"] = None
                check["failed"] = str(error)
                print(f"{name}: failed, {error}", file=sys.stderr)
            checks.append(check)

    # records
    grid = np.arange(0.0, TONE_STOP_S, 50e-6)
    records = {
        "corner": sign.corner, "process": os.environ.get("SIGNOFF_PROCESS", ""), "vdd": sign.vdd,
        "temp": sign.temp, "gain_code": code,
        "parameters": {
            "rf_kohm": core.rf_ohm / 1e3, "cf_pf": core.cf_farad * 1e12, "feedback_pole_hz": core.pole_hz,
            "servo_corner_hz": core.servo_hz, "rf_tc1_ppm": core.tc1 * 1e6, "rf_tc2_ppm": core.tc2 * 1e6,
            "tia_dc_mv": tia_dc * 1e3, "mixer_factor": abs(factor), "mixer_rise_ns": rise * 1e9,
            "mixer_fall_ns": fall * 1e9, "mixer_r_on_kohm": r_on / 1e3, "mixer_offset_uv": mixer_offset * 1e6,
            "filter_dc_gain": lpf.dc_gain, "filter_f0_hz": lpf.f0_hz, "filter_q": lpf.q,
            "filter_offset_mv": lpf.offset_v * 1e3, "dac_step_mv": lpf.dac_step_v * 1e3,
            "filter_c_in_pf": mixer.load_farad * 1e12,
        },
        "gain_error_pct": abs(gain_error), "linearity_pct": linearity,
        "gain_vs_frequency": {"tone_hz": list(RECORD_TONES_HZ),
                              "gain_kohm": [receiver.gain(f) / 1e3 for f in RECORD_TONES_HZ]},
        "gain_vs_temperature": {"temp_c": [float(t) for t in RECORD_TEMPS],
                                "gain_kohm": [receiver.gain(REF_HZ, float(t)) / 1e3 for t in RECORD_TEMPS]},
        "linearity": {"tone_ua": list(LINEARITY_TONES_A * 1e6),
                      "vout_mv": [receiver.output(a, REF_HZ) * 1e3 for a in LINEARITY_TONES_A],
                      "error_pct": errors},
        "filter_dc": {"in_mv": list(sweep["vin"] * 1e3), "out_mv": list(sweep["vout"] * 1e3),
                      "out_cm_shift_mv": list(sweep["vcm_out"] * 1e3)},
        "noise": {"freq_hz": list(spectrum["frequency"]), "in_pa": list(spectrum["in_pa"]),
                  "by_block_pa": groups, "model_parts_pa": noise_parts},
        "transient": {"time_ms": list(grid * 1e3),
                      "tia_mv": list(np.interp(grid, run["time"], run["tia_p"] - run["tia_n"]) * 1e3),
                      "out_mv": list(np.interp(grid, run["time"], run["out_p"] - run["out_n"]) * 1e3)},
        "checks": checks,
    }
    (sign.folder / "model_records.json").write_text(json.dumps(records, indent=1))

    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_fit_s = {time.process_time() - started:.1f}")


def read_two(log, label):
    """The two values after a label in the log."""
    for line in log.splitlines():
        if line.startswith(label + " "):
            fields = line[len(label):].split()
            if len(fields) == 2:
                try:
                    return float(fields[0]), float(fields[1])
                except ValueError:
                    break
    raise decks.BenchError(f"no '{label}' pair in the log")


def read_pair(log, label):
    first, second = read_two(log, label)
    return first - second


def read_sum(log, label):
    first, second = read_two(log, label)
    return first + second


if __name__ == "__main__":
    decks.bench_main(main, "model", (model.ModelError,))
