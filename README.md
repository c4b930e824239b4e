# Angis

Angis is a hard macro in IHP SG13G2 for the impedance-spectroscopy peripheral of a
microcontroller. It amplifies a sensor voltage and demodulates it with in-phase and quadrature
clocks in one current path, and returns the DC outputs Vx and Vy from which |Z| and phase follow.
A degenerated flipped-voltage-follower transconductor turns the input into a current, small mirror
units copy that current into two transimpedance stages, and in each stage a split pair of switches
steers the current into one of two rppd loads under complementary clocks. Rectification happens in
the loads themselves, so the input offset is chopped away and only the offset after rectification
is trimmed, by a 5-bit current-steering DAC per channel. Gm-C followers filter the loads to DC.

```
 iref ──► angis_bias ──► bias lines to every block
                                      ┌──► angis_tia (I) ──► angis_lpf ──► vxp vxn
 vinp vinn ──► angis_tc (FVF, R_TC) ──┤        ▲ angis_dac (trim_x)
                                      └──► angis_tia (Q) ──► angis_lpf ──► vyp vyn
 clk4 rst_n gain ──► angis_ctrl (logic) ─ ck_i ck_ib ck_q ck_qb, g[4:0]  ▲ angis_dac (trim_y)
```

At full scale, 1 mV in phase with the I clock at 40 dB, the ideal Vx is
(2/π)·2·Vin·G·cos θ = 127.3 mV.

## Results

Every figure below is from `.ci/run` (`signoff run` of each configuration in `signoff/`) on a fresh
clone of commit 50a6169 with an empty HOME, at the four corners of the specification (tt; ss at
1.08 V, -40 and 85 C; ff at 1.32 V, 85 C). angis_tia is simulated from its extracted layout and
every other block from its schematic; angis_tc is not drawn yet, so the rows that the
specification wants on the extracted core are still the schematic transconductor's. The channel's
configuration ended SIGNOFF OPEN, every failing item being on the pending list, and angis_tia's
ended SIGNOFF PASS (DRC, LVS, extraction, its row at four corners and its planted fault).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_err | at most 0.15 dB | 0.70 dB | ss_hot (0.33 dB at tt) | missed |
| bw | at least 30 MHz | 33.7 MHz | ss_hot (38.5 MHz at tt) | met |
| amp_err | at most 3 % | 5.8 % | ss_hot, 45 degrees (3.6 % at tt) | missed |
| phase_err | at most 3 degrees | 1.6 degrees | ss_cold, 0 degrees; ss_hot at 0 and 90 degrees did not run | open |
| offset_x, offset_y | at most 1 mV | 0.11 mV | ss_hot | met |
| mc_yield | at least 0.95 | 0 of 8 that ran | tt at 1.08 V; 32 of 40 samples stopped (see below) | missed |
| power | at most 500 uW | 430 uW | tt, function bench | met |
| function_tt | 121.0 to 133.7 mV | 122.4 mV | tt | met |
| function | 121.0 to 133.7 mV | 134.1 mV and 120.8 mV | ss_cold and ff_hot (121.5 mV at ss_hot) | missed at two corners |
| fvf_pm | at least 45 degrees | 56.9 degrees | ss_hot | met |
| lpf_pm | at least 45 degrees | 65.2 degrees | ff_hot | met |
| rt_err (angis_tia, extracted) | at most 1.74 % | 1.05 % | ff_hot | met |
| logic_bench | 0 failures | 0 | Icarus, RTL and gates | met |
| model_agree, flow_slack, flow_violations | | not built | | open |
| noise (stretch) | at most 10 nV/rtHz | 12.1 nV/rtHz | ss_hot (9.8 at tt), .noise estimate with the switches held | printed |

Both planted faults were caught: a shorted load unit in the layout of angis_tia fails rt_err and
LVS, and the filter's Miller capacitors returned to the wrong node fail lpf_pm.

32 of the 40 mismatch samples stopped at their first operating point, which needs gmin stepping
from the node sets, because the fold bias moves with mismatch (design notes, Mismatch samples need
gmin stepping). The 8 that ran all fail gain_err (0.44 to 0.95 dB), and their offset before trim
lies between -5.7 and +6.1 mV, inside the trim DAC's range.

The follower loop now crosses over at 46 to 60 MHz at 40 dB, with at least 56.9 degrees of margin
at every gain code in both modes, and the 40 dB bandwidth meets its row at every corner. The
40 dB gain is still 3 to 8 % low. The loop gain at 40 dB is 41 to 85 over the corners where the plan
asked for 300, the transimpedance stage loses 1.3 % at tt and up to 5.4 % at ss_hot and 0.65 V,
and at 0 dB the fold sources' output conductance adds up to 6 %. Those are the causes of the missed
gain, amplitude and mismatch rows, and they are worked out in `doc/design_notes.rst`.

The filter's offset before trim fell from 16.3 mV to 2.86 mV sigma (40 samples of the filter and
loads, tt, 1.08 V), inside the trim DAC's range in every sample. The larger current sources made the
filter slow to start from the supply ramp, so the function bench averages Vx from 120 us to 130 us.

The recovery points at ss_hot at 0 and 90 degrees stop, because the initial operating point of
their pre-charged transient needs gmin stepping, and every bench fails where ngspice reports gmin
stepping, source stepping or an operating point by transient. Both points are open in
`signoff/pending`.

