#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run and the tot run
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
WALK_CHARGES = (5, 10, 20, 50, 100, 200, 500)
SIZE = (5.6, 3.6)
DPI = 110


class PlotError(ValueError):
    pass


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > 150_000:
        raise PlotError(f"{path} is over 150 kB")
    print(f"wrote {path}")


# ============================================================================
# Curves
# ============================================================================

def shaper_output(tot, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for charge in (5, 100, 500):
        time, (v_so, v_vbl, _) = measure.read_wrdata(tot / f"so_{charge}f.txt", 3)
        distance = (v_vbl - v_so) - np.median((v_vbl - v_so)[time < 45e-9])
        axes.plot(time * 1e6 - 0.05, distance * 1e3, label=f"{charge} fC")
    axes.set_xscale("symlog", linthresh=0.3)
    axes.set_xlim(-0.02, 12)
    axes.set_xlabel("time after the hit (us)")
    axes.set_ylabel("VBL - SO (mV)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out / "so_pulses.png", "schematic front end, extracted disc and DAC; tot run at tt, current uncut")


def delay_against_charge(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = measure.read_logged_figures(spec / "walk" / corner / "post.log")
        delays = [values[f"delay_{charge}f_ns"] for charge in WALK_CHARGES]
        axes.plot(WALK_CHARGES, delays, marker="o", label=f"{corner}, walk {max(delays) - min(delays):.2f} ns")
    axes.set_xscale("log")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("OUT delay after the hit (ns)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "walk.png", "walk bench, 2 fC threshold; make signoff")


def enc_against_capacitance(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        model = measure.read_logged_figures(spec / "model" / corner / "command.log")
        points = sorted((float(name[4:-4]), value) for name, value in model.items()
                        if re.fullmatch(r"enc_\d+pf_e", name))
        if len(points) < 3:
            raise PlotError(f"the model at {corner} gives {len(points)} points of ENC")
        capacitance, enc = zip(*points)
        line, = axes.plot(capacitance, enc, label=f"model, {corner}")
        transistor = measure.read_logged_figures(spec / "enc" / corner / "post.log")["enc_e"]
        axes.plot([10], [transistor], marker="s", color=line.get_color(), linestyle="none")
    axes.axhline(1500, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("tube capacitance (pF), 470 pF coupling")
    axes.set_ylabel("ENC (e rms)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "enc_cdet.png", "lines: model bench; squares: enc bench (transistors); make signoff")


def offset_before_after(spec, out):
    paths = sorted((spec / "trim").glob("tt_sample_*/command.log"),
                   key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(paths) < 10:
        raise PlotError(f"{len(paths)} trim samples, fewer than 10")
    rows = [measure.read_logged_figures(path) for path in paths]
    numbers = [int(path.parent.name.rsplit("_", 1)[1]) for path in paths]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(numbers, [row["pre_offset_fc"] for row in rows], "o", label="before trim, mid code")
    axes.plot(numbers, [row["offset_fc"] for row in rows], "s", label="after trim (magnitude)")
    axes.axhline(0.5, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-0.5, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset (fC)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "offset_trim.png", "trim bench, 30 mismatch samples at tt; make signoff")


def oneshot_output(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, (v_out, v_din) = measure.read_wrdata(spec / "oneshot" / corner / "oneshot.txt", 2)
        edges = measure.pulses(time, v_din, 0.5 * v_din.max())
        if not edges:
            raise PlotError(f"no DIN pulse in the oneshot run at {corner}")
        start = edges[0][0]
        window = (time > start - 20e-9) & (time < start + 150e-9)
        axes.plot((time[window] - start) * 1e9, v_out[window], label=corner)
    axes.set_xlabel("time after DIN's edge (ns)")
    axes.set_ylabel("OUT into 2 pF (V)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "oneshot.png", "oneshot bench, 5 ns DIN; make signoff")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "bhidra" / "spec"))
    parser.add_argument("--tot", default=str(ROOT / "build" / "datasheet" / "tot" / "spec" / "tot" / "tt"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    spec, tot, out = Path(arguments.spec), Path(arguments.tot), Path(arguments.out)
    try:
        shaper_output(tot, out)
        delay_against_charge(spec, out)
        enc_against_capacitance(spec, out)
        offset_before_after(spec, out)
        oneshot_output(spec, out)
    except (PlotError, measure.MeasureError, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
