"""Decks and ngspice runs of the command benches."""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PHOTODIODE = """\
* photodiode: 20 pF, 100 MOhm shunt, 50 Ohm series; DC leaves the anode into in_p
* vpd reads the current that the source delivers
ipd pd_k pd_i dc {idc} {stimulus}
vpd pd_i pd_a 0
cpd pd_a pd_k 20p
rpd pd_a pd_k 100meg
rsa pd_a in_p 50
rsk pd_k in_n 50
"""


# the receiver as every whole-receiver deck places it, with its pins on nodes of the same names
RECEIVER = ("xreceiver vdd 0 in_p in_n ref out_p out_n gain_trim0 gain_trim1 gain_trim2 gain_trim3"
            " gain_trim4 cmp_out cmp_en dac0 dac1 dac2 dac3 dac4 dac_half receiver\n")


class BenchError(RuntimeError):
    """A simulation that failed or cannot be trusted."""



def bench_main(main, bench, errors=()):
    """Run a bench's main. A failed or untrusted simulation, a bad waveform or an unreadable value
    (BenchError, demod's WaveformError, ValueError and any of errors) ends it with one line on
    stderr and exit status 1, which signoff reads as a failed run."""
    from lockin import demod
    try:
        main()
    except (BenchError, demod.WaveformError, ValueError, *errors) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


@dataclass
class Sign:
    """Where the bench runs: the corner's files and settings from signoff."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                corner=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
            )
        except KeyError as missing:
            raise BenchError(f"run under signoff: {missing} is not set") from None


def preamble(sign, title, temp=None, vdd=None):
    """Title, models, cells and the receiver top; temp and vdd override the corner's."""
    lines = [title, f".include {sign.header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [f".include {sign.netlist}", f".include {ROOT / 'spice' / 'receiver.spice'}", ""]
    return "\n".join(lines)


# Newton's voltage tolerance for the long transients: 10 uV instead of 1 uV. Nodes that rest near
# 0 V (the gated comparator, switched-off DAC bits) otherwise hold each step for extra iterations;
# nodes near mid-rail converge to reltol x 0.9 V = 0.9 mV anyway. A 150 ms receiver run at tt took
# 16% fewer iterations and read 98.7760 mV against 98.7756 mV; the nine offset trims at tt gave
# the same worst trimmed offset (0.932 mV, seed 5), and the ends of their untrimmed range moved by
# 4 uV at most.
#
# KLU instead of the Sparse solver: the same iterations and time points, and a 40 ms stretch of the
# trim deck at tt (a copy of the d9d5cc1 sign-off's) took 26 CPU-s against 44, from faster factoring
# and a cheaper matrix load through KLU's bound element pointers. KLU cannot add a matrix element for a .nodeset, so a node without a
# diagonal entry of its own (one joined to sources only) must get no hint.
TRANSIENT_OPTIONS = ".option vntol=1e-5 klu\n"


# wrdata settings of every transient: one time column, vector names, nine digits
WRDATA_HEAD = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]


