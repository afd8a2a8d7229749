#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py  figures from the waveforms that a deck wrote
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

HIT_START = 50e-9
Q_SMALL = 10e-15
Q_LARGE = 100e-15


def enc(folder):
    time, (v_so, v_vbl) = measure.read_wrdata(folder / "gain.txt", 2)
    gain = measure.charge_gain_mv_fc(time, v_so, v_vbl, HIT_START, Q_SMALL)
    frequency, (density,) = measure.read_wrdata(folder / "noise.txt", 1)
    rms = measure.noise_rms(frequency, density)
    return {
        "gain_mv_fc": gain,
        "noise_uv": rms * 1e6,
        "enc_e": measure.enc_electrons(rms, gain),
    }


def tail(folder):
    time, (v_so, v_vbl) = measure.read_wrdata(folder / "tail.txt", 2)
    at, worst = measure.tail_pct(time, v_so, v_vbl, HIT_START)
    peak, peak_time = measure.pulse_peak(time, v_so, v_vbl, HIT_START)
    return {"tail_pct": at, "tail_max_pct": worst, "peak_mv": peak * 1e3, "peak_ns": peak_time * 1e9}


def linearity(folder):
    peaks = []
    for name in ("small.txt", "large.txt"):
        time, (v_so, v_vbl) = measure.read_wrdata(folder / name, 2)
        peaks.append(measure.pulse_peak(time, v_so, v_vbl, HIT_START)[0])
    return {
        "peak_10fc_mv": peaks[0] * 1e3,
        "peak_100fc_mv": peaks[1] * 1e3,
        "lin_err_pct": measure.linearity_err_pct(*peaks),
    }


def walk(folder):
    figures = measure.read_figures(folder / "walk.txt")
    delays = {name: value for name, value in figures.items() if name.startswith("delay_")}
    if len(delays) != 7:
        raise measure.MeasureError(f"walk.txt holds {len(delays)} delays, expected 7")
    result = {"walk_ns": measure.walk_ns(delays), "vth_mv": figures["vth_v"] * 1e3}
    for name, value in delays.items():
        result[name + "_ns"] = value * 1e9
    return result


def tot(folder):
    figures = measure.read_figures(folder / "tot.txt")
    widths = {name: value for name, value in figures.items() if name.startswith("tot_")}
    if len(widths) != 4:
        raise measure.MeasureError(f"tot.txt holds {len(widths)} widths, expected 4")
    if any(value <= 0 for value in widths.values()):
        raise measure.MeasureError("a time over threshold is not positive")
    result = {"vth_mv": figures["vth_v"] * 1e3}
    for name, value in widths.items():
        result[name + "_us"] = value * 1e6
    return result


def oneshot(folder):
    time, (v_out, v_din) = measure.read_wrdata(folder / "oneshot.txt", 2)
    level = 0.5 * v_din.max()
    events = measure.pulses(time, v_din, level)
    starts = [rise for rise, _ in events]
    # the dropout case shows as two DIN pulses 30 ns apart; they form one event
    groups = [starts[0]]
    for start in starts[1:]:
        if start - groups[-1] > 500e-9:
            groups.append(start)
    if len(groups) != 3:
        raise measure.MeasureError(f"{len(groups)} DIN events, expected 3")
    widths = []
    for start in groups:
        widths.append(measure.high_time(time, v_out, level, start, start + 1.5e-6) * 1e9)
    return {"width_ns": widths}


def startup(folder):
    time, (v_so, v_dout, v_vdd) = measure.read_wrdata(folder / "startup.txt", 3)
    ramp_end = 1e-6
    settle_so = measure.settle_time(time, v_so, start=ramp_end)
    level = 0.5 * v_vdd.max()
    high = [fall for _, fall in measure.pulses(time, v_dout, level) if fall > ramp_end]
    settle_dout = max(high) - ramp_end if high else 0.0
    tail_window = time >= time[-1] - 20e-6
    drift = abs(v_so[tail_window][-1] - v_so[tail_window][0])
    return {
        "settle_us": max(settle_so, settle_dout) * 1e6,
        "drift_uv_per_20us": drift * 1e6,
    }


BENCHES = {
    "enc": enc,
    "tail": tail,
    "linearity": linearity,
    "walk": walk,
    "tot": tot,
    "oneshot": oneshot,
    "startup": startup,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (measure.MeasureError, KeyError) as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
