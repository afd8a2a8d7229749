# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import post
import trimrun

CASES = Path(__file__).resolve().parent / "cases"


# ============================================================================
# Synthetic waveforms
# ============================================================================

def shaped_pulse(height, start=50e-9, tau=10e-9, base=0.45, polarity=-1, stop=500e-9):
    """CR-RC pulse of the given peak height below (or above) a flat baseline."""
    time = np.linspace(0, stop, 5001)
    age = np.maximum(time - start, 0)
    shape = (age / tau) * np.exp(1 - age / tau)
    v_out = base + polarity * height * shape
    return time, v_out, np.full_like(time, base)


# ============================================================================
# Detector
# ============================================================================

def test_detector_window_carries_the_charge():
    time = np.linspace(0, 20e-9, 200001)
    current = measure.detector_current(time, 100e-15)
    assert np.trapezoid(current, time) == pytest.approx(100e-15, rel=1e-4)


def test_detector_k_scales_with_charge():
    assert measure.detector_k(200e-15) == pytest.approx(2 * measure.detector_k(100e-15))


def test_detector_current_is_cut():
    current = measure.detector_current(np.array([0.9e-6, 1.1e-6]), 100e-15, cut=1e-6)
    assert current[0] > 0 and current[1] == 0


def test_detector_deck_carries_the_charge(tmp_path):
    source = Path(__file__).resolve().parent.parent / "benches" / "detector.spice"
    (tmp_path / "det.sp").write_text(
        "detector charge\n"
        f".include {source}\n"
        "Xhit tube 0 hit q=50f td=10n\n"
        "Vtube tube 0 0\n"
        ".control\n"
        "tran 0.01n 100n\n"
        "meas tran charge integ i(vtube) from=10n to=30n\n"
        "echo \"charge = $&charge\" > charge.txt\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", "det.sp"], cwd=tmp_path, check=True, capture_output=True)
    charge = measure.read_figures(tmp_path / "charge.txt")["charge"]
    # the hit draws current out of the tube node
    assert charge == pytest.approx(-50e-15, rel=2e-3)


# ============================================================================
# Pulse shape
# ============================================================================

def test_gain_of_a_known_pulse():
    time, v_out, v_base = shaped_pulse(0.021)
    assert measure.charge_gain_mv_fc(time, v_out, v_base, 50e-9, 10e-15) == pytest.approx(2.1, rel=1e-3)


def test_gain_off_by_two_is_seen():
    time, v_out, v_base = shaped_pulse(0.042)
    assert measure.charge_gain_mv_fc(time, v_out, v_base, 50e-9, 10e-15) == pytest.approx(4.2, rel=1e-3)


def test_swapped_polarity_is_refused():
    time, v_out, v_base = shaped_pulse(0.021, polarity=+1)
    with pytest.raises(measure.MeasureError):
        measure.charge_gain_mv_fc(time, v_out, v_base, 50e-9, 10e-15)


def test_peak_time():
    time, v_out, v_base = shaped_pulse(0.02, tau=12e-9)
    _, peak_time = measure.pulse_peak(time, v_out, v_base, 50e-9)
    assert peak_time == pytest.approx(12e-9, abs=0.2e-9)


def test_tail_of_a_known_pulse():
    tau = 10e-9
    time, v_out, v_base = shaped_pulse(0.2, tau=tau)
    at, worst = measure.tail_pct(time, v_out, v_base, 50e-9)
    expected = 100 * 10 * math.exp(1 - 10)
    assert at == pytest.approx(expected, rel=1e-2)
    assert worst == pytest.approx(expected, rel=1e-2)


def test_tail_hump_is_the_worst():
    time, v_out, v_base = shaped_pulse(0.2)
    hump = 0.02 * np.exp(-((time - 250e-9) / 30e-9) ** 2)
    _, worst = measure.tail_pct(time, v_out - hump, v_base, 50e-9)
    assert worst == pytest.approx(10, rel=2e-2)


def test_tail_too_short():
    time, v_out, v_base = shaped_pulse(0.2, stop=200e-9)
    with pytest.raises(measure.MeasureError):
        measure.tail_pct(time, v_out, v_base, 50e-9)


def test_linearity():
    assert measure.linearity_err_pct(0.021, 0.2) == pytest.approx(100 * 0.01 / 0.21)
    assert measure.linearity_err_pct(0.021, 0.22) == pytest.approx(100 * 0.01 / 0.21)
    with pytest.raises(measure.MeasureError):
        measure.linearity_err_pct(-0.021, 0.2)


