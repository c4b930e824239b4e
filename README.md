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

Every figure below is from the schematic (no layout is drawn yet), simulated by `.ci/run`, that
is `signoff run signoff/angis.toml`, on a fresh clone of commit 96ebe27 with an empty HOME, at the
four corners of the specification (tt; ss at 1.08 V, -40 and 85 C; ff at 1.32 V, 85 C). That run
ended SIGNOFF OPEN: every failing row stands in `signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_err | at most 0.15 dB | 0.57 dB | ss_hot (0.36 dB at tt) | missed |
| bw | at least 30 MHz | 11.6 MHz | ss_hot (17.5 MHz at tt) | missed |
| amp_err | at most 3 % | 6.7 % | ff_hot, 45 degrees (4.3 % at tt) | missed |
| phase_err | at most 3 degrees | 5.0 degrees | ss_hot, 90 degrees (3.4 degrees at tt, 2.7 at ss_cold) | missed |
| offset_x, offset_y | at most 1 mV | 0.12 mV | ff_hot, trim codes 0 at every corner | met |
| mc_yield | at least 0.95 | 0 of 40 | tt at 1.08 V | missed |
| power | at most 500 uW | 436 uW | tt, function bench | met |
| function_tt | 121.0 to 133.7 mV | 121.4 mV | tt, function bench | met |
| function | 121.0 to 133.7 mV | 117.9 mV | ss_hot (118.7 mV at ff_hot, 121.6 mV at ss_cold) | missed at the hot corners |
| fvf_pm | at least 45 degrees | 32.8 degrees | ss_cold, common mode at 40 dB | missed |
| lpf_pm | at least 45 degrees | 85.6 degrees | ff_hot | met |
| logic_bench | 0 failures | 0 | Icarus, RTL and gates | met |
| model_agree, flow_slack, flow_violations | | not built | | open |
| noise (stretch) | at most 10 nV/rtHz | 13.0 nV/rtHz | ss_hot (10.3 at tt), .noise estimate with the switches held | printed |

At typical the function bench, the whole macro from a supply ramp on the Randles cell at 1 MHz,
reads Vx = 121.4 mV and Vy = 6.8 mV against the ideal 127.2 mV and 4.9 mV for the cell's -2.2
degrees. The recovery bench, which trims first, reads Vx = 121.6 mV and Vy = 7.0 mV at 0 degrees.

The 40 dB gain is 4 to 6 % low. The follower loop gain at 40 dB is 31 to 78 over the corners where
the plan asked for 300, and the mirror path between the gain resistor and the transimpedance
stages loses about 1 % for a reason not yet found. Both are open, with everything else that is
missed, in `signoff/pending`.

Every operating point converges by Newton iteration from the benches' node sets
(`benches/lib/nodesets.sp`), and a bench fails where ngspice reports gmin stepping, source
stepping or an operating point by transient. The function transient starts from zero with uic.

## CI time

The run above took 17 minutes on 8 cores and 95 CPU-minutes, as `times` printed at the end of
`.ci/run`, against a budget of 200. The wall time of each bench's runs, summed over corners and
samples in that run, with one ngspice thread a run:

| Bench | Runs | Minutes |
|---|---|---|
| recovery | 12 | 31.0 |
| function | 4 | 30.0 |
| mismatch | 40 | 23.8 |
| trim | 4 | 14.8 |
| gain | 4 | 1.9 |
| loops | 4 | 1.1 |
| bw, noise, logic | 9 | 0.4 |

## Use

| Command | What it does |
|---|---|
| `make` | synthesises angis_ctrl with Yosys and writes `build/angis_ctrl.spice`, the SPICE netlist of kit cells that the benches simulate |
| `make demo` | runs the whole macro at the typical corner on the Randles cell at 1 MHz and prints Vx, Vy, the recovered \|Z\| and phase beside the true values |
| `make check` | installs the Python packages, runs the pytest tests and `signoff run signoff/angis.toml`, then prints `signoff/pending` |
| `make nodesets` | writes `benches/lib/nodesets.sp` again from operating points at ss_cold and at typical, after a circuit change |

`.ci/run` installs make, calls `make check` and prints the CPU time of the whole run.

The project needs these tools on the path: `signoff`, the sign-off command that judges every
row of the specification (only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means
that every failing item is on the pending list), ngspice 45, Yosys with read_slang, Icarus Verilog
13, and the IHP SG13G2 kit under `$PDK_ROOT`. `make demo` and `make check` install the Python
packages of `requirements.txt` (numpy and pytest) with pip.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | the five analog leaves (angis_bias, angis_tc, angis_tia, angis_lpf, angis_dac) and `angis_core.spice`, which holds angis_chan (the analog channel) and angis_core |
| `rtl/` | angis_ctrl in SystemVerilog, its self-checking testbench and its synthesis script |
| `benches/` | the ngspice decks and the logic bench; `benches/lib/` holds the shared fixture, clocks, the Randles cell and the generated node sets |
| `scripts/` | the writer of angis_ctrl's SPICE netlist and the node-set generator |
| `angis/` | the trim procedure, the measurement code and the ngspice backend that the command benches use |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
| `tests/` | pytest tests; `tests/cases/` holds the decks they use |

## Trim procedure

The production trim runs at 40 dB with the input shorted and the clocks running. It finds each
channel's code by successive approximation from the sign of Vx and Vy, each reading the average of
operating points in both clock phases, and ends by keeping whichever of the found code and the code
above it leaves the smaller output. The code is two's complement on `trim_x[4:0]` and
`trim_y[4:0]`, about 1.5 mV a step.
