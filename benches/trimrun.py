# ----------------------------------------------------------------------------
# trimrun.py  gain, noise, trip points and the trim search
# ----------------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import measure
import spicerun

ROOT = spicerun.ROOT
Q_GAIN = 10e-15

# Gain hit, with the transient ending 40 ns after it starts, about 20 ns
# after SO's peak at the slowest corner
HIT_START = 20e-9
GAIN_STOP = HIT_START + 40e-9

# Trip points: one sweep from the quiet side over the span. A coarse sweep
# followed by a fine one started at the crossing needed a fresh operating
# point there, which at some codes and thresholds fell back to a transient
# one and failed. The span holds 9 fC either side of the baseline, five sigma
# of the spread before trim, and the trips of a found or held code 4.5 fC.
TRIP_SPAN = 0.02
TRIMMED_SPAN = 0.01
TRIP_STEP = 1e-4

# A sweep point that leaves DOUT near half the supply holds the one-shot's
# input stage at its threshold too, and there Newton, gmin and source
# stepping all failed (ff_cold at code 0, mismatch samples 20 and 23); the
# transient fallback gave sample 23 a DOUT of 0.07 V for a DC 0.62 V. KLU and
# a larger itl2 each cleared only some of these points. Each sweep echoes its
# label to stderr, where ngspice writes its notes in order, and a sweep that
# fell back or failed runs again on a grid moved half a step.
SWEEP_MARK = "sweep"
SWEEP_LINE = re.compile(rf"^{SWEEP_MARK} (\S+)$", re.MULTILINE)

# Search timing at 20 MHz
CLOCK_PERIOD = 50e-9
RESET_END = 0.2e-6
START_AT = 0.4e-6
BUSY_CYCLES = 6 * (4 + 16)
SEARCH_CYCLES = BUSY_CYCLES + 4

# The decks with the controller run first at a reltol of 1e-3, which took
# half the time of the configuration's 1e-4, and their code is checked by the
# trip points that follow, which run at 1e-4. A run that stops on a step too
# small runs again at 1e-4. d_cosim cannot take Icarus back in time, so a
# step that ngspice rejects just after a clock edge stops the run, and such
# a run is repeated with smaller step limits, which move the time grid.
COSIM_ATTEMPTS = (
    (".options reltol=1e-3", None),
    ("", None),
    ("", 1.7e-9),
    ("", 1.3e-9),
)
# A search also loosens the charge tolerance to 0.1 pC, which took a search
# at tt from 60 s to 36 s. Only the code leaves a search. The same tolerance
# lost two of the one-shot's three pulses in the chain deck while DOUT's
# edges stayed within 1 ns (design note 4.6), so no deck that reads OUT uses it.
SEARCH_ATTEMPTS = ((".options reltol=1e-3 chgtol=1e-13", None),) + COSIM_ATTEMPTS
RETRIED = ("time reversal", "timestep too small")

SEARCH_NODES = ["search", "dout", "vdd", "half"] + [f"trim{bit}" for bit in range(5, -1, -1)]

# Before a search the threshold sits this far below the baseline, where
# DOUT is low and the latch has one state, until IDLE_END
QUIET_VTH = 50e-3
IDLE_END = 0.2e-6

# Operating point: option sets tried in turn on a deck with static pins
# Direct iterations from nothing fail on the whole channel and cost 500
# iterations before the stepping starts, so the first try skips them. The
# same operating point came three times faster (design note 4.5).
OP_OPTIONS = (".options noopiter gminsteps=1", "", ".options gminsteps=1")
# Analog nodes only: the pins and the gates they drive differ from deck to deck
NODESET_NODES = re.compile(r"xch\..*|in|tube|vbl|thr|thr_src|thr_n|ibias|dout|out")
PIN_NODES = re.compile(r"xch\.(xtrimdac\.(trimb[0-5]|searchb)|xdisc\.(hystb|hs))")
_nodesets = {}


def static_pins(code, hyst, search=0):
    return "\n".join([
        f".param code={code} hyst={hyst} search={search}",
        f".include {ROOT / 'benches' / 'static_pins.inc'}",
    ])


