# Angis

Angis is a hard macro in IHP SG13G2 for the impedance-spectroscopy peripheral of a
microcontroller. It amplifies a sensor voltage and demodulates it with in-phase and quadrature
clocks in one current path, and returns the DC outputs Vx and Vy from which |Z| and phase follow.
A degenerated flipped-voltage-follower transconductor turns the input into a current. A loop
amplifier in the followers' feedback path holds their sources to the input, and three mirror units
a side, which exchange their roles every I period, copy the feedback current into two
transimpedance stages. In each stage a split pair of switches steers the current into one of two
rppd loads under complementary clocks. Rectification happens in the loads themselves, so the input
offset is chopped away and only the offset after rectification is trimmed, by a 5-bit
current-steering DAC per channel. Gm-C followers filter the loads to DC.

```
 iref ──► angis_bias ──► bias lines to every block
                                      ┌──► angis_tia (I) ──► angis_lpf ──► vxp vxn
 vinp vinn ──► angis_tc (FVF, R_TC) ──┤        ▲ angis_dac (trim_x)
                                      └──► angis_tia (Q) ──► angis_lpf ──► vyp vyn
 clk4 rst_n gain ──► angis_ctrl (logic) ─ ck_i ck_ib ck_q ck_qb, g[4:0], ex[2:0]  ▲ angis_dac (trim_y)
```

At full scale, 1 mV in phase with the I clock at 40 dB, the ideal Vx is
(2/π)·2·Vin·G·cos θ = 127.3 mV.

## Pins of angis_core

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | sensor voltage, common mode 0.6 V ± 50 mV |
| iref | input | 10 µA bias current into the cell |
| clk4 | input | 4·f0, f0 from 100 kHz to 2 MHz, full-swing CMOS |
| rst_n | input | low stops the clocks with I and Q low and puts the exchange ring in its first state; released through a two-flop synchroniser, so ck_i first rises on the third rising clk4 edge after release. Asserting it may cut the running period short. |
| gain[2:0] | input | 0 to 4 select 0 to 40 dB in 10 dB steps; 5 to 7 select 0 dB. The decoder is combinational, so a change of several bits may pass through other codes. |
| trim_x[4:0], trim_y[4:0] | input | offset codes, two's complement, about 1.5 mV a step at the output |
| vxp, vxn, vyp, vyn | output | DC outputs for a capacitive load up to 2 pF |
| ck_i_ref | output | the I clock, as the phase reference for the stimulus generator. The phase figures below are referred to the clk4 timing of the I clock, not to this pin. Its edge lags by the delay of its own load, so a generator timed from it must keep that load at 50 fF or less. |

A reading of Vx or Vy must average a whole number of exchange rotations, three I periods, since
each copy's dc error steps with the ring and leaves a ripple at f0/3. After a change of the input
or of f0 the filtered outputs settle as a damped pair, not as a single 20 kHz pole: the step
response overshoots before it settles, so a reading must wait well beyond a few time constants
of the filter's corner.

The channel does not start from a supply ramp. With rst_n held low through a ramp at typical and
released after it, the follower loop stays in a large-signal oscillation and the outputs never
reach their values. That start was run outside the sign-off benches, which all begin from an
operating point, and it stands open in the pending list.

## Results

Every figure below is from `.ci/run` (`signoff run` of each configuration in `signoff/`) on a fresh
clone of commit 1ad564b with an empty HOME, at the four corners of the specification (tt; ss at
1.08 V, -40 and 85 C; ff at 1.32 V, 85 C). angis_tia is simulated from its extracted layout and
every other block from its schematic; angis_tc is not drawn yet, so the rows that the
specification wants on the extracted core are still the schematic transconductor's. The channel's
configuration ended SIGNOFF OPEN, every failing item being on the pending list, and angis_tia's
ended SIGNOFF PASS (DRC, LVS, extraction, its row at four corners and its planted fault).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain_err | at most 0.15 dB | 0.558 dB | ff_hot (0.196 dB at tt, 0.148 dB at ss_cold) | missed |
| bw | at least 30 MHz | 35.0 MHz | ss_hot, 0.65 V (62.0 MHz at tt), referred to the pins at both common-mode ends | met |
| amp_err | at most 3 % | 6.06 % | ff_hot, 45 degrees (2.03 % at tt, 3.13 % at ss_hot) | missed |
| phase_err | at most 3 degrees | 2.57 degrees | ss_hot, 0 degrees (1.46 at tt) | met |
| offset_x, offset_y | at most 1 mV | 0.122 mV | ff_hot | met |
| mc_yield | at least 0.95 | 0 of 40 | tt at 1.08 V; every sample fails gain_err alone (see below) | missed |
| power | at most 500 uW | 470 uW | tt, function bench | met |
| function_tt | 121.0 to 133.7 mV | 124.6 mV | tt | met |
| function | 121.0 to 133.7 mV | 119.5 mV | ff_hot (125.6 at ss_cold, 122.8 at ss_hot) | missed at one corner |
| fvf_pm | at least 45 degrees | 45.5 degrees | tt, 40 dB, 0.65 V, by double injection | met |
| lpf_pm | at least 45 degrees | 65.4 degrees | ff_hot | met |
| rt_err (angis_tia, extracted) | at most 1.74 % | 0.20 % | ff_hot | met |
| logic_bench | 0 failures | 0 | Icarus, RTL and gates | met |
| model_agree, flow_slack, flow_violations | | not built | | open |
| noise (stretch) | at most 10 nV/rtHz | 13.7 nV/rtHz | ff_hot (8.7 at tt), .noise estimate with the switches held | printed |
| held_power (stretch) | at most 500 uW | 466 uW | tt, branches bench | printed |