def transient_control(name, step_s, stop_s, saves, columns):
    """A .control block of one transient that keeps only saves and writes name.txt.

    columns maps each column of name.txt to its ngspice expression of the saved vectors.
    """
    lines = [".control", *WRDATA_HEAD, "save " + " ".join(saves),
             f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}"]
    lines += [f"let {column} = {expression}" for column, expression in columns.items()]
    lines += [f"wrdata {name}.txt {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(lines)


def powerup_control(deck, ref_hz, stop_s, name):
    """deck run from a supply ramp of 10 us with the reference held low, for stop_s.

    Only the last 1.5 ms are kept, as the ASCII raw file name.raw. The deck must hold the supply
    and the reference clock as this module writes them.
    """
    swaps = (("vdd vdd 0 {vdd}\n", "vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})\n"),
             (reference_clock(ref_hz), "vref ref_drive 0 0\nrref ref_drive ref 1k\n"))
    for old, new in swaps:
        if old not in deck:
            raise BenchError(f"power-up deck: no line '{old.strip()}' to replace")
        deck = deck.replace(old, new)
    return deck + "\n".join([".control", "set filetype=ascii",
                             f"tran 1m {stop_s} {stop_s - 1.5e-3:.4f} 1m uic", f"write {name}.raw",
                             ".endc", ".end", ""])


def logic_source(name, node, level):
    """A static logic input, driven through 1 kOhm as the pads would."""
    value = "{vdd}" if level else "0"
    return f"v{name} {name}_drive 0 {value}\nr{name} {name}_drive {node} 1k\n"


def code_sources(prefix, code, nodes):
    """Static logic inputs for a 5-bit code, nodes listed from bit 0."""
    return "".join(logic_source(f"{prefix}{bit}", nodes[bit], (code >> bit) & 1) for bit in range(5))


def reference_clock(frequency_hz):
    """The reference: 50% duty, 10 ns edges, high first, through 1 kOhm."""
    period = 1.0 / frequency_hz
    return (f"vref ref_drive 0 pulse(0 {{vdd}} 0 10n 10n {period / 2 - 10e-9:.9g} {period:.9g})\n"
            "rref ref_drive ref 1k\n")


# XSPICE bridges would otherwise cut trtol to 1 for the whole circuit, which more than doubles the
# time points of a trim run without changing its result. The trim deck is the only one with bridges
# and takes 14, as the receiver transients do. Before the comparator was clocked only in its decision
# windows, 14 followed its regeneration too coarsely (code 15 held at tt for +0.02 mV). Since the
# enable, the eleven trims of the sign-off hold the same codes with 14 as with 7, their offsets
# within 4 uV, in about a fifth less CPU time.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set xtrtol=14
"""


def run(deck_text, folder, name):
    """Run one ngspice deck in batch mode, return (log text, CPU seconds)."""
    return finish(start(deck_text, folder, name))


def write_spiceinit(folder):
    """One thread a run and the kit's compatibility mode, as in signoff's own decks.

    Runs started side by side share the folder's .spiceinit, and ngspice reads it as it starts, so
    the file is replaced whole and only when it differs: a run that found it half written once ran
    with no compatibility mode and on several threads.
    """
    path = folder / ".spiceinit"
    if path.exists() and path.read_text() == SPICEINIT:
        return
    partial = folder / ".spiceinit.partial"
    partial.write_text(SPICEINIT)
    os.replace(partial, path)


@dataclass
class Job:
    """One ngspice deck of a bench, written by start() and run by finish()."""

    name: str
    folder: Path
    process: subprocess.Popen | None = None


def start(deck_text, folder, name):
    """Write one ngspice deck; finish() runs it.

    A bench's decks run one after another, in the order that it finishes them. signoff already runs
    as many benches side by side as there are cores, and ngspice runs beyond that share the cores and
    each take more CPU time: a 100 ms piece of the trim deck took 49 CPU-s alone, 60 as one of eight
    copies on eight cores and 82 as one of sixteen.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    (folder / f"{name}.cir").write_text(deck_text)
    return Job(name, folder)


def finish(job):
    """Run a deck, check its log, return (log text, CPU seconds).

    The bench's own time limit is signoff's; a run is judged by its log, never by how long it took.
    """
    with open(job.folder / f"{job.name}.stderr", "w") as stderr:
        job.process = subprocess.Popen(["ngspice", "-b", f"{job.name}.cir", "-o", f"{job.name}.log"],
                                       cwd=job.folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                       stderr=stderr)
    # wait4 gives this child's own CPU time; it reaps the child, so Popen is told its exit code
    _, status, usage = os.wait4(job.process.pid, 0)
    job.process.returncode = os.waitstatus_to_exitcode(status)
    log = job.folder / f"{job.name}.log"
    text = log.read_text() if log.exists() else ""
    stderr = (job.folder / f"{job.name}.stderr").read_text()
    check_log(job.name, job.process.returncode, text + stderr)
    return text, usage.ru_utime + usage.ru_stime


def check_log(name, returncode, text):
    """Raise on anything that voids a run."""
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}")
    # a run without the compatibility mode did not read .spiceinit, so it also ran on several threads
    bad = ("Transient op finished", "Error", "error:", "Timestep too small", "singular matrix",
           "simulation(s) aborted", "no such vector", "No compatibility mode selected")
    for line in text.splitlines():
        for word in bad:
            if word in line and "warning" not in line.lower():
                raise BenchError(f"{name}: {line.strip()}")


def values(text, prefix):
    """Lines 'prefix key value' from a log, as a dict of floats."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == prefix:
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"unreadable value in '{line.strip()}'") from None
    return found


def receiver_transient(sign, code, tone_a, dc_a, name, ref_hz, max_step_s, stop_s):
    """The whole receiver with a tone on DC, reference in phase, DAC at its centre code.

    Writes name.txt with out_p, out_n, tia_p, tia_n, the supply current and the photocurrent.
    """
    deck = preamble(sign, f"* receiver transient, {name}")
    deck += TRANSIENT_OPTIONS
    # Truncation-error factor 14 instead of 7: at each reference edge the step control rejected about
    # four steps that the error estimate overstates, 1202 in a run; with 14 one is rejected, and the
    # 150 ms run at tt reads 98.7759 mV against 98.7760 mV with the same TIA residual and supply
    # current. Away from the edges the step limit sets the step. The comparator is idle here; the
    # offset trim, where it decides, keeps 7.
    deck += ".option trtol=14\n"
    deck += "vdd vdd 0 {vdd}\n"
    deck += PHOTODIODE.format(idc=dc_a, stimulus=f"sin({dc_a} {tone_a} {ref_hz})")
    deck += reference_clock(ref_hz)
    deck += code_sources("gt", code, [f"gain_trim{bit}" for bit in range(5)])
    deck += code_sources("dac", 16, [f"dac{bit}" for bit in range(5)])
    deck += logic_source("half", "dac_half", 0)
    deck += logic_source("cmpen", "cmp_en", 0)
    deck += RECEIVER
    deck += transient_control(
        name, max_step_s, stop_s,
        ["v(out_p)", "v(out_n)", "v(xreceiver.tia_p)", "v(xreceiver.tia_n)", "i(vdd)", "i(vpd)"],
        {"out_p": "v(out_p)", "out_n": "v(out_n)", "tia_p": "v(xreceiver.tia_p)",
         "tia_n": "v(xreceiver.tia_n)", "idd": "-i(vdd)", "ipd": "i(vpd)"})
    return deck
