Transconductor (angis_tc)
=========================

angis_tc turns the input difference into three equal current copies a side: one feeds the
follower back, and the I and Q copies go to the transimpedance stages. Its gain is set by a
switched rppd network R_TC between the two follower sources, and each copy carries
v_in / R_TC. This page holds the block's hand analysis and the figures that test it. Every
simulated figure is from the schematic in the CI run of 1ad564b, named with its bench and
corner.

Structure
---------

Each side is a flipped voltage follower with a loop amplifier in its feedback path.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Part
     - Devices
     - Role
   * - follower
     - XM1p, XM1n
     - 360u/1.33u on four fingers, in an isolated p-well with its body on its source (ssp), so the
       source follows the gate by 1, not 1/n.
   * - Kelvin heads
     - angis_tc_head, angis_tc_select
     - At each network head a sense switch joins the follower source and a force switch joins the
       feedback unit. Their gates are driven from bootp, a PMOS level shifter above the follower
       source, so the overdrive stays the same at every input level.
   * - input-driven cascode
     - XMpap, XMsfp, XMsbp, Xcsfp
     - Holds the follower drain (fap) one NMOS V_GS below and one PMOS V_SG above the input, so
       the follower's V_DS carries no signal. Xcsfp ties the cascode gate to the input above a few
       megahertz.
   * - fold source
     - XMpfp, XMpgp
     - 51.7 uA at typical into fap, with a cascode whose gate pcl is made locally.
   * - load
     - Xlp1 to Xlp7
     - Seven rppd units (14 kohm) from lp to vss carry what the follower leaves of the fold
       current, about 14 uA.
   * - loop amplifier
     - XMap, XMan, XMat, Xrt, XMkp, XMcp, XMtp, XMtcp
     - Folded cascode, PMOS input on lp and ln, NMOS folding, outputs on the unit gates gp and gn,
       the loop's one dominant node. The tail is a resistor under a cascode.
   * - sink bias
     - XMkrp, XMkrn, XMkbc, Xrkb, XMkq, XMkb
     - A quarter tail through two input replicas standing on the loads sets the sinks, so that a
       common-mode swing that starves the tail starves the sinks alike.
   * - common-mode feedback
     - XMcsp, XMcsn, XMcr, XMct, XMcm, Xrcm, Xccm, XMkcp, XMkcn
     - Senses (lp + ln) / 2 against vref and integrates the error on ncm, which trims both sinks.
   * - mirror units
     - XMu0p to XMu2n, angis_tc_degeneration, XMc0p to XMc2n
     - Three 24u/0.35u units a side on one gate, each with 2.5 kohm of rppd degeneration and its own
       cascode. The exchange switches give each unit each role for one period in three.
   * - copy cascodes
     - XMeip, XMeqp, XMrp, XMtbp
     - Hold the copies' unit-cascode drains at the force node's voltage through a replica diode.
   * - switched capacitance
     - Xcga to Xcgd, angis_tc_cswitch
     - Between gp and gn at codes 0 to 3, so it slows the differential loop, whose α grows tenfold
       towards 0 dB, and leaves the common-mode loop alone.

Operating point
---------------

Typical corner, 1.2 V, 0.6 V input common mode, 40 dB, from the device lines of the loops bench
(p side).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Device
     - I_D (uA)
     - g_m (uS)
     - g_ds (uS)
     - Note
   * - follower XM1p
     - 37.7
     - 1051
     - 34.1
     - V_DS 0.18 to 0.19 V
   * - fold source XMpfp
     - 51.7
     - 500
     - 12.5
     - V_SD 0.24 V
   * - fold cascode XMpgp
     - 51.7
     - 717
     - 20.3
     -
   * - input-driven cascode XMpap
     - 14.0
     - 243
     - 2.8
     - into the 14 kohm load at 0.196 V
   * - amplifier input XMap
     - 8.6
     - 186
     - 2.2
     -
   * - sink XMkp
     - 8.7
     - 216
     - 7.8
     -
   * - NMOS cascode XMcp
     - 4.4
     - 99.5
     - 5.5
     -
   * - output source XMtp, cascode XMtcp
     - 4.4
     - 43, 68
     - 1.1, 1.1
     -
   * - common-mode trim XMkcp
     - 4.3
     - 44.6
     - 5.0
     -
   * - feedback unit XMu0p
     - 40.3
     - 782
     - 95
     - 37.7 uA from the follower and 2.6 uA from the replica XMtbp
   * - unit cascode XMc0p
     - 40.3
     - 709
     - 40
     -

Differential loop
-----------------

A test current into the force node splits between the network half R_TC/2 and the follower
source, whose impedance is 1/g_m1 plus the sense switch (103 ohm, from the 3.9 mV it drops at
37.7 uA). The follower passes the fraction α. At the follower drain the signal current divides
between the cascode's 1/g_m and the follower's own drain resistance r_d = r_o1 (1 + g_m1 R_ss),
which passes η. The load R_f = 14 kohm turns it into a voltage that the amplifier (G_ma = 186 uS,
R_o = 1.35 Mohm) puts on the unit gate, and the degenerated unit returns
g_m2 = g_m,u / (1 + g_m,u R_s) = 0.265 mS.

    T0  = α η R_f G_ma R_o g_m2 = α η 931
    f_c = α η R_f G_ma g_m2 / (2π C_g)

