# ----------------------------------------------------------------------------
# blocks.py  block runs that give the model its parameters
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402

from model.detector import ModelError  # noqa: E402

AC_SPAN = "dec 10 1k 10G"
FREQUENCY_LOW = 1e3

# Direct iterations fail on every block deck here, so the first try goes
# straight to stepping, which saves about 3 s a point
OP_OPTIONS = (".options noopiter gminsteps=1\n", "")

# Nodes for the .nodeset: every node voltage but branch currents and the
# logic pins, which other codes move
NODE = re.compile(r"[a-z0-9_.]+")
PINS = re.compile(r"(trim[0-5]|hyst|search)(_set)?|.*\.(trimb[0-5]|searchb|hystb|hs)")
EXTRA_TUBE_C = 10e-12

# Bias current with its source's compliance, as in the channel's fixture
BIAS = """\
Vsup     vdd      0        {vdd}
Bbias    vdd      ibias    i = 10u * (1 - exp(-max(v(vdd, ibias), 0) / 50m))
Rbias    vdd      ibias    100meg
Xbias    ibias vbl vbn vbp vbt vcp vcl vdd 0 bias"""

# The discriminator and DAC load SO as in the channel, idle and at mid code
DISC = """\
Vth      vbl      thr_n    {vth}
Rth      thr_n    thr      100
Xdisc    so thr ta tb hyst dout vbn vbp vdd 0 disc"""
BACK_END = DISC + """
Vdac_a   dac_a    ta       0
Vdac_b   dac_b    tb       0
Xtrimdac trim5 trim4 trim3 trim2 trim1 trim0 search dac_a dac_b vbn vdd 0 trimdac"""

STATIC_PINS = f"""\
.param code=32 hyst=1 search=0
.include {ROOT / 'benches' / 'static_pins.inc'}"""

# The shaper's select pins by the benches' rule, for decks without channel.inc
SELECT_PINS = f".include {ROOT / 'benches' / 'select_pins.inc'}"


def stepped_pins(codes, hold, vdd, hyst, edge=1e-9):
    """Pins as static_pins.inc makes them, with the code stepping through `codes`."""
    lines = [
        f".param hyst={hyst}",
        "Vhyst    hyst_set   0  {hyst*vdd}",
        "Vsrch    search_set 0  0",
        "Xbhyst   hyst    hyst_set    vdd  0  sg13g2_buf_1",
        "Xbsrch   search  search_set  vdd  0  sg13g2_buf_1",
    ]
    for bit in range(6):
        points = []
        for index, code in enumerate(codes):
            level = vdd * ((code >> bit) & 1)
            start = index * hold + (edge if index else 0.0)
            points += [f"{start:g} {level:g}", f"{(index + 1) * hold:g} {level:g}"]
        lines += [
            f"Vt{bit}      trim{bit}_set  0  pwl({' '.join(points)})",
            f"Xbt{bit}     trim{bit}   trim{bit}_set   vdd  0  sg13g2_buf_1",
        ]
    return "\n".join(lines)


def read_complex(path, columns):
    """wrdata of real and imaginary parts: frequency and complex vectors."""
    frequency, parts = measure.read_wrdata(path, 2 * columns)
    return frequency, [parts[2 * index] + 1j * parts[2 * index + 1] for index in range(columns)]


def supply(header):
    values = re.findall(r"(?m)^\.param vdd=([0-9.eE+-]+)\s*$", header)
    if len(values) != 1:
        raise ModelError("the header sets vdd other than once")
    return float(values[0])


