#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain.py  trim search, then four hits at a 2 fC threshold
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
import trimrun  # noqa: E402

THRESHOLD_FC = 2.0
HITS_FC = (1, 5, 100, 500)
SPACING = 3e-6
TAIL_CUT = 2.9e-6


def main():
    folder = Path(spicerun.environment("SIGNOFF_DIR"))
    header = spicerun.corner_header()

    gain, noise = trimrun.gain_and_noise(folder, header)
    vth = THRESHOLD_FC * gain

    # The threshold is set as the search ends. Held at zero with hysteresis
    # on, noise fired DOUT at random in the gap before the first hit.
    threshold_at = trimrun.busy_end()
    first_hit = trimrun.search_end() + 1e-6
    stop = first_hit + len(HITS_FC) * SPACING
    hits = [
        f"Xhit{index} tube 0 hit q={charge}f td={first_hit + index * SPACING:g} tcut={TAIL_CUT:g}"
        for index, charge in enumerate(HITS_FC)
    ]
    body = "\n".join([
        trimrun.operating_point(folder, header),
        f".param vth={vth:g} vth_at={threshold_at:g} {trimrun.idle_params()} "
        f"{trimrun.noise_params(noise, white_at=threshold_at)}",
        "Vsup   vdd   0  {vdd}",
        trimrun.logic_pins(),
        *hits,
        ".save v(out) v(search) v(vdd)",
        ".control",
        f"tran 10n {stop:g}TRAN_LIMIT",
        "wrdata chain.txt v(out) v(search) v(vdd)",
        ".endc",
    ])
    trimrun.stage_logic(folder)
    trimrun.run_cosim(folder, "chain", "whole channel", body, header)

    time, (v_out, v_search, v_vdd) = measure.read_wrdata(folder / "chain.txt", 3)
    level = 0.5 * v_vdd[-1]
    busy = measure.pulses(time, v_search, level)
    if not busy or busy[-1][1] > threshold_at:
        raise measure.MeasureError("the trim search did not finish before the threshold was set")
    count = sum(1 for rise, _ in measure.pulses(time, v_out, level) if rise > threshold_at)

    print(f"gain_mv_fc = {gain * 1e3:.6g}")
    print(f"vth_mv = {vth * 1e3:.6g}")
    print(f"tail_cut_us = {TAIL_CUT * 1e6:.6g}")
    print(f"pulses = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spicerun.SpiceError, KeyError) as error:
        print(f"chain.py: {error}", file=sys.stderr)
        sys.exit(1)
