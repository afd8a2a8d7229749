#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rctimer_post.py  RC timer's period against the corner's sheet values
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# tt at 27 C and 1.20 V, the reference of every ratio
PERIOD_TYP = 192.068e-9
RSH_TYP = 260.0
CAREA_TYP_FF = 1.5


def figures(folder):
    raw = measure.read_figures(folder / "rctimer.txt")
    rc_ratio = raw["rsh_ohm"] / RSH_TYP * raw["carea_ff"] / CAREA_TYP_FF
    ratio = raw["period_s"] / PERIOD_TYP
    ratio27 = raw["period27_s"] / PERIOD_TYP
    return {
        "period_ns": raw["period_s"] * 1e9,
        "period_ratio": ratio,
        "rc_ratio": rc_ratio,
        "err_pct": (ratio / rc_ratio - 1) * 100,
        "period27_ns": raw["period27_s"] * 1e9,
        "period27_ratio": ratio27,
        "err27_pct": (ratio27 / rc_ratio - 1) * 100,
        "drift_pct": (raw["period_s"] / raw["period27_s"] - 1) * 100,
        "on_ua": raw["on_ua"] + raw["en_ua"],
        "en_ua": raw["en_ua"],
        "off_na": raw["off_ua"] * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder)
    except (measure.MeasureError, KeyError) as error:
        print(f"rctimer_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