def run(folder, name, title, body, header, channel=False):
    """Solve the operating point once, then run the analyses from it.

    Every analysis in ngspice solves its own operating point, and on these
    blocks each one fell to gmin and source stepping (about 6 s at tt). The
    analyses start from a .nodeset of one solved point and converge in a few
    direct iterations.
    """
    analyses = body.index(".control")
    failures = []
    for options in OP_OPTIONS:
        # a .save would leave the node list of `print all` short
        circuit = "\n".join(line for line in body[:analyses].splitlines() if not line.startswith(".save"))
        op_body = options + circuit + f"\n.control\nop\nprint all > {name}_op.txt\n.endc\n"
        try:
            log = spicerun.run(folder, f"{name}_op",
                               spicerun.deck(f"model {title}", op_body, header, channel=channel))
        except spicerun.SpiceError as error:
            failures.append(str(error))
            continue
        if "transient op started" in log.lower():
            failures.append(f"{name}_op: no DC operating point, only a transient one")
            continue
        break
    else:
        raise spicerun.SpiceError("; ".join(failures))
    lines = []
    for number, line in enumerate((Path(folder) / f"{name}_op.txt").read_text().splitlines(), 1):
        node, equals, value = line.partition(" = ")
        node = node.strip()
        if not equals:
            raise ModelError(f"{name}_op.txt:{number}: no value in '{line.strip()}'")
        if not NODE.fullmatch(node) or PINS.fullmatch(node):
            continue
        lines.append(f".nodeset v({node})={float(value):.9g}")
    if not lines:
        raise ModelError(f"{name}_op.txt holds no node")
    nodeset = "\n".join(lines)
    deck = spicerun.deck(f"model {title}", nodeset + "\n" + body, header, channel=channel)
    log = spicerun.run(folder, name, deck)
    if "transient op started" in log.lower():
        raise spicerun.SpiceError(f"{name}: no DC operating point, only a transient one")
    return log


# ============================================================================
# Preamplifier: transimpedance and input noise
# ============================================================================

def front(folder, header):
    """IN to PO and SO, and the noise at PO referred to a current into IN, at two tube capacitances."""
    body = "\n".join([
        ".param vth=5m extra_c=0",
        BIAS,
        STATIC_PINS,
        SELECT_PINS,
        "Xtube    in       tube     0         tube",
        "Cextra   tube     0        {extra_c}",
        "Xpreamp  in in po vbn vbt vcp vcl vdd 0 preamp",
        "Xshaper  po sum sum so sel3 sel2 sel1 sel0 vbn vbp vcp vdd 0 shaper",
        BACK_END,
        "Iin      in       0        dc 0 ac 1",
        ".control",
        "op",
        "echo \"po_v = $&v(po)\" > front.txt",
        "echo \"vbl_v = $&v(vbl)\" >> front.txt",
        f"ac {AC_SPAN}",
        "wrdata front_ac.txt real(v(po)) imag(v(po)) real(v(so)) imag(v(so))",
        f"noise v(po) iin {AC_SPAN}",
        "setplot noise1",
        "wrdata front_noise.txt inoise_spectrum",
        f"alterparam extra_c = {EXTRA_TUBE_C:g}",
        "reset",
        f"noise v(po) iin {AC_SPAN}",
        "setplot noise3",
        "wrdata front_noise_extra.txt inoise_spectrum",
        ".endc",
    ])
    run(folder, "front", "preamplifier and shaper, small signal", body, header)
    figures = measure.read_figures(folder / "front.txt")
    frequency, (po, so) = read_complex(folder / "front_ac.txt", 2)
    noise_frequency, (density,) = measure.read_wrdata(folder / "front_noise.txt", 1)
    extra_frequency, (density_extra,) = measure.read_wrdata(folder / "front_noise_extra.txt", 1)
    if not (np.array_equal(noise_frequency, frequency) and np.array_equal(extra_frequency, frequency)):
        raise ModelError("the AC and noise runs have different frequency points")
    return {
        "po_v": figures["po_v"],
        "vbl_v": figures["vbl_v"],
        "frequency": frequency,
        "in_to_po": po,
        "in_to_so": so,
        "input_noise": density ** 2,
        "input_noise_extra": density_extra ** 2,
    }


# ============================================================================
# Shaper: gain from PO and its own noise
# ============================================================================