R_o is the NMOS side, g_m,cp / g_ds,cp / (g_ds,kp + g_ds,ap + g_ds,kcp) + r_o,cp = 1.38 Mohm, in
parallel with 58 Mohm of the cascoded PMOS source. C_g at code 4 is 175 fF (a 200 MHz .ac probe
of gp: three unit gates, two cascode drains, wiring and the switched capacitors' series
junctions).

.. list-table:: Differential loop at typical, 0.55 V (loops bench, tt)
   :header-rows: 1
   :widths: 10 14 10 10 14 14 14 14

   * - Code
     - R_TC/2
     - α
     - η
     - T0, hand
     - T0, simulated
     - f_c (MHz)
     - margin (deg)
   * - 0
     - 10 kohm
     - 0.905
     - 0.988
     - 832
     - 704
     - 14.0
     - 65.2
   * - 1
     - 3.17 kohm
     - 0.750
     - 0.969
     - 677
     - 577
     - 17.6
     - 61.0
   * - 2
     - 1 kohm
     - 0.487
     - 0.939
     - 426
     - 366
     - 27.2
     - 48.1
   * - 3
     - 316 ohm
     - 0.231
     - 0.911
     - 196
     - 170
     - 30.9
     - 47.3
   * - 4
     - 100 ohm
     - 0.087
     - 0.887
     - 72
     - 63
     - 34.3
     - 46.0

The hand figures run 14 to 18 % above the simulated ones at every code, so the gap is a common
factor (R_f or R_o), not α. At code 4 the single-pole crossover is 48 MHz. The fold node fap
(1/g_m,ap = 4.1 kohm on 373 fF, 104 MHz), the load node lp (14 kohm on 92 fF, 124 MHz) and the
folding node kp (8.7 kohm on 120 fF, 152 MHz) take 47 degrees at 35 MHz and pull the crossover to
about 43 MHz by hand, against 34.3 MHz and 46.0 degrees simulated. Codes 0 to 3 add 0.17 to
2.34 pF between the gates, which holds their crossovers below the follower-source pole
(869 ohm on 3.7 pF of well, gate and switch capacitance, about 50 MHz at code 0).

Budget against result: T0 ≥ 300 holds at codes 0 to 2 only, and f_c ≥ 45 MHz at 40 dB is not
met. With C_g fixed by the units, f_c = 45 MHz and T0 = 300 together need R_o = T0 / (2π f_c
C_g) = 6 Mohm, 4.5 times the present NMOS side, whose cascode has g_m/g_ds of 18 at 0.5 um. The
three attempts are in the design notes ("Loop amplifier gain and crossover").

Common-mode loop
----------------

The networks float between the heads, so a common-mode test current flows into the followers
alone: α = 1 and η = 0.89. The differential pair rejects the load nodes' common mode, and the
loop closes through the common-mode feedback. Its pair is degenerated (2 x 200 kohm on the
sense side, 100 kohm on the reference), about 300 kohm in all with the devices' 1/g_m, so
G_cmfb = 3.3 uS, 0.018 of G_ma against the 0.09 allowed. Above the zero of Xrcm and Xccm
(22 kohm, 4.5 pF, 1.6 MHz) the feedback is a plain gain:

    T_cm = η R_f G_cmfb R_cm g_m,kc R_o g_m2 = 0.89 * 14k * 3.3u * 22k * 44.6u * 1.35M * 0.265m = 15

in the band above the gate pole (1 / (2π R_o C_g) = 0.67 MHz), so the common-mode loop crosses
near 10 MHz by hand and at 7.9 MHz simulated (53.2 degrees at 40 dB, loops bench, tt). Below the zero the
integrator raises its gain to 2440 at 1 kHz, so the load level holds at dc whatever the sinks'
ratio. The common-mode loop is the same at every code, since the switched capacitance sits
between the gates.

Offset
------

The kit's mismatch model gives σ(V_T) = 3.9 mV um / sqrt(WL) and σ(β)/β = 0.5 % um / sqrt(WL)
for sg13_lv_nmos, 2.2 mV um and 0.33 % um for sg13_lv_pmos, and σ(R)/R = 1.5 % um / sqrt(WL) for
rppd. With the loop closed the load nodes are equal, so each side's follower carries its fold
current less its load current, and every error in either reaches the input through g_m1.

