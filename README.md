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

Every figure below is from the schematic (no layout is drawn yet), simulated by
`signoff run signoff/angis.toml` on a fresh clone of commit db22f4f, at the four corners of the
specification (tt; ss at 1.08 V, -40 and 85 C; ff at 1.32 V, 85 C). After that run the kit's
isolbox devices around the follower wells were replaced by their estimated junction capacitance,
and the function bench was given Gear integration (see the design notes). The gain at typical and
the loops at ss_hot and ss_cold were simulated again after that with `signoff sim`, and the
function bench at typical with ngspice on the deck that `signoff sim` assembles; those figures are
marked "after the change".

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_err | at most 0.15 dB | 0.57 dB | ss_hot (0.36 dB at tt after the change) | missed |
| bw | at least 30 MHz | 11.6 MHz | ss_hot (17.5 MHz at tt) | missed |
| amp_err | at most 3 % | 6.7 % | ff_hot, 45 degrees (4.3 % at tt) | missed |
| phase_err | at most 3 degrees | 5.0 degrees | ss_hot, 90 degrees (2.6 degrees at ss_cold) | missed |
| offset_x, offset_y | at most 1 mV | 0.12 mV | every corner, trim codes 0 | met |
| mc_yield | at least 0.95 | 0 of 40 | tt at 1.08 V | missed |
| power | at most 500 uW | 436 uW | tt, function bench (after the change) | met |
| function_tt | 121.0 to 133.7 mV | 121.4 mV | tt, function bench (after the change) | met |
| function | 121.0 to 133.7 mV | no value | the transients at the other corners stopped in that run | missed at the slow corners |
| fvf_pm | at least 45 degrees | 33.8 degrees | ss_cold, common mode at 40 dB (after the change) | missed |
| lpf_pm | at least 45 degrees | 85.6 degrees | ff_hot | met |
| logic_bench | 0 failures | 0 | Icarus, RTL and gates | met |
| model_agree, flow_slack, flow_violations | | not built | | open |
| noise (stretch) | at most 10 nV/rtHz | 13.0 nV/rtHz | ss_hot (10.3 at tt), .noise estimate with the switches held | printed |

At typical the function bench, the whole macro from a supply ramp on the Randles cell at 1 MHz,
reads Vx = 121.4 mV and Vy = 6.8 mV against the ideal 127.2 mV and 4.9 mV for the cell's -2.2
degrees (after the change). The recovery bench, which trims first, reads Vx = 121.6 mV and
Vy = 7.0 mV at 0 degrees.

The 40 dB gain is 4 to 6 % low. The follower loop gain at 40 dB is about 60 where the plan asked
for 300, and the mirror path between the gain resistor and the transimpedance stages loses about
1 % for a reason not yet found. Both are open, with everything else that is missed, in
`signoff/pending`.

The sign-off run took 45 minutes on 8 cores. The benches' simulated time, summed over corners and
samples: mismatch 140 CPU-minutes for 40 samples, recovery 85 for 12 points, trim 40, function
30, gain 18, loops 15, bw 1, noise and logic under 1.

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