def noise_params(rms, white_at=1.0):
    """Parameters of the channel's noise source for a run with the controller.

    Inside the search window the noise steps once a clock period, on the
    sampling edge, so each of the controller's samples sees its own draw
    while it settles for a whole period. From white_at on it steps every
    10 ns, close to the channel's own spectrum.
    """
    return (f"noise_rms={rms:g} vote_period={CLOCK_PERIOD:g} "
            f"vote_at={CLOCK_PERIOD / 2:g} white_at={white_at:g}")


def idle_params():
    """Threshold parameters that hold DOUT low until IDLE_END."""
    return f"vth_idle={QUIET_VTH:g} idle_end={IDLE_END:g}"


def logic_pins():
    """The trim controller through d_cosim, fed by the stimulus that stage_logic writes."""
    return f".include {ROOT / 'benches' / 'trim_logic.inc'}"


def logic_stimulus(start_at=START_AT):
    """d_source lines for START, RST_N and CLK.

    Every edge falls on a step of the bench's noise source, so the step that
    ngspice takes onto a clock edge holds no noise step's transient and is
    seldom rejected after d_cosim has passed the edge to Icarus.
    """
    def picoseconds(time):
        return round(time * 1e12)

    period = picoseconds(CLOCK_PERIOD)
    reset_end = picoseconds(RESET_END)
    start_rise = picoseconds(start_at)
    start_fall = start_rise + 3 * period
    stop = picoseconds(search_end(start_at) + 20e-6)

    times = {0, reset_end, start_rise, start_fall}
    for cycle in range(stop // period + 1):
        times.add(cycle * period + period // 2)
        times.add(cycle * period + period)

    lines = ["* time start rst_n clk"]
    for time in sorted(times):
        clock = time % period >= period // 2
        levels = (start_rise <= time < start_fall, time >= reset_end, clock)
        lines.append(f"{time}e-12 " + " ".join("1s" if level else "0s" for level in levels))
    return "\n".join(lines) + "\n"


def search_end(start_at=START_AT):
    return start_at + SEARCH_CYCLES * CLOCK_PERIOD


def busy_end(start_at=START_AT):
    """Two periods after BUSY falls, which it does BUSY_CYCLES after its rise."""
    return start_at + (BUSY_CYCLES + 2) * CLOCK_PERIOD


def operating_point(folder, header):
    """An .include line that starts every node of the channel at its operating point.

    The spice3 gmin stepping fails on the DAC's stacked units of some 30 nA and on the
    one-shot's stacked gate nodes, which only leakage sets, and on some
    mismatch samples dynamic gmin and source stepping fail too. A deck with
    the controller then falls back to a transient operating point, after
    which the controller never starts. Each supply and temperature of a run
    is therefore solved once on a deck with the controller's reset state on
    static pins (mid-scale, hysteresis on) and DOUT low, trying the option
    sets in turn, and the decks with the controller, which start in that
    state, and the gain decks, whose pins are the same, begin from that point
    and reach it in a few direct iterations. The trip deck starts from it as
    well, although its code and hysteresis differ: without it the resized
    discriminator's hysteresis-on sweeps at ss_cold failed gmin and source
    stepping under every option set, and with it every sweep of that deck
    converged at the five corners and on two mismatch samples.
    """
    if header in _nodesets:
        return _nodesets[header]
    name = f"op{len(_nodesets)}"
    body_lines = [
        f".param noise_rms=0 vth={QUIET_VTH:g} vth_at=0",
        static_pins(32, 1),
        "Vsup   vdd   0  {vdd}",
        ".control",
        "op",
        f"print all > {name}.txt",
        ".endc",
    ]
    run_static(folder, name, "operating point", "\n".join(body_lines), header)

    lines = []
    for number, line in enumerate((Path(folder) / f"{name}.txt").read_text().splitlines(), 1):
        node, equals, value = line.partition(" = ")
        if not equals:
            raise measure.MeasureError(f"{name}.txt:{number}: no value in '{line.strip()}'")
        if NODESET_NODES.fullmatch(node.strip()) and not PIN_NODES.fullmatch(node.strip()):
            lines.append(f".nodeset v({node.strip()})={float(value):.9g}")
    if not lines:
        raise measure.MeasureError(f"{name}.txt holds no node of the channel")
    (Path(folder) / f"{name}.inc").write_text("\n".join(lines) + "\n")
    _nodesets[header] = f".include {name}.inc"
    return _nodesets[header]


def run_static(folder, name, title, body, header):
    """Run a deck with static pins, trying the option sets of OP_OPTIONS in turn.

    The extracted DAC and the one-shot's stacks made a DC sweep's first point
    fail its operating point at one sample and a corner, where the configured
    stepping and the transient fallback both failed. A run that errs or falls
    back to a transient point is run again with the next option set, and the
    log says so.
    """
    failures = []
    for options in OP_OPTIONS:
        text = spicerun.deck(title, (options + "\n" if options else "") + body, header)
        try:
            log = spicerun.run(folder, name, text)
        except spicerun.SpiceError as error:
            failures.append(str(error))
        else:
            if "transient op started" not in log.lower():
                return log
            failures.append(f"{name}: transient operating point")
        print(f"{failures[-1]}; run again with the next options", file=sys.stderr)
    raise spicerun.SpiceError("; ".join(failures))


def read_gain(path):
    """Charge gain (V/fC) of the 10 fC hit from a wrdata file of SO and VBL."""
    time, (v_so, v_vbl) = measure.read_wrdata(path, 2)
    return measure.charge_gain_mv_fc(time, v_so, v_vbl, HIT_START, Q_GAIN) * 1e-3


def gain_and_noise(folder, header, name="gain"):
    """Charge gain at SO (V/fC) from a 10 fC hit, and the noise between the
    pair's gates TA and TB (V rms), where the discriminator decides and the
    trim resistors add their own."""
    body = "\n".join([
        operating_point(folder, header),
        ".param noise_rms=0 vth=5m vth_at=0",
        static_pins(32, 1),
        "Vsup   vdd   0  {vdd}",
        f"Xhit   tube  0  hit q={Q_GAIN:g} td={HIT_START:g}",
        "Inoise tube  0  dc 0 ac 1",
        ".control",
        f"tran 0.1n {GAIN_STOP:g} 0 0.5n",
        f"wrdata {name}.txt v(xch.so) v(vbl)",
        "noise v(xch.ta,xch.tb) inoise dec 20 1k 10G",
        "setplot noise1",
        f"wrdata {name}_noise_pair.txt onoise_spectrum",
        ".endc",
    ])
    spicerun.run(folder, name, spicerun.deck("gain and noise", body, header))
    gain = read_gain(Path(folder) / f"{name}.txt")
    frequency, (density,) = measure.read_wrdata(Path(folder) / f"{name}_noise_pair.txt", 1)
    return gain, measure.noise_rms(frequency, density)


def trip_lines(name, label, span, step, release=False, shift=0.0):
    """Control lines for one trip of DOUT, written to `name`.txt as `label`.

    A fire is swept from +span down, where DOUT starts low, and a release
    from -span up, where it starts high. A shift starts the sweep that much
    beyond the span, which moves every point by it.
    """
    sign = -1 if release else 1
    return [
        f"dc vth {sign * (span + shift):g} {-sign * span:g} {-sign * step:g}",
        f"meas dc {label} find v-sweep when v(dout)=v(half) cross=1",
        f"echo \"{label} = $&{label}\" >> {name}.txt",
    ]


def code_lines(code, vdd):
    """Control lines that set the static pins to `code`."""
    return [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0:g}" for bit in range(6)]


def pin_lines(code, vdd, hyst):
    """Control lines that set the trim code and hysteresis at the deck's own supply."""
    return [f"alter vhyst dc={vdd * hyst:g}", *code_lines(code, vdd)]


def supply_lines(code, vdd, temp):
    """Control lines that move the static pins' deck to another supply and temperature."""
    return [
        f"option temp={temp:g}",
        f"alter vsup dc={vdd:g}",
        f"alter vhalf dc={vdd / 2:g}",
        "alter vhyst dc=0",
        "alter vsrch dc=0",
        *code_lines(code, vdd),
    ]


def at_fault(text):
    """Whether a part of a log shows a transient operating point, an error or a fault."""
    lowered = text.lower()
    if "transient op started" in lowered:
        return True
    return any(line.strip().startswith("error") or any(fault in line for fault in spicerun.FAULTS)
               for line in lowered.splitlines())


def fallen_sweeps(log, labels):
    """Labels of the sweeps whose part of a trip deck's log is at fault.

    The part of a sweep runs from its label on stderr to the next label.
    Raises if a label is missing or the log is at fault before the first.
    """
    marks = list(SWEEP_LINE.finditer(log))
    if [mark.group(1) for mark in marks] != list(labels):
        raise spicerun.SpiceError("the trip deck did not reach every sweep")
    if at_fault(log[:marks[0].start()]):
        raise spicerun.SpiceError("the trip deck failed ahead of its first sweep")
    ends = [mark.start() for mark in marks[1:]] + [len(log)]
    return [mark.group(1) for mark, end in zip(marks, ends) if at_fault(log[mark.end():end])]


def kept_figures(path, dropped):
    """The 'name = number' lines of `path` other than those named in `dropped`,
    whose values a failed sweep may have left empty."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        label, equals, value = (part.strip() for part in line.partition("="))
        if not equals or label in dropped:
            continue
        try:
            figures[label] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: not a number for {label}") from None
    return figures


def found_code_trips(folder, header, code, vdd, others=(), ends=(), hyst_step=TRIP_STEP,
                     name="trips"):
    """Every trip of a run after its search, in one deck, which saves a
    netlist expansion a sweep.

    At the run's own supply `vdd` and temperature: the found code's firing
    trip with hysteresis off, its firing and release trips with hysteresis
    on, and the firing trip of each (label, code, span, step) of `others`
    with hysteresis off (all in V). Then at each (vdd, temp) of `ends`, with
    hysteresis off: the charge gain of a 10 fC hit (V/fC) with the threshold
    5 mV off, and the found code's firing trip. Returns the figures by label
    (fire_off, fire_on, release_on and the others' labels) and a list of
    (gain, fire) for the ends.

    Every sweep starts from the run's operating point, which has DOUT low.
    The release sweep starts with DOUT high, but 10 mV below the baseline the
    latch has one state, so the start point only seeds the iterations.

    Each sweep sets its own pins, and its first point is a fresh operating
    point, so the sweeps that fell back or failed run again by themselves
    in a second deck, `name`_shifted, on grids moved half a step. That deck
    takes the option sets in turn and refuses any transient operating point.
    """
    sweeps = [
        ("fire_off", pin_lines(code, vdd, 0), TRIMMED_SPAN, TRIP_STEP, False),
        ("fire_on", pin_lines(code, vdd, 1), TRIMMED_SPAN, hyst_step, False),
        ("release_on", pin_lines(code, vdd, 1), TRIMMED_SPAN, hyst_step, True),
    ]
    sweeps += [(label, pin_lines(other, vdd, 0), span, step, False)
               for label, other, span, step in others]
    for index, (end_vdd, end_temp) in enumerate(ends):
        setup = [
            *supply_lines(code, end_vdd, end_temp),
            "alter vth dc=5m",
            f"tran 0.1n {GAIN_STOP:g} 0 0.5n",
            f"wrdata {name}_gain{index}.txt v(xch.so) v(vbl)",
        ]
        sweeps.append((f"fire_end{index}", setup, TRIMMED_SPAN, TRIP_STEP, False))

    def body(chosen, results, shift):
        lines = [f"echo \"code = {code}\" > {results}.txt"]
        for label, setup, span, step, release in chosen:
            lines += [
                f"echo \"{SWEEP_MARK} {label}\" >> /dev/stderr",
                *setup,
                *trip_lines(results, label, span, step, release, shift * step),
            ]
        return "\n".join([
            operating_point(folder, header),
            ".param noise_rms=0 vth=0 vth_at=0",
            static_pins(code, 0),
            "Vsup   vdd   0  {vdd}",
            "Vhalf  half  0  {vdd/2}",
            f"Xhit   tube  0  hit q={Q_GAIN:g} td={HIT_START:g}",
            ".save v(xch.so) v(vbl) v(dout) v(half)",
            ".control",
            *lines,
            ".endc",
        ])

    # every sweep on its own grid, first option set
    title = f"trip points of code {code}"
    text = spicerun.deck(title, OP_OPTIONS[0] + "\n" + body(sweeps, name, 0.0), header)
    path = Path(folder) / f"{name}.log"
    path.unlink(missing_ok=True)
    try:
        log, failure = spicerun.run(folder, name, text), None
    except spicerun.SpiceError as error:
        if not path.is_file():
            raise
        log, failure = path.read_text(), error
    fallen = fallen_sweeps(log, [sweep[0] for sweep in sweeps])
    if failure is not None and not fallen:
        raise failure
    figures = kept_figures(Path(folder) / f"{name}.txt", fallen)

    # fallen sweeps half a step over
    if fallen:
        print(f"{name}: {', '.join(fallen)} fell back or failed; run again half a step over",
              file=sys.stderr)
        retry = f"{name}_shifted"
        chosen = [sweep for sweep in sweeps if sweep[0] in fallen]
        run_static(folder, retry, title, body(chosen, retry, 0.5), header)
        figures.update(measure.read_figures(Path(folder) / f"{retry}.txt"))

    held = [(read_gain(Path(folder) / f"{name}_gain{index}.txt"), figures[f"fire_end{index}"])
            for index in range(len(ends))]
    return figures, held


def stage_logic(folder, start_at=START_AT):
    """Copy the compiled controller into the run folder, where d_cosim finds
    it, and write the controller's digital stimulus beside it."""
    compiled = ROOT / "build" / "rtl" / "trim_sar.vvp"
    if not compiled.is_file():
        raise spicerun.SpiceError(f"{compiled} is missing: run make build")
    shutil.copyfile(compiled, Path(folder) / compiled.name)
    (Path(folder) / "trim_stimulus.txt").write_text(logic_stimulus(start_at))


def search(folder, header, noise, name="search"):
    """Run the trim search through the controller and return the code it leaves."""
    stage_logic(folder)
    stop = busy_end() + CLOCK_PERIOD
    bits = [f"trim{bit}" for bit in range(5, -1, -1)]
    body = "\n".join([
        operating_point(folder, header),
        f".param vth=0 vth_at={stop + 1e-6:g} {idle_params()} {noise_params(noise)}",
        "Vsup   vdd   0  {vdd}",
        "Vhalf  half  0  {vdd/2}",
        logic_pins(),
        ".save " + " ".join(f"v({node})" for node in SEARCH_NODES),
        ".control",
        f"tran 10n {stop:g}TRAN_LIMIT",
        "meas tran busy_start when v(search)=v(half) rise=1",
        "meas tran busy_end when v(search)=v(half) fall=1",
        f"echo \"busy_start = $&busy_start\" > {name}.txt",
        f"echo \"busy_end = $&busy_end\" >> {name}.txt",
        *(line for bit in bits for line in (
            f"meas tran {bit}_end find v({bit}) at={stop - 10e-9:g}",
            f"echo \"{bit} = $&{bit}_end\" >> {name}.txt",
        )),
        f"meas tran vdd_end find v(vdd) at={stop - 10e-9:g}",
        f"echo \"vdd = $&vdd_end\" >> {name}.txt",
        ".endc",
    ])
    run_cosim(folder, name, "trim search", body, header, SEARCH_ATTEMPTS)
    return decode_code(measure.read_figures(Path(folder) / f"{name}.txt"))


def run_cosim(folder, name, title, body, header, attempts=COSIM_ATTEMPTS):
    """Run a deck with the controller, whose tran line ends in TRAN_LIMIT.

    A run that stops on a time reversal or a step too small is run again with
    the next attempt's options, and the log says so. Any other error, or a
    stop at every attempt, raises.
    """
    for options, max_step in attempts:
        limit = "" if max_step is None else f" 0 {max_step:g}"
        text = spicerun.deck(title, options + "\n" + body.replace("TRAN_LIMIT", limit), header)
        try:
            spicerun.run(folder, name, text)
            failure = None
        except spicerun.SpiceError as error:
            failure = error
        path = Path(folder) / f"{name}.log"
        if not path.is_file():
            raise failure
        log = path.read_text().lower()
        if "transient op started" in log:
            raise spicerun.SpiceError(f"{name}: the operating point fell back to a transient op, "
                                      "from which the controller cannot start") from failure
        if failure is None:
            return log
        if not any(reason in log for reason in RETRIED) or (options, max_step) == attempts[-1]:
            raise failure
        print(f"{name}: {failure}; run again with the next options", file=sys.stderr)


def decode_code(figures):
    """The code on the trim pins once SEARCH has fallen, MSB first."""
    if not START_AT < figures["busy_start"] < START_AT + 5 * CLOCK_PERIOD:
        raise measure.MeasureError("the search did not start on START")
    if not figures["busy_end"] > figures["busy_start"]:
        raise measure.MeasureError("the search did not finish")
    level = 0.5 * figures["vdd"]
    code = 0
    for bit in range(5, -1, -1):
        code = 2 * code + int(figures[f"trim{bit}"] > level)
    return code