Both planted faults were caught: a shorted load unit in the layout of angis_tia fails rt_err and
LVS, and the filter's Miller capacitors returned to the wrong node fail lpf_pm.

All 40 mismatch samples ran, each from its own operating point, with every feedback and load
current inside its window. They all fail gain_err alone (0.174 to 0.287 dB), because the nominal
gain error at typical is already 0.196 dB. Before trim σ of the output offset is 3.60 mV on Vx
and 3.98 mV on Vy (-7.6 to +10.1 mV), and after trim both offsets are at most 0.75 mV. σ of the
input offset is 0.373 mV, against 0.315 mV by hand and the 0.33 mV budget.

The follower loop now has a loop amplifier (doc/angis_tc.rst). Its loop gain at 40 dB is 20 to
123 over the corners and its crossover 19.1 to 34.3 MHz, where the plan asks for 300 and 45 MHz.
The loops bench opens the loop by double injection at angis_chan's loop-break ports, so the
feedback drains stay on the force node, and every code keeps at least 45.5 degrees of margin in
both modes at the four corners. At 1.32 V and -40 C the margin falls to 19.8 degrees (ff) and
29.3 degrees (ss), which the pending list holds. At ff, 1.08 V and 85 C the 40 dB bandwidth is
25.8 MHz, limited by the transconductor's copy current, and that crossing is held there too. The 40 dB gain is therefore
1.7 % low at typical from tracking alone and up to 6.2 % low at ff_hot. At 0 dB the fold source's
output conductance adds 4.3 % at ss_hot and 6.6 % at ff_hot. These are the causes of the missed
gain, amplitude, function and mismatch rows, and the design notes tabulate them by setting and
corner (Gain error by cause).

The function bench starts from a pre-charged operating point with the exchange running and now
completes at all four corners, with a tighter truncation-error bound that keeps ngspice from
stopping at a clk4 edge (design notes, Function transient stopped at a clk4 edge).

The runs of the design review that are too long for CI (`make review`) are in
`doc/review_runs.rst`, and the crossings of the first revision (`make crossings`, not rerun) in
`doc/crossings.rst`. The main ones: with 1 mV of dc at the input, Vx at ss_cold is now 124.9 mV and
the amplitude error at most 2.7 %; the 3σ exchange sample leaves 2.24 mV of ripple at 1 MHz; the
sense switches at half width still move the 40 dB gain by 0.123 dB at ss_hot, and the force
switches by 0.0014 dB; and the function bench at 0.65 V input common mode still stops. The trim
search on transients lands on the codes of the search on operating points at every corner, and
the outputs are back within 0.1 % of full scale 22.7 to 55.2 us after a discharged 2 pF is
switched on.

## Power

Supply current of every block at typical, 40 dB, clocks held, averaged over both phases, from the
branches bench of the same run (schematic, angis_tia extracted):

| Block | Current |
|---|---|
| angis_bias, with the filter and DAC branches that it sources | 31.3 uA |
| angis_tc (followers, folds, loop amplifier, units, bias) | 156.0 uA |
| angis_tia, each of two (dc sources and loads) | 81.8 uA |
| angis_lpf, each of two | 13.8 uA |
| angis_dac, each of two | under 1 nA |
| iref | 10.0 uA |
| all, at 1.2 V | 388.3 uA, 466 uW |

The function bench, with the clocks running, reads 470 uW.

## CI time

The run above took 34.5 minutes on 8 cores and 188 CPU-minutes, as `times` printed at the end
of `.ci/run`, against an aim of 30 minutes and a budget of 200 CPU-minutes. The wall time misses
the aim by 4.5 minutes. The wall time of each bench's runs, summed over
corners and samples, with one ngspice thread a run:

| Bench | Runs | Minutes |
|---|---|---|
| function | 4 | 68.2 |
| mismatch | 40 | 67.3 |
| recovery | 12 | 22.0 |
| trim | 4 | 10.0 |
| loops | 4 | 6.5 |
| gain | 4 | 5.8 |
| bw | 4 | 1.4 |
| noise | 4 | 0.3 |
| branches | 1 | 0.1 |
| logic | 1 | under 0.1 |
| planted filter fault (loops bench, four corners) | 4 | 3.7 wall |
| angis_tia: DRC, LVS, extraction, its row and its fault | | under 1 |

The function bench, which serves the power row, starts after the mismatch samples because signoff
starts the benches in the order of the specification's rows, so it sets the wall time.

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
13, Magic, netgen and KLayout (for the drawn blocks), and the IHP SG13G2 kit under `$PDK_ROOT`.
`make demo` and `make check` install the Python packages of `requirements.txt` (numpy and pytest)
with pip.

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
| `doc/` | the hand analysis of the transconductor (`angis_tc.rst`), the design notes, the design review table, the recorded review runs and crossings, and the layout of angis_tia |
| `tests/` | pytest tests; `tests/cases/` holds the decks they use and the patches of the planted faults |

## Trim procedure

The production trim runs at 40 dB with the input shorted and the clocks running. It finds each
channel's code by successive approximation from the sign of Vx and Vy, each reading the average of
operating points in both clock phases, and ends by keeping whichever of the found code and the code
above it leaves the smaller output. The code is two's complement on `trim_x[4:0]` and
`trim_y[4:0]`, about 1.5 mV a step.
