# Bhidra

Bhidra is a hard macro for one readout channel of a drift-tube chamber front-end chip on IHP SG13G2. It runs
from one 1.2 V supply (1.08 to 1.32 V, -10 to 70 C). A charge-sensitive preamplifier feeds a pole-zero shaper
that cancels the ion tail, a continuous-time discriminator with switchable hysteresis and a 6-bit offset-trim
DAC, and a current-starved one-shot that drives 2 pF. A small SystemVerilog controller runs the trim search.
The figure that matters most is threshold uniformity after trim.

```
 detector (bench)              Bhidra, VDD 1.2 V
 i(t) = k/(t+t0) ─┬─ 470p ─ IN ─[preamp]─ PO ─[shaper]─ SO ─┬─[disc]─ DOUT ─[oneshot]─ OUT ── 2 pF (bench)
           10p ┴  ┴ 10M                    SEL[3:0] ──┘      │   ▲ ▲
                                THR (pin) ───────────────────┘   │ └── TA/TB ──[trimdac]── TRIM[5:0], SEARCH
 IBIAS (bench) ─[bias]─ VBL (pin) and bias lines            HYST (pin)                        ▲
                              trim_sar (SystemVerilog) ◄── DOUT, CLK ──► TRIM[5:0], HYST_EN, BUSY
```

## 1 Results

The table gives every row of the specification and the project's own rows, from `.ci/run` on a clean clone of
this revision (`signoff run` over `signoff/bhidra.toml`, `signoff/disc.toml` and `signoff/trimdac.toml`, the
run that `make signoff` makes). The channel's rows run on the extracted discriminator and trim DAC, whose layouts are
drawn, and on the schematic of every other block. The worst column gives the worst of the five corners (tt,
ss_hot, ss_cold, ff_hot, ff_cold) or of the 30 mismatch samples at tt. Rows not met stand in `signoff/pending`.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| ENC at 10 pF | at most 1500 e | 1273 e | 1442 e (ff_hot) | met |
| Walk, 5 to 500 fC at 2 fC | at most 7 ns | 7.28 ns | 7.93 ns (ss_hot) | missed, pending |
| Tail 100 ns after 100 fC | at most 10% | 7.45% | 8.93% (ff_hot) | met |
| Linearity, 100 fC against 10 fC | at most 5% | 1.31% | 4.85% (ff_hot) | met |
| One-shot width into 2 pF | 50 to 90 ns | 69.0 ns | 55.4 ns (ff_hot), 77.9 ns (ss_cold) | met |
| Supply power | at most 2.0 mW at tt | 1.91 mW | | met |
| Offset after trim, hysteresis off | at most 0.5 fC | 0.02 fC | 0.14 fC (ss_hot) | met |
| Offset after trim, 30 mismatch samples | at most 0.5 fC | | 0.28 fC (sample 5) | met |
| Offset before trim, 30 samples (reported) | | | 2.06 fC sigma | |
| Hysteresis midpoint after trim, 30 samples (reported) | | | -1.05 to +0.46 fC (3 sigma) | |
| Offset of a code held from 27 C, 1.20 V (project row) | at most 0.5 fC | 0.02 fC | 0.14 fC (ss_hot) | met |
| Same, 30 samples at the supply and temperature ends (project row) | at most 0.5 fC | | 0.48 fC (sample 19) | met |
| Whole channel, exactly three pulses | 3 pulses | 3 | 3 at every corner | met |
| One pulse for a release that fires DOUT again (project row) | 1 pulse | | 1 (ss_cold) | met |
| Phase margin, preamplifier loop | at least 45 deg | 105.5 deg | 104.2 deg (ff_cold) | met |
| Phase margin, pole-zero loop | at least 45 deg | 131.9 deg | 114.9 deg (ss_cold) | met |
| Start-up settling | at most 20 us | 4.9 us | 9.2 us (ss_cold) | met |
| Trim controller's bench | 0 failures | 0 | | met |
| Controller outputs unknown after reset | 0 | 0 | | met |
| Discriminator alone, extracted (disc.toml) | 3 pulses | 3 | 3 at every corner | met |
| DAC alone, extracted (trimdac.toml) | no wrong step | 0 | 0 at every corner | met |
| Model's ENC against the transistors' | within 15% | 0.02% | 0.66% (ff_cold) | met |
| Controller's worst slack, routed, slow and fast corners with 5% derate | at least 0 ns | | 0.35 ns (slow), 0.12 ns (fast) | met |
| Controller's routing and DRC violations | 0 | 0 | | met |
| Second OUT pulse per 500 fC hit, model, current uncut (project bound) | at most 0.1% | 0.043% | 1.2% (ff_hot, narrowest window of the samples) | missed, pending |

Walk is 7.28 ns at tt, 7.93 ns at ss_hot, 7.48 ns at ss_cold, 7.54 ns at ff_hot and 6.80 ns at ff_cold.
The shaper's select code follows the rule of the datasheet's section 3.3 from each corner's sheet values: 6 at
tt, 0 at ss_hot and ss_cold, 15 at ff_hot and ff_cold. Before trim the samples needed codes 14 to 46 of the DAC's
64, whose step is 0.22 to 0.25 fC at the corners and whose range is 13.9 to 15.7 fC. The offset before trim at
the five corners, with no mismatch, is 0.12 to 0.26 fC. The trim search runs at 20 MHz. The second-pulse
figures use the narrowest window of the samples (0.79 fC).

## 2 Drawn blocks

