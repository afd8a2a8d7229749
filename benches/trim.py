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


def main():
    folder = Path(spicerun.environment("SIGNOFF_DIR"))
    header = spicerun.corner_header()
    vdd = float(spicerun.environment("SIGNOFF_VDD"))
    temp = float(spicerun.environment("SIGNOFF_TEMP"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    gain, noise_pair = trimrun.gain_and_noise(folder, header)
    to_fc = 1.0 / gain

    code = trimrun.search(folder, header, noise_pair)

    # code found at room temperature, to be held at the corner
    at_room = (vdd, temp) == (TRIM_VDD, TRIM_TEMP)
    if not sample and not at_room:
        room = spicerun.corner_header(vdd=TRIM_VDD, temp=TRIM_TEMP)
        room_code = trimrun.search(folder, room, noise_pair, name="room_search")

    # Every trip in one deck: the mid code before trim, hysteresis off, a
    # corner's room code and end codes, then the found code with hysteresis
    # off and on, and a sample's code held at the supply and temperature ends
    others = [("fire_pre", MID_CODE, trimrun.TRIP_SPAN, REPORT_STEP)]
    if not sample:
        if not at_room:
            others.append(("fire_room", room_code, trimrun.TRIMMED_SPAN, trimrun.TRIP_STEP))
        others += [(f"fire_end{end}", end, RANGE_SPAN, RANGE_STEP) for end in END_CODES]
    ends = SAMPLE_EXTREMES if sample else ()
    trips, held_ends = trimrun.found_code_trips(folder, header, code, vdd, others, ends,
                                                hyst_step=REPORT_STEP)
    fire = trips["fire_pre"]
    fire_off, fire_on, release_on = trips["fire_off"], trips["fire_on"], trips["release_on"]
    offset = abs(fire_off) * to_fc
    if sample or at_room:
        held = max([abs(end_fire) / end_gain for end_gain, end_fire in held_ends] + [offset])
    else:
        held = abs(trips["fire_room"]) * to_fc

    # trim range at the corner, from the two end codes
    if not sample:
        span_fc = abs(trips[f"fire_end{END_CODES[1]}"] - trips[f"fire_end{END_CODES[0]}"]) * to_fc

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