# ============================================================================
# Noise
# ============================================================================

def test_enc_of_a_known_noise():
    assert measure.enc_electrons(160.2177e-6, 1.0) == pytest.approx(1000, rel=1e-4)


def test_enc_gain_off_by_two():
    assert measure.enc_electrons(160.2177e-6, 2.0) == pytest.approx(500, rel=1e-4)


def test_enc_refuses_a_negative_gain():
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(1e-4, -1.0)


def test_white_noise_rms():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-8)
    assert measure.noise_rms(frequency, density) == pytest.approx(1e-5)


# ============================================================================
# Edges and delays
# ============================================================================

def square(edges, stop=1e-6, high=1.2):
    time = np.linspace(0, stop, 100001)
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = high
    return time, level


def test_pulses_of_a_known_train():
    time, v = square([(100e-9, 170e-9), (400e-9, 470e-9)])
    found = measure.pulses(time, v, 0.6)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(100e-9, abs=1e-11)
    assert found[1][1] - found[1][0] == pytest.approx(70e-9, abs=2e-11)


def test_pulse_still_high_at_the_end():
    time, v = square([(900e-9, 2e-6)])
    assert measure.pulses(time, v, 0.6)[0][1] == math.inf


def test_high_time_adds_a_retrigger():
    time, v = square([(100e-9, 170e-9), (200e-9, 270e-9)])
    assert measure.high_time(time, v, 0.6, 0, 1e-6) == pytest.approx(140e-9, abs=1e-10)


def test_walk_in_both_orders():
    rising = {"delay_5f": 20e-9, "delay_500f": 14e-9, "delay_50f": 15e-9}
    falling = dict(reversed(list(rising.items())))
    assert measure.walk_ns(rising) == pytest.approx(6.0)
    assert measure.walk_ns(falling) == pytest.approx(6.0)
    assert measure.walk_ns([14e-9, 20e-9]) == pytest.approx(6.0)


def test_walk_refuses_a_missing_delay():
    with pytest.raises(measure.MeasureError):
        measure.walk_ns({"delay_5f": 20e-9, "delay_500f": 0.0})
    with pytest.raises(measure.MeasureError):
        measure.walk_ns({"delay_5f": 20e-9})


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 20001)
    v = 0.45 + 0.1 * np.exp(-time / 2e-6)
    settled = measure.settle_time(time, v, window=20e-6, tolerance=1e-3)
    # the first 20 us window that moves less than 1 mV starts where
    # 0.1 * exp(-t/tau) * (1 - exp(-10)) = 1 mV
    assert settled == pytest.approx(2e-6 * math.log(100 * (1 - math.exp(-10))), rel=1e-2)


def test_settle_time_never():
    time = np.linspace(0, 100e-6, 2001)
    v = 0.45 + 1e-3 * time / 1e-6
    assert measure.settle_time(time, v) == math.inf


# ============================================================================
# Files
# ============================================================================

def test_read_wrdata_good():
    scale, (first, second) = measure.read_wrdata(CASES / "wrdata_good.txt", 2)
    assert scale[-1] == pytest.approx(3e-9)
    assert first.min() == pytest.approx(0.43)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_refuses(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, 2)


def test_post_walk_refuses_a_missing_charge(tmp_path, monkeypatch):
    (tmp_path / "walk.txt").write_text((CASES / "walk_missing_charge.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "walk"]) == 1


def test_post_tot_of_known_widths(tmp_path, monkeypatch):
    (tmp_path / "tot.txt").write_text((CASES / "tot_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "tot"]) == 0
    figures = post.tot(tmp_path)
    assert figures["tot_5f_us"] == pytest.approx(0.058)
    assert figures["tot_500f_us"] == pytest.approx(8.0)
    assert figures["vth_mv"] == pytest.approx(1.1)


@pytest.mark.parametrize("name", ["tot_missing_charge.txt", "tot_negative.txt"])
def test_post_tot_refuses(tmp_path, monkeypatch, name):
    (tmp_path / "tot.txt").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "tot"]) == 1


def test_post_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "tail"]) == 1


def test_post_refuses_an_unknown_bench():
    assert post.main(["post.py", "nobench"]) == 2


# ============================================================================
# Trim code
# ============================================================================