The runs of the design review that are too long for CI (`make review`) are in
`doc/review_runs.rst`, and the crossings of process, supply, temperature and passives that the
four corners leave out (`make crossings`) in `doc/crossings.rst`. Both list their failures. The
main ones: with the Kelvin switches at half width the 40 dB gain moves by 0.63 dB, so the sense
switch is in the gain; with 1 mV of dc at the input Vx falls by 26 % at ss_cold, in the function
bench and in recovery; the function bench stops with a timestep too small at 0.55 V and 0.65 V
input common mode; and at ff, 85 C and 1.08 V the operating points need gmin stepping. The trim
search on transients lands on the codes of the search on operating points at every corner, and the
outputs are back within 0.1 % of full scale 34 to 67 us after a discharged 2 pF is switched on.

## Power

Supply current of every block at typical, 40 dB, clocks held, averaged over both phases, from the
branches bench of `make review` (schematic, angis_tia extracted):

| Block | Current |
|---|---|
| angis_bias, with the filter and DAC branches that it sources | 31.3 uA |
| angis_tc (followers, folds, cross paths, replicas) | 121.9 uA |
| angis_tia, each of two (dc sources and loads) | 82.4 uA |
| angis_lpf, each of two | 13.8 uA |
| angis_dac, each of two | under 1 nA |
| iref | 10.0 uA |
| all, at 1.2 V | 355.4 uA, 426 uW |

The function bench, with the clocks running, reads 430 uW.

## CI time

The run above took 20.9 minutes on 8 cores and 101 CPU-minutes, as `times` printed at the end of
`.ci/run`, against a budget of 200. The wall time of each bench's runs, summed over corners and
samples, with one ngspice thread a run:

| Bench | Runs | Minutes | Budget of the revision |
|---|---|---|---|
| function | 4 | 61.7 | 25 |
| recovery | 12 | 16.4 | 30 |
| mismatch | 40 | 10.3 (32 samples stopped early) | 45 |
| trim | 4 | 7.9 | 15 |
| gain, loops | 8 | 2.9 | 15 with bw, noise and logic |
| bw, noise, logic | 9 | 0.3 | |
| angis_tia: DRC, LVS, extraction, its row and its fault | | under 1 | |

The function bench is more than twice its budget, because the revised filter needs about 100 us to
start from the supply ramp and the bench now averages Vx from 120 to 130 us. Trim and recovery
transients start with the filter pre-charged, which halved their time.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises angis_ctrl with Yosys into `build/angis_ctrl.spice`, the SPICE netlist of kit cells that the benches simulate, and draws angis_tia with Magic into `build/layout/angis_tia.gds` |
| `make demo` | runs the whole macro at the typical corner on the Randles cell at 1 MHz and prints Vx, Vy, the recovered \|Z\| and phase beside the true values |
| `make check` | installs the Python packages, runs the pytest tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make nodesets` | writes the node sets of the channel and of the filter and bias testbenches again, after a circuit change |
| `make review` | runs the cases of the design review that are too long for CI and writes `doc/review_runs.rst` |
| `make crossings` | runs each block's shortest bench at the crossings outside the four corners and writes `doc/crossings.rst` |
| `make layout-png` | draws `doc/angis_tia_layout.png` from the GDS with KLayout |

`.ci/run` installs make, calls `make check` and prints the CPU time of the whole run.

The project needs these tools on the path: `signoff`, the sign-off command that judges every
row of the specification (only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means
that every failing item is on the pending list), ngspice 45, Yosys with read_slang, Icarus Verilog
13, Magic, netgen and KLayout (for the drawn blocks), and the IHP SG13G2 kit under `$PDK_ROOT`. `make demo` and `make check` install the Python
packages of `requirements.txt` (numpy and pytest) with pip.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | the five analog leaves (angis_bias, angis_tc, angis_tia, angis_lpf, angis_dac) and `angis_core.spice`, which holds angis_chan (the analog channel) and angis_core |
| `layout/` | the Magic script that draws angis_tia, and the scripts that mend its GDS and draw its PNG |
| `rtl/` | angis_ctrl in SystemVerilog, its self-checking testbench and its synthesis script |
| `benches/` | the ngspice decks and the logic bench; `benches/lib/` holds the shared fixture, clocks, the Randles cell and the generated node sets; `benches/review.toml` adds the benches and corners of `make review` and `make crossings` |
| `scripts/` | the writer of angis_ctrl's SPICE netlist, the node-set generators and the runner of the review runs and crossings |
| `angis/` | the trim procedure, the measurement code and the ngspice backend that the command benches use |
| `signoff/` | the configurations (`angis.toml` for the channel, `angis_tia.toml` for the drawn transimpedance stage), the locked limits and the pending list |
| `doc/` | the design review table, the design notes, the recorded review runs and crossings, and the layout of angis_tia |
| `tests/` | pytest tests; `tests/cases/` holds the decks they use and the patches of the planted faults |

## Trim procedure

The production trim runs at 40 dB with the input shorted and the clocks running. It finds each
channel's code by successive approximation from the sign of Vx and Vy, each reading the average of
operating points in both clock phases, and ends by keeping whichever of the found code and the code
above it leaves the smaller output. The code is two's complement on `trim_x[4:0]` and
`trim_y[4:0]`, about 1.5 mV a step.