def shaper(folder, header, po_v):
    """PO to SO with PO driven, and SO's noise against VBL referred to PO."""
    body = "\n".join([
        ".param vth=5m",
        BIAS,
        STATIC_PINS,
        SELECT_PINS,
        f"Vpo      po       0        dc {po_v:.6f} ac 1",
        "Xshaper  po sum sum so sel3 sel2 sel1 sel0 vbn vbp vcp vdd 0 shaper",
        BACK_END,
        ".control",
        f"ac {AC_SPAN}",
        "wrdata shaper_ac.txt real(v(so)) imag(v(so))",
        f"noise v(so,vbl) vpo {AC_SPAN}",
        "setplot noise1",
        "wrdata shaper_noise.txt inoise_spectrum",
        ".endc",
    ])
    run(folder, "shaper", "shaper, small signal", body, header)
    frequency, (so,) = read_complex(folder / "shaper_ac.txt", 1)
    noise_frequency, (density,) = measure.read_wrdata(folder / "shaper_noise.txt", 1)
    if not np.array_equal(noise_frequency, frequency):
        raise ModelError("the AC and noise runs have different frequency points")
    return {"frequency": frequency, "po_to_so": so, "input_noise": density ** 2}


# ============================================================================
# Discriminator and DAC: trip point, window, code steps, delays
# ============================================================================

# SO comes from a source at VBL's level through a copy of the shaper's R3, so
# the DAC's current sees the same resistance as in the channel. The source
# does not follow VBL, as the shaper's output does not, so the THR side's
# current through VBL's own resistance counts in the step. C3 is left out
# because the waveforms are SO's own: through C3 again they came 2 ns late.
DRIVE = """\
Vso      so_ref   0        dc {level:.6f}
Vsig     so_ref   so_src   {signal}
XR3      so_src   so       0    rppd w=1u l=19.19u"""

CODE_STEPS = (32,) + tuple(32 ^ (1 << bit) for bit in range(6))
CODE_HOLD = 200e-9
TRIP_SPAN = 10e-3
TRIP_STEP = 0.2e-3


def disc_static(folder, header, level):
    """Window at mid code, the DAC's currents there, and the pair's input step of each bit."""
    vdd = supply(header)
    lines = [
        f".param vth={TRIP_SPAN:g}",
        BIAS,
        DRIVE.format(level=level, signal="dc 0"),
        stepped_pins(CODE_STEPS, CODE_HOLD, vdd, hyst=1),
        BACK_END,
        "Vhalf    half     0        {vdd/2}",
        ".control",
        f"dc vth {TRIP_SPAN:g} {-TRIP_SPAN:g} {-TRIP_STEP:g}",
        "meas dc fire find v-sweep when v(dout)=v(half) cross=1",
        "echo \"fire_v = $&fire\" > disc.txt",
        f"dc vth {-TRIP_SPAN:g} {TRIP_SPAN:g} {TRIP_STEP:g}",
        "meas dc free find v-sweep when v(dout)=v(half) cross=1",
        "echo \"release_v = $&free\" >> disc.txt",
        "op",
        "echo \"dac_a_a = $&i(vdac_a)\" >> disc.txt",
        "echo \"dac_b_a = $&i(vdac_b)\" >> disc.txt",
        "alterparam hyst = 0",
        "reset",
    ]
    # The codes follow in a transient from the mid code, which the .nodeset
    # holds. An operating point at another code needed source stepping, and a
    # DC sweep of a bit stepped through its buffer's edge, at 20 s a bit.
    lines += [
        f"tran 1n {len(CODE_STEPS) * CODE_HOLD:g} 0 10n",
        "let pair = v(ta) - v(tb) - v(so_src) + v(thr_n)",
    ]
    for index, code in enumerate(CODE_STEPS):
        lines += [
            f"meas tran step{index} find pair at={(index + 1) * CODE_HOLD - 1e-9:g}",
            f"echo \"pair_{code}_v = $&step{index}\" >> disc.txt",
        ]
    lines.append(".endc")
    run(folder, "disc", "discriminator and DAC, static", "\n".join(lines), header)
    figures = measure.read_figures(folder / "disc.txt")
    return {
        "fire_v": figures["fire_v"],
        "release_v": figures["release_v"],
        "dac_a": figures["dac_a_a"],
        "dac_b": figures["dac_b_a"],
        "pair_v": {code: figures[f"pair_{code}_v"] for code in CODE_STEPS},
    }