def search_figures(bits, start=None, end=None):
    start = trimrun.START_AT + trimrun.CLOCK_PERIOD / 2 if start is None else start
    end = start + trimrun.BUSY_CYCLES * trimrun.CLOCK_PERIOD if end is None else end
    figures = {"busy_start": start, "busy_end": end, "vdd": 1.2}
    for bit, value in zip(range(5, -1, -1), bits):
        figures[f"trim{bit}"] = 1.2 * value
    return figures


def test_decode_code_msb_first():
    assert trimrun.decode_code(search_figures((1, 0, 0, 1, 1, 0))) == 0b100110
    assert trimrun.decode_code(search_figures((0, 1, 1, 0, 0, 1))) == 0b011001


def test_decode_code_unfinished_search():
    with pytest.raises(measure.MeasureError):
        trimrun.decode_code(search_figures((0,) * 6, end=0.0))


def test_decode_code_search_before_start():
    with pytest.raises(measure.MeasureError):
        trimrun.decode_code(search_figures((1,) * 6, start=0.2e-6))


def test_decode_code_missing_bit():
    figures = search_figures((1,) * 6)
    del figures["trim0"]
    with pytest.raises(KeyError):
        trimrun.decode_code(figures)


# ---- Controller stimulus -----------------------------------------------------
def stimulus_rows():
    rows = []
    for line in trimrun.logic_stimulus().splitlines():
        if line.startswith("*"):
            continue
        time, *levels = line.split()
        rows.append((float(time), [level == "1s" for level in levels]))
    return rows


