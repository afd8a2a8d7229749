#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# disc_post.py  DOUT pulse count of the disc bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (v_dout,) = measure.read_wrdata(folder / "dout.txt", 1)
        level = 0.5 * float(os.environ["SIGNOFF_VDD"])
        events = measure.pulses(time, v_dout, level)
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"disc_post.py: {error}", file=sys.stderr)
        return 1
    for line in (folder / "disc.txt").read_text().splitlines():
        print(line)
    print(f"pulses = {len(events)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
