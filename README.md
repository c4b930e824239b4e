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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | synthesises angis_ctrl with Yosys and writes `build/angis_ctrl.spice`, the SPICE netlist of kit cells that the benches simulate |
| `make demo` | runs the whole macro at the typical corner on the Randles cell at 1 MHz and prints Vx, Vy, the recovered \|Z\| and phase beside the true values |
| `make check` | runs the pytest tests and `signoff run signoff/angis.toml`, then prints `signoff/pending` |

`.ci/run` installs what the checks use and calls `make check`.

The project needs these tools on the path: `signoff`, the sign-off command that judges every
row of the specification (only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means
that every failing item is on the pending list), ngspice 45, Yosys with read_slang, Icarus Verilog
13, and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 needs numpy; the tests need pytest.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | the five analog leaves (angis_bias, angis_tc, angis_tia, angis_lpf, angis_dac) and `angis_core.spice`, which holds angis_chan (the analog channel) and angis_core |
| `rtl/` | angis_ctrl in SystemVerilog, its self-checking testbench and its synthesis script |
| `benches/` | the ngspice decks and the logic bench; `benches/lib/` holds the shared fixture, clocks and the Randles cell |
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