def test_stimulus_clock_alternates_every_half_period():
    rows = stimulus_rows()
    times = [time for time, _ in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    clock_edges = [(time, levels[2]) for time, levels in rows]
    changes = [(time, level) for (time, level), (_, before) in zip(clock_edges[1:], clock_edges) if level != before]
    assert changes[0] == (pytest.approx(trimrun.CLOCK_PERIOD / 2), True)
    gaps = [later - earlier for (earlier, _), (later, _) in zip(changes, changes[1:])]
    assert all(gap == pytest.approx(trimrun.CLOCK_PERIOD / 2) for gap in gaps)


def test_stimulus_reset_and_start_windows():
    rows = stimulus_rows()
    reset_rise = min(time for time, levels in rows if levels[1])
    start_high = [time for time, levels in rows if levels[0]]
    assert reset_rise == pytest.approx(trimrun.RESET_END)
    assert min(start_high) == pytest.approx(trimrun.START_AT)
    first_low_after = min(time for time, levels in rows if time > trimrun.START_AT and not levels[0])
    assert first_low_after == pytest.approx(trimrun.START_AT + 3 * trimrun.CLOCK_PERIOD)
    assert rows[-1][0] > trimrun.search_end() + 10e-6


# ---- Trip deck ---------------------------------------------------------------
TRIP_LABELS = ["fire_off", "fire_pre", "fire_end0"]
FALLBACK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")


def trip_log(parts, preamble=""):
    """stdout, then stderr with each sweep's label ahead of its notes, as spicerun.run joins them."""
    stdout = "Circuit: trip points of code 35\n\nNo. of Data Rows : 201\n"
    stderr = preamble + "".join(f"sweep {label}\n{notes}" for label, notes in parts)
    return stdout + "\n" + stderr


def test_fallen_sweeps_names_each_sweep_at_fault():
    failed = ("Error: The operating point could not be simulated successfully.\n"
              "doAnalyses: DC:  Timestep too small;  vth = 0.016: trouble with node \"ibias\"\n")
    log = trip_log([("fire_off", ""), ("fire_pre", FALLBACK), ("fire_end0", failed)])
    assert trimrun.fallen_sweeps(log, TRIP_LABELS) == ["fire_pre", "fire_end0"]

    settled = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    log = trip_log([("fire_off", settled), ("fire_pre", ""), ("fire_end0", "")])
    assert trimrun.fallen_sweeps(log, TRIP_LABELS) == []


def test_fallen_sweeps_refuses_a_deck_it_cannot_split():
    with pytest.raises(trimrun.spicerun.SpiceError):
        trimrun.fallen_sweeps(trip_log([("fire_off", ""), ("fire_pre", FALLBACK)]), TRIP_LABELS)
    log = trip_log([(label, "") for label in TRIP_LABELS], preamble="Error: unable to open input file\n")
    with pytest.raises(trimrun.spicerun.SpiceError):
        trimrun.fallen_sweeps(log, TRIP_LABELS)


def test_kept_figures_leave_out_the_fallen_sweeps(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("code = 33\nfire_off = -4.95786E-05\nfire_end0 = \nfire_end63 = -0.01475\n")
    assert trimrun.kept_figures(path, ["fire_end0"]) == {
        "code": 33, "fire_off": pytest.approx(-4.95786e-5), "fire_end63": pytest.approx(-0.01475)}
    with pytest.raises(measure.MeasureError):
        trimrun.kept_figures(path, [])


def test_shifted_trip_sweep_starts_beyond_the_span():
    fire = trimrun.trip_lines("trips", "fire_off", 0.01, 1e-4, shift=5e-5)
    release = trimrun.trip_lines("trips", "release_on", 0.01, 2e-4, release=True, shift=1e-4)
    assert fire[0] == "dc vth 0.01005 -0.01 -0.0001"
    assert release[0] == "dc vth -0.0101 0.01 0.0002"


# ============================================================================
# Discriminator bench
# ============================================================================

def write_dout(path, edges, vdd=1.2, stop=10e-6, step=1e-9):
    """A wrdata file of DOUT, high between each pair of edges."""
    lines = []
    for index in range(int(stop / step)):
        time = index * step
        high = any(rise <= time < fall for rise, fall in edges)
        lines.append(f"{time:.6e} {vdd if high else 0.0:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_disc_post_counts_three_pulses(tmp_path, monkeypatch, capsys):
    import disc_post
    write_dout(tmp_path / "dout.txt", [(0.2e-6, 0.3e-6), (1.7e-6, 2.5e-6), (3.2e-6, 4.9e-6)])
    (tmp_path / "disc.txt").write_text("vth_v = 4e-3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert disc_post.main() == 0
    assert "pulses = 3" in capsys.readouterr().out


def test_disc_post_counts_a_second_firing(tmp_path, monkeypatch, capsys):
    import disc_post
    write_dout(tmp_path / "dout.txt", [(0.2e-6, 0.3e-6), (1.7e-6, 2.5e-6), (3.2e-6, 4.9e-6), (5.0e-6, 5.1e-6)])
    (tmp_path / "disc.txt").write_text("vth_v = 4e-3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert disc_post.main() == 0
    assert "pulses = 4" in capsys.readouterr().out


def test_disc_post_refuses_a_garbled_file(tmp_path, monkeypatch):
    import disc_post
    (tmp_path / "dout.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    (tmp_path / "disc.txt").write_text("vth_v = 4e-3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert disc_post.main() == 1


# ============================================================================
# Release bench
# ============================================================================

def write_out_din(path, out_edges, din_edges, vdd=1.08, stop=1.2e-6, step=1e-9):
    """A wrdata file of OUT and DIN, each high between its pairs of edges."""
    lines = []
    for index in range(int(stop / step)):
        time = index * step
        out = vdd if any(rise <= time < fall for rise, fall in out_edges) else 0.0
        din = vdd if any(rise <= time < fall for rise, fall in din_edges) else 0.0
        lines.append(f"{time:.6e} {out:.6e} {time:.6e} {din:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_retrigger_counts_one_pulse_for_a_refire(tmp_path):
    import retrigger_post
    write_out_din(tmp_path / "retrigger.txt", [(0.1e-6, 0.17e-6)], [(0.1e-6, 0.3e-6), (0.39e-6, 0.5e-6)])
    assert retrigger_post.count(tmp_path) == 1


def test_retrigger_counts_a_second_pulse(tmp_path):
    import retrigger_post
    write_out_din(tmp_path / "retrigger.txt", [(0.1e-6, 0.17e-6), (0.39e-6, 0.46e-6)],
                  [(0.1e-6, 0.3e-6), (0.39e-6, 0.5e-6)])
    assert retrigger_post.count(tmp_path) == 2


def test_retrigger_refuses_a_record_without_its_refire(tmp_path):
    import retrigger_post
    write_out_din(tmp_path / "retrigger.txt", [(0.1e-6, 0.17e-6)], [(0.1e-6, 0.5e-6)])
    with pytest.raises(measure.MeasureError):
        retrigger_post.count(tmp_path)


def test_retrigger_refuses_a_missing_file(tmp_path, monkeypatch):
    import retrigger_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retrigger_post.main(["retrigger_post.py"]) == 1
