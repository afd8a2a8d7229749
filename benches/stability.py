#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py  loop gain of the preamp and shaper, two-run probes
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
TOP = "bhidra_channel"
PROBED = "bhidra_channel_probe"

# Each loop opens between its return node, renamed here, and its input gate
LOOPS = {
    "preamp": ("Xpreamp", 1, "pfb", "in"),
    "shaper": ("Xshaper", 1, "sfb", "sum"),
}


class ProbeError(ValueError):
    pass


def probed_top(text):
    """The top with each loop's return node cut loose and brought out as a port."""
    lines = text.splitlines()
    result = []
    found = {name: 0 for name in LOOPS}
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", TOP]:
            line = line.replace(f".subckt {TOP}", f".subckt {PROBED}", 1)
        elif fields[:2] == [".ends", TOP]:
            line = f".ends {PROBED}"
        elif fields and fields[0].startswith("X"):
            for name, (instance, position, port, _) in LOOPS.items():
                if fields[0] == instance:
                    fields[1 + position] = port.upper()
                    line = " ".join(fields)
                    found[name] += 1
        result.append(line)
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise ProbeError(f"the top has no single instance for: {', '.join(missing)}")
    # extra ports go on the last line of the header, which may continue
    header_end = next(index for index, line in enumerate(result) if line.startswith(f".subckt {PROBED}"))
    while result[header_end + 1].startswith("+"):
        header_end += 1
    extra = " ".join(port.upper() for _, _, port, _ in LOOPS.values()) + " SUM"
    result[header_end] += " " + extra
    return "\n".join(result) + "\n"


def probed_fixture(text):
    """channel.inc with the probed top and its loop ports.

    The text is pasted into a deck in the run folder, so its own includes
    are made absolute against benches/.
    """
    pattern = re.compile(rf"^(\+\s+){TOP}\s*$", re.MULTILINE)
    fixture, count = pattern.subn(rf"\1pfb sfb sum {PROBED}", text)
    if count != 1:
        raise ProbeError("channel.inc has no single instance of the top")
    include = re.compile(r"^\.include\s+(?!/)(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
    return include.sub(lambda match: f".include {ROOT / 'benches' / match.group(1)}", fixture)


def probes():
    lines = []
    for name, (_, _, port, gate) in LOOPS.items():
        lines += [
            f"Vprobe_{name}  {gate}  {port}  dc 0 ac {{{name}_v}}",
            f"Iprobe_{name}  0  {gate}  dc 0 ac {{{name}_i}}",
        ]
    return "\n".join(lines)


def control():
    """Two AC runs a loop, one injecting voltage and one current, then the loop gain."""
    lines = [".control"]
    plot = 0
    for name, (_, _, _, gate) in LOOPS.items():
        for run in ("v", "i"):
            plot += 1
            lines += [
                *(f"alterparam {other}_{kind} = {int(other == name and kind == run)}"
                  for other in LOOPS for kind in ("v", "i")),
                "reset",
                "ac dec 40 1k 10G",
                f"let node_{run} = v({gate})",
                f"let current_{run} = i(vprobe_{name})",
            ]
        first = f"ac{plot - 1}"
        lines += [
            f"let loop = -1/(1 - 1/(2*({first}.current_v*node_i - {first}.node_v*current_i)"
            f" + {first}.node_v + current_i))",
            "let gain_db = db(loop)",
            "let phase_deg = 180/pi*cph(loop)",
            f"meas ac cross_{name} when gain_db=0 fall=1",
            f"meas ac phase_{name} find phase_deg at=cross_{name}",
            f"let pm = 180 + phase_{name}",
            f"echo \"pm_{name}_deg = $&pm\" >> stability.txt",
            f"echo \"unity_{name}_mhz = $&cross_{name}\" >> stability.txt",
        ]
    lines.append(".endc")
    return "\n".join(lines)


# With the resized discriminator the spice3 gmin stepping spent 10 minutes at
# ss_cold and failed every AC operating point, where dynamic stepping took 21 s
OP_OPTIONS = (".options noopiter gminsteps=1", ".options gminsteps=1", "")


def run_with_fallback(folder, body, header):
    """Run the loop-gain deck, trying each option set until every AC run has its operating point."""
    failures = []
    for options in OP_OPTIONS:
        (folder / "stability.txt").write_text("")
        text = spicerun.deck("loop gain", (options + "\n" if options else "") + body, header, channel=False)
        try:
            log = spicerun.run(folder, "stability", text)
        except spicerun.SpiceError as error:
            failures.append(str(error))
        else:
            lowered = log.lower()
            if "operating point failed" not in lowered and "transient op started" not in lowered:
                return log
            failures.append("stability: an AC operating point failed or fell back to a transient one")
        print(f"{failures[-1]}; run again with the next options", file=sys.stderr)
    raise spicerun.SpiceError("; ".join(failures))


def main():
    folder = Path(spicerun.environment("SIGNOFF_DIR"))
    header = spicerun.corner_header()
    top = probed_top((ROOT / "ip" / f"{TOP}.spice").read_text())
    fixture = probed_fixture((ROOT / "benches" / "channel.inc").read_text())
    params = " ".join(f"{name}_{kind}=0" for name in LOOPS for kind in ("v", "i"))
    body = "\n".join([
        top,
        fixture,
        f".param noise_rms=0 vth=5m vth_at=0 {params}",
        f".param code=32 hyst=1 search=0",
        f".include {ROOT / 'benches' / 'static_pins.inc'}",
        "Vsup   vdd   0  {vdd}",
        probes(),
        control(),
    ])
    run_with_fallback(folder, body, header)
    figures = measure.read_figures(folder / "stability.txt")
    for name in LOOPS:
        print(f"pm_{name}_deg = {figures[f'pm_{name}_deg']:.6g}")
        print(f"unity_{name}_mhz = {figures[f'unity_{name}_mhz'] * 1e-6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spicerun.SpiceError, ProbeError, KeyError) as error:
        print(f"stability.py: {error}", file=sys.stderr)
        sys.exit(1)