def disc_delays(folder, header, level, vth, waveforms, start, stop, dac_currents):
    """DOUT's rise after `start` for SO waveforms, each (time, distance below VBL).

    The DAC's mid-code currents come from sources here: its 400 devices
    tripled the time of each transient and do not move in it.
    """
    lines = [
        f".param vth={vth:.6f}",
        BIAS,
        DRIVE.format(level=level, signal="pwl(0 0 1 0)"),
        STATIC_PINS,
        DISC,
        f"Idac_a   0        ta       dc {dac_currents[0]:.6e}",
        f"Idac_b   0        tb       dc {dac_currents[1]:.6e}",
        "Vhalf    half     0        {vdd/2}",
        ".save v(dout) v(half)",
        # a tenth of the crossings' spread, at a third of the time of reltol=1e-4
        ".options reltol=1e-3",
        ".control",
    ]
    for index, (time, distance) in enumerate(waveforms):
        points = " ".join(f"{t:.5e} {v:.5e}" for t, v in zip(time, distance))
        lines += [
            f"alter @vsig[pwl] = [ {points} ]",
            f"tran 0.1n {stop:g} 0 0.5n",
            "let rise = 0",
            f"meas tran rise when v(dout)=v(half) rise=1 from={start:g}",
            f"echo \"dout_{index}_s = $&rise\" >> delays.txt",
        ]
    lines.append(".endc")
    (Path(folder) / "delays.txt").write_text("")
    run(folder, "delays", "discriminator delays", "\n".join(lines), header)
    figures = measure.read_figures(folder / "delays.txt")
    delays = []
    for index in range(len(waveforms)):
        value = figures[f"dout_{index}_s"]
        if not value > start:
            raise ModelError(f"DOUT did not rise for waveform {index}")
        delays.append(value)
    return delays


# ============================================================================
# Whole channel: the transistors' ENC, as the enc bench takes it
# ============================================================================

HIT_START = 50e-9
TAIL_AT = 100e-9


def channel_enc(folder, header, charge=10e-15):
    """SO against VBL after a hit, and .noise of V(SO,VBL) with the input network attached."""
    body = "\n".join([
        ".param noise_rms=0 vth=5m vth_at=0",
        STATIC_PINS,
        "Vsup     vdd   0     {vdd}",
        f"Xhit     tube  0     hit q={charge:g} td={HIT_START:g}",
        "Inoise   tube  0     dc 0 ac 1",
        ".control",
        f"tran 0.1n {HIT_START + TAIL_AT + 10e-9:g} 0 0.5n",
        "wrdata channel_gain.txt v(xch.so) v(vbl)",
        # the enc bench's points, so the integral is the same
        "noise v(xch.so,vbl) inoise dec 40 1k 10G",
        "setplot noise1",
        "wrdata channel_noise.txt onoise_spectrum",
        ".endc",
    ])
    run(folder, "channel", "whole channel, ENC", body, header, channel=True)
    time, (v_so, v_vbl) = measure.read_wrdata(folder / "channel_gain.txt", 2)
    frequency, (density,) = measure.read_wrdata(folder / "channel_noise.txt", 1)
    times, distance = measure.pulse_excursion(time, v_so, v_vbl, HIT_START)
    peak = distance.max()
    tail = 100 * np.interp(HIT_START + TAIL_AT, times, distance) / peak
    return {
        "gain_v_per_c": peak / charge,
        "tail_pct": tail,
        "frequency": frequency,
        "so_noise": density ** 2,
    }