The discriminator and the trim DAC are drawn by `layout/disc.py` and `layout/trimdac.py`, short klayout.db
scripts that place the kit's PCells and draw every wire. `make layout` builds their GDS into `build/gds/`, and
`make plots` draws `doc/disc.png` and `doc/trimdac.png`. The input pair is a common-centroid quad with dummies,
and the DAC's units and reference form one array with dummies on every side and each bit about its centre.
Both blocks have zero DRC errors in the kit's KLayout deck and an LVS match (`signoff run signoff/disc.toml`
and `signoff/trimdac.toml`, SIGNOFF PASS). The table gives their size and the capacitance of their wiring.

| Block | Area | Wiring |
|---|---|---|
| disc | 5,476 um2 | 177 fF |
| trimdac | 28,057 um2 | 1,259 fF |

The DAC's configuration plants one layout fault (`tests/faults/unit_via_missing.patch`, a unit's missing Via1),
which LVS catches.

## 3 Use

Two commands cover the work. `make` builds the controller and the layouts from source and runs every bench
of the channel at the typical corner side by side on the machine's cores, printing its figures and its
time. `make test` runs what CI runs: the build, `signoff run` on every configuration in `signoff/` with each
one's processor time, the list of open items in `signoff/pending`, and the project's own tests (`pytest`).
`make crossings` runs each block's shortest bench at the crossings of passives against transistors in
`benches/outside.toml`, outside CI, and `make band` runs ENC and walk with the shaping select code one and two
steps off its rule. After `make signoff`, `make dispersion` runs the model over 20,000 channels
with the spreads of that run's mismatch samples, and `make curves` runs the time over threshold with the
detector's current uncut and draws the datasheet's curves into `doc/`.

## 4 Model and flow

`model/` holds the channel's Python model. Its bench (`model` in `signoff/bhidra.toml`, `python3
model/bench.py`) runs the blocks at the corner through their own decks: the preamplifier and shaper in AC and
noise, the shaper alone driven at PO, and the discriminator and DAC for their window, their code steps and their
delays. It fits the chain's poles and zero and the series and parallel noise at IN, computes ENC, walk, the
residual offset after trim, the tail and its fit, and the chance of a second pulse at DOUT's release, and
compares its ENC with the whole channel's `.noise` in the same run (`model.enc_err_pct`). `flow/run.py` (`make
flow`) takes the trim controller through the kit's stock OpenROAD flow to a routed block and prints its slack at
the slow and fast corners and its violations.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Only a last line
of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the channel's verdict is SIGNOFF OPEN.

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic, Netgen, KLayout's Python module in
`$PYTHON_EXE`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD, Yosys and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest.

## 5 Run times and CI cost

The table gives each bench's wall time per corner or sample in the `.ci/run` of this revision on a clean
clone, read from the first and last file of each run folder, with the spec check running eight benches at once
on eight cores, so a wall time is close to one core's time.

| Bench | Run time per corner or sample |
|---|---|
| enc, tail | 22 to 31 s |
| linearity | 41 to 49 s |
| stability | 14 to 25 s |
| oneshot | 10 to 11 s |
| startup | 20 to 31 s |
| power | 49 s (tt only) |
| retrigger | 3 s (ss_cold only) |
| model | 54 to 66 s |
| walk | 140 to 297 s |
| trim | 95 to 194 s at the corners, 102 to 180 s a mismatch sample |
| chain | 230 to 450 s |
| flow | 83 s (once) |
| disc, trimdac (extracted, with DRC, LVS and extraction) | 0.6 and 0.4 minutes for a configuration |

The processor time of `signoff run`, measured with `/usr/bin/time` over each run's process tree, was
127.5 core-minutes for `signoff/bhidra.toml`, 2.9 for `signoff/disc.toml` and 2.0 for `signoff/trimdac.toml`,
132.5 core-minutes in all, in the `.ci/run` of commit 4d17d9d on a clean clone with nothing beside it. That is
inside the 150 core-minutes that a two-core machine needs for CI's 120-minute cap. The channel's run took 20.8
minutes on eight cores and `.ci/run` 1,315 s. `.ci/run` prints these figures and its own time at the end. The
run times in the table above are from the clean-clone run of the same circuit just before it (85ec691), which
measured 147.1 core-minutes alone, and 161.1 core-minutes in a run with two other simulations beside it for most
of its time. The previous revision measured 102.4 core-minutes. The resized discriminator and the select bits
made the transient benches slower (chain 157 to 168 s before, walk 95 to 122 s, trim about 70 to 136 s), and the
trip deck now reruns a sweep that fell back on a shifted grid (design note 4.3, two of the 35 runs here). The
machine's speed has moved the figure by up to a third before, so the margin is small: a slower machine can take
CI past its cap. The clean-clone `.ci/run` of 1844b1a, which changed the datasheet alone, did so. On its machine
the enc bench took 43 to 53 s a corner and the chain 437 to 854 s, and `signoff run` measured 254.7 core-minutes
(245.1, 5.3 and 4.3), with 40.0 minutes for the channel on eight cores and 2,529 s for `.ci/run`. The cost stands
in `signoff/pending` as `ci_cost`.

## 6 Folders

The folders follow the blocks and their views.

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top `bhidra_channel.spice` |
| `rtl/` | the trim controller and its d_cosim wrapper |
| `layout/` | the layout scripts of the discriminator and the DAC, and the picture script |
| `benches/` | decks, command benches, the measurement code behind them, and `outside.toml` for runs outside CI |
| `model/` | the channel's model, its bench and the dispersion over many channels |
| `flow/` | the trim controller's OpenROAD flow script, settings and constraints |
| `signoff/` | the configurations, the copies of the locked limits, and `pending` |
| `tests/` | the project's own tests, with `cases/`, `fixtures/`, `faults/` and the controller's benches in `logic/` |
| `doc/` | datasheet, design review table, design notes, plots and the script that draws the curves |
