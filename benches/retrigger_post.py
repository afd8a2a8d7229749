#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# retrigger_post.py  one-shot pulses for a recorded release
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "retrigger_dout.inc"
DIN_RISES = 2
HIT_AT = 100e-9
EDGE_BAND = (0.02, 0.98)


def count(folder):
    time, (v_out, v_din) = measure.read_wrdata(folder / "retrigger.txt", 2)
    level = 0.5 * v_din.max()
    rises = len(measure.pulses(time, v_din, level))

    # without its refire the record no longer holds the failing release
    if rises != DIN_RISES:
        raise measure.MeasureError(f"{rises} DIN rises, expected {DIN_RISES}")
    return len(measure.pulses(time, v_out, level))


def record(source, target, vdd, note):
    """Write DOUT of a dev run (wrdata, DOUT first) as the bench's PWL source."""
    time, (v_dout, *_) = measure.read_wrdata(source, len(np.loadtxt(source, max_rows=1)) // 2)
    low, high = EDGE_BAND[0] * vdd, EDGE_BAND[1] * vdd
    moving = np.nonzero((v_dout > low) & (v_dout < high))[0]
    if moving.size == 0:
        raise measure.MeasureError(f"{source}: DOUT never switches")

    # edges as recorded, rails in between
    keep = np.unique(np.clip(np.concatenate([moving - 1, moving, moving + 1]), 0, time.size - 1))
    shift = HIT_AT - time[moving[0]]
    points = [(0.0, 0.0)] + [(time[i] + shift, v_dout[i] / vdd) for i in keep]
    lines = [f"* {line}" for line in note] + ["Vdin     din_set  0  pwl("]
    lines += [f"+ {t:.6e} {{{level:.5f}*vdd}}" for t, level in points]
    lines.append("+ )")
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) >= 2 and argv[1] == "record":
        if len(argv) != 5:
            print("usage: retrigger_post.py record WRDATA VDD NOTE", file=sys.stderr)
            return 2
        try:
            record(Path(argv[2]), CASE, float(argv[3]), argv[4].split("|"))
        except (measure.MeasureError, ValueError) as error:
            print(f"retrigger_post.py: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        pulses = count(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except measure.MeasureError as error:
        print(f"retrigger_post.py: {error}", file=sys.stderr)
        return 1
    print(f"pulses = {pulses}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
