#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dispersion.py  threshold dispersion over many channels
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from model import trim  # noqa: E402
from model.detector import ModelError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CHANNELS = 20000
SEED = 1
LIMIT_FC = 0.5


def read_run(spec):
    """The trim bench's corners and mismatch samples, and the model's noise, from one sign-off run."""
    corners = {}
    for corner in CORNERS:
        trim_figures = measure.read_logged_figures(spec / "trim" / corner / "command.log")
        model_figures = measure.read_logged_figures(spec / "model" / corner / "command.log")
        corners[corner] = {
            "range_fc": trim_figures["range_fc"],
            "pre_offset_fc": trim_figures["pre_offset_fc"],
            "noise_fc": model_figures["noise_mv"] / model_figures["gain_transistor_mv_fc"],
        }
    samples = sorted((spec / "trim").glob("tt_sample_*/command.log"))
    if len(samples) < 10:
        raise ModelError(f"{spec / 'trim'} holds {len(samples)} mismatch samples, fewer than 10")
    rows = [measure.read_logged_figures(path) for path in samples]
    lsbs = np.array([row["lsb_fc"] for row in rows if "lsb_fc" in row])
    if lsbs.size < 5:
        raise ModelError("fewer than 5 samples give a step")
    return corners, {
        "pre_offset_fc": np.array([row["pre_offset_fc"] for row in rows]),
        "window_fc": np.array([row["hyst_width_fc"] for row in rows]),
        "offset_fc": np.array([row["offset_fc"] for row in rows]),
        "held_fc": np.array([row["offset_held_fc"] for row in rows]),
        "lsb_fc": lsbs,
    }


def simulate(corners, samples, channels=CHANNELS, seed=SEED):
    """Offsets after trim at 27 C, held at the range's ends, and codes out of range at each corner."""
    generator = np.random.default_rng(seed)
    room = corners["tt"]
    lsb_mean = room["range_fc"] / (2 ** trim.BITS - 1)
    lsb_spread = np.std(samples["lsb_fc"], ddof=1) / np.mean(samples["lsb_fc"])
    offset_sigma = np.std(samples["pre_offset_fc"], ddof=1)
    offset_mean = np.mean(samples["pre_offset_fc"])

    offsets = generator.normal(offset_mean, offset_sigma, channels)
    lsbs = lsb_mean * (1 + lsb_spread * generator.standard_normal(channels))
    weights = lsbs[:, None] * 2.0 ** np.arange(trim.BITS)

    # the search cancels the offset against code 0, which sits 32 steps below mid code
    target = offsets + trim.MID_CODE * lsbs
    codes = trim.search(target, weights, room["noise_fc"], generator)
    left = target - trim.levels(weights, codes)
    # Each sample gives the worst of its offsets at 27 C and at the two ends
    # of the supply and temperature ranges. The drift to each end is drawn
    # alone, with the sigma whose worst offsets match the samples' mean square.
    ends = generator.standard_normal((2, channels))

    def held_at(sigma):
        return np.max(np.abs(np.stack([left, left + sigma * ends[0], left + sigma * ends[1]])), axis=0)

    target_square = np.mean(samples["held_fc"] ** 2)
    low, high = 0.0, 2.0
    if np.mean(held_at(high) ** 2) < target_square:
        raise ModelError("the samples' held offsets need a drift over 2 fC sigma")
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if np.mean(held_at(middle) ** 2) < target_square else (low, middle)
    drift_sigma = 0.5 * (low + high)
    held = held_at(drift_sigma)

    saturated = {}
    for corner, values in corners.items():
        shift = values["pre_offset_fc"] - room["pre_offset_fc"]
        half_range = 0.5 * values["range_fc"] * lsbs / lsb_mean
        need = offsets + shift
        saturated[corner] = float(np.mean(np.abs(need) > half_range))
    return {
        "channels": channels,
        "offset_sigma_fc": offset_sigma,
        "lsb_fc": lsb_mean,
        "lsb_spread_pct": lsb_spread * 100,
        "drift_sigma_fc": drift_sigma,
        "window_min_fc": samples["window_fc"].min(),
        "window_sigma_fc": np.std(samples["window_fc"], ddof=1),
        "left": left,
        "held": held,
        "codes": codes,
        "saturated": saturated,
    }


def report(result):
    lines = [
        f"channels            {result['channels']}",
        f"offset before trim  {result['offset_sigma_fc']:.3f} fC sigma",
        f"trim step           {result['lsb_fc']:.4f} fC, {result['lsb_spread_pct']:.2f}% sigma",
        f"drift of held code  {result['drift_sigma_fc']:.3f} fC sigma to each end of the ranges",
        f"hysteresis window   {result['window_min_fc']:.3f} fC least of samples, {result['window_sigma_fc']:.3f} fC sigma",
    ]
    for name in ("left", "held"):
        values = np.abs(result[name])
        lines.append(
            f"{'after trim' if name == 'left' else 'held, worst of 3':19s} rms {np.sqrt(np.mean(result[name] ** 2)):.3f} fC,"
            f" 99.87% below {np.quantile(values, 0.99865):.3f} fC, largest {values.max():.3f} fC,"
            f" over {LIMIT_FC} fC: {np.mean(values > LIMIT_FC) * 100:.3f}%")
    lines.append(f"codes               {result['codes'].min()} to {result['codes'].max()}")
    for corner, share in result["saturated"].items():
        lines.append(f"out of range        {corner:8s} {share * 100:.4f}% of channels")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="threshold dispersion over many channels")
    parser.add_argument("--run", default="build/signoff/bhidra/spec", help="a sign-off run's spec folder")
    parser.add_argument("--channels", type=int, default=CHANNELS)
    arguments = parser.parse_args(argv)
    if arguments.channels < 10000:
        print("dispersion: at least 10000 channels", file=sys.stderr)
        return 2
    try:
        corners, samples = read_run(Path(arguments.run))
        print(report(simulate(corners, samples, arguments.channels)))
    except (ModelError, measure.MeasureError, KeyError) as error:
        print(f"dispersion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