.. list-table:: σ of the input offset at typical
   :header-rows: 1
   :widths: 34 36 30

   * - Source
     - Working
     - Input-referred
   * - followers, 479 um2
     - 0.178 mV a device
     - 0.252 mV
   * - fold sources, 121 um2, g_m/I 9.7
     - 0.195 % a device, 0.143 uA a pair, over g_m1
     - 0.136 mV
   * - loads, seven units
     - 0.29 % a pair of 14 uA, over g_m1
     - 0.039 mV
   * - loop amplifier
     - input pair 1.27 mV, sinks 0.57 mV, output sources 0.41 mV, common-mode trims 0.67 mV:
       1.61 mV, over R_f g_m1 = 14.7
     - 0.110 mV
   * - input-driven cascode
     - XMsfp 0.98 mV, its sink 1.23 mV, XMpap 1.10 mV: 1.92 mV on the follower's V_DS, times
       g_ds1 / g_m1 = 1 / 31
     - 0.062 mV
   * - total
     -
     - 0.315 mV

The budget is 0.33 mV. The mismatch bench prints each sample's input offset (input_offset_mv)
and both feedback currents. Over the 40 samples at tt and 1.08 V, σ of the input offset is
0.373 mV (-0.78 to +0.88 mV), 18 % above the hand figure and over the budget, and the feedback
currents lie between 35.2 and 47.6 uA.

A unit pair has σ(ΔI/I) = 1.34 %: per unit 0.89 % from V_T at g_m2/I = 6.6 per volt, 0.32 % from
its degeneration resistor (0.49 % times g_m,u R_s / (1 + g_m,u R_s)) and 0.06 % from β, within
the 1.5 % budget.

Gain error
----------

The gain bench splits each setting's error at 100 kHz into four ratios, each printed at both
common-mode ends and every corner: source tracking (the follower sources against the input, the
finite loop gain), the sense switch (head against source), the feedback unit's share of the
network current (the rest is the follower's own signal current), and the copies with the
transimpedance stage (Vx against the feedback current times R_L). angis_chan has no ammeter
between the copies and the transimpedance stage, so those two are one ratio. The product of the
four ratios matches the measured gain (97.78 against 97.77 at 40 dB, typical, 0.55 V).

.. list-table:: Causes at typical, 0.55 V, in % (gain bench, tt)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cause (budget)
     - 0 dB
     - 10 dB
     - 20 dB
     - 30 dB
     - 40 dB
   * - source tracking (0.3 %)
     - -0.36
     - -0.39
     - -0.48
     - -0.77
     - -1.66
   * - sense switch (0.3 % with the heads)
     - -0.02
     - -0.02
     - -0.03
     - -0.05
     - -0.13
   * - feedback unit's share (0.4 %)
     - +0.69
     - +0.13
     - -0.04
     - -0.10
     - -0.11
   * - copies and transimpedance stage (0.7 %)
     - -0.24
     - -0.30
     - -0.32
     - -0.33
     - -0.33

Tracking at 40 dB is 1/T at 100 kHz (T = 62), and it is the largest cause wherever T0 falls short
of 300. The share at 0 dB is the follower's own signal current: the fold source still passes
part of its output conductance through the fold cascode, and R_TC/2 = 10 kohm makes it count.
The corners are in the design notes' gain error table.

Headroom
--------

The gain bench prints the 40 dB headroom at both common-mode ends. The follower drain sits one
NMOS V_GS below and one PMOS V_SG above the input, so the fold source and its cascode keep
vdd - v_in - V_SG,ap + V_GS,sf. At 0.65 V that is 0.399 V at ss_hot and 0.354 V at ss_cold,
short of the 0.4 V budget, and the follower keeps 0.069 V at ff_hot, where its V_T is lowest, so a
further step down would leave it in triode there.

Power
-----

New in this revision at typical: the loop amplifier's tail 17.2 uA, its output sources
2 x 4.4 uA, the common-mode feedback 2 uA, the sink replica 4.3 uA, the cascode, reference and
fold-cascode bias lines 1 uA each and the two bootstrap sources 0.7 uA each, 36.7 uA in all. The
cross path of the previous revision (about 22 uA) is gone. About 14 uA of the 51 uA set aside is
left for the branch servos.

Mirror exchange schedule
------------------------

Each side has three equal mirror units on one gate: one serves as the feedback device and the
other two feed the I and Q stages. The roles rotate every I period. At the clk4 edge that starts an
I period, the I copy's unit takes over as the feedback device, the Q copy's unit becomes the I
copy and the old feedback unit becomes the Q copy. angis_ctrl drives the ring as a one-hot word
straight from flops, and in state s unit s feeds back, unit s+1 feeds the I stage and unit s+2
the Q stage. Every unit then serves every role for one period in three.

Three units stepping every period were chosen against four units with an alternating feedback
unit, which needs the waiting unit's whole current (80 uA, more than the power row leaves), and
against a step every N periods, which moves the same ripple down to f0 / 3N. Each copy's gain is
1 + e_copy - e_feedback in each state, and the mean over the three states is exactly 1 to first
order, so a reading must average a whole rotation, a multiple of three periods. The copies' dc
error steps every period and leaves a ripple at f0 / 3 that the filter passes at 100 kHz. DR-12's
run (make review) prints it for a sample whose unit 1 is 4.5 % strong on each side, three times
the 1.5 % budget. One switching edge a period injects a charge whose offset scales with f0, which
a trim at one frequency does not remove; it is to be measured once the switches are drawn.
