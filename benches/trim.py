#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  offset before and after the trim search
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
import trimrun  # noqa: E402

MID_CODE = 32
END_CODES = (0, 63)
LSB_MIN_CODES = 4
RANGE_SPAN = 0.08
# the offset before trim and the hysteresis window are reported, not bound
REPORT_STEP = 2e-4
RANGE_STEP = 5e-4

# Production trim runs at room temperature and nominal supply
TRIM_VDD = 1.2
TRIM_TEMP = 27

# A mismatch sample holds its code at both ends of the supply and temperature ranges
SAMPLE_EXTREMES = ((1.08, 70), (1.32, -10))


def held_offsets(folder, points, code):
    """Offsets of a held code at other supplies and temperatures, in fC.

    Each point is (header, gain), and a gain of None is measured here.
    """
    offsets = []
    for index, (header, gain) in enumerate(points):
        if gain is None:
            gain, fire = trimrun.held_trip(folder, header, code, f"held{index}")
        else:
            fire = trimrun.trip_points(folder, header, code, 0, f"held{index}", release=False,
                                       span=trimrun.TRIMMED_SPAN)
        offsets.append(abs(fire) / gain)
    return offsets


def main():
    folder = Path(spicerun.environment("SIGNOFF_DIR"))
    header = spicerun.corner_header()
    vdd = float(spicerun.environment("SIGNOFF_VDD"))
    temp = float(spicerun.environment("SIGNOFF_TEMP"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    gain, noise_pair = trimrun.gain_and_noise(folder, header)
    to_fc = 1.0 / gain

    # before trim: mid code, hysteresis off
    fire = trimrun.trip_points(folder, header, MID_CODE, 0, "pre", release=False, step=REPORT_STEP)

    code = trimrun.search(folder, header, noise_pair)

    # after trim: the found code, hysteresis off, then on
    fire_off = trimrun.trip_points(folder, header, code, 0, "post", release=False,
                                   span=trimrun.TRIMMED_SPAN)
    fire_on, release_on = trimrun.trip_points(folder, header, code, 1, "hyst",
                                              span=trimrun.TRIMMED_SPAN, step=REPORT_STEP)
    offset = abs(fire_off) * to_fc

    # code found at room temperature, held at the corner or the range's ends
    at_room = (vdd, temp) == (TRIM_VDD, TRIM_TEMP)
    if sample:
        extremes = [(spicerun.corner_header(vdd=end_vdd, temp=end_temp), None)
                    for end_vdd, end_temp in SAMPLE_EXTREMES]
        held = max(held_offsets(folder, extremes, code) + [offset])
    elif at_room:
        held = offset
    else:
        room = spicerun.corner_header(vdd=TRIM_VDD, temp=TRIM_TEMP)
        room_code = trimrun.search(folder, room, noise_pair, name="room_search")
        held = max(held_offsets(folder, [(header, gain)], room_code))

    # trim range at the corner, from the two end codes
    if not sample:
        ends = [trimrun.trip_points(folder, header, end, 0, f"end{end}", release=False,
                                   span=RANGE_SPAN, step=RANGE_STEP)
                for end in END_CODES]
        span_fc = abs(ends[1] - ends[0]) * to_fc

    figures = {
        "gain_mv_fc": gain * 1e3,
        "noise_pair_uv": noise_pair * 1e6,
        "code": code,
        "pre_offset_fc": fire * to_fc,
        "offset_fc": offset,
        "offset_held_fc": held,
        "hyst_mid_fc": 0.5 * (fire_on + release_on) * to_fc,
        "hyst_width_fc": abs(release_on - fire_on) * to_fc,
    }
    if not sample:
        figures["range_fc"] = span_fc
        figures["lsb_fc"] = span_fc / (END_CODES[1] - END_CODES[0])
    elif abs(code - MID_CODE) >= LSB_MIN_CODES:
        # a sample's step from the trips at mid code and at its own code, which
        # the dispersion model takes as the DAC's spread
        figures["lsb_fc"] = abs(fire - fire_off) / abs(code - MID_CODE) * to_fc
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spicerun.SpiceError, KeyError, ValueError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
