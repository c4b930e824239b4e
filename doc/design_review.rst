Design review
=============

The plan was reviewed twice before design work: once by three reviewers working apart (DR-1 to
DR-10) and once more on the plan and the specification (SR-1 to SR-4). The revision after the first
cut was reviewed once more (DR-11 to DR-15), and its new transconductor once more from the
specification, the plan and its netlist alone (DR-16 to DR-22). The second revision, with the loop
amplifier, answers DR-23 to DR-27, and the plan's own review of it adds DR-28 to DR-33. Its netlists
(angis_tc, angis_ctrl) were then reviewed from the specification, the plan and the netlists alone,
with simplified ngspice benches of the review's own (R12-1 to R12-17); that review read a copy of
angis_tc from before the offset resizing. Each row gives the failing case, its severity, what the
design does about it, and the test or run that covers it with its result so far. Results are from
schematic runs: the sign-off figures from the CI run of 1ad564b named in the README, and the runs
too long for CI from doc/review_runs.rst (make review). A row marked open is also in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result so far
   * - DR-1
     - At 40 dB the follower loop gain is 0.3 to 4 with plain devices, so 20 to 75 % of the signal
       current is lost and the loss moves with corners.
     - serious
     - The load bias is taken off R_L by a cascoded dc source at each steering-pair input. The
       follower's feedback path is a fully differential loop amplifier from the rppd loads of the
       follower cascodes to the mirror unit gates (angis_tc page, Structure). Its loop gain at
       40 dB is 20.0 (ff_hot) to 123 (ss_cold), 63 at typical over the corners against the planned 300, and its crossover
       19.2 MHz (ss_hot) to 34.5 MHz (tt) against 45 MHz, after three recorded attempts (design notes, Loop amplifier
       gain and crossover).
     - loops bench prints fvf_t0_40db and fvf_crossover_mhz at both common-mode ends; the gain
       bench prints every setting's gain and its error by cause. bw is met (35.0 MHz at ss_hot, the least of the four corners). Open:
       gain_err and the loop budget.
   * - DR-2
     - Mirror units sized for a 0.35 % ratio load the loop node with 7 to 10 pF; sized for speed,
       half of the mismatch samples fail gain_err.
     - serious
     - Units of 24u/0.35u with 2.5 kohm of degeneration, σ(ΔI/I) of 1.34 % a pair by hand, three
       a side, their roles exchanged every I period by a one-hot ring in angis_ctrl (angis_tc
       page, Mirror exchange schedule), so the ratio error averages over a rotation.
     - mismatch bench: every gain averaged over the three exchange states, each sample's
       gain_err_db printed: 0.174 to 0.287 dB over 40 samples at tt and 1.08 V, every sample failing the row, since the nominal gain error at typical is 0.196 dB.
   * - DR-3
     - An nmos follower with its body at vss follows the gate by 1/n, about 2.8 dB low.
     - serious
     - Each follower sits in its own isolated p-well in deep n-well, with the body on its source.
       The well junction is simulated as its estimated capacitance, because the kit's isolbox
       model stalls ngspice.
     - gain bench at 0 dB (in gain_err_db); the source-tracking ratio at 0 dB is -0.36 % at typical and -1.36 % at ff_hot, 0.55 V.
   * - DR-4
     - A 4 ohm switch in series with the 200 ohm resistor costs 0.17 dB and moves over corners.
     - serious
     - Kelvin heads: a sense switch to the follower source and a force switch to the feedback
       unit at each network head, their gates bootstrapped from the follower source (DR-33).
     - gain bench. Both switches at half width at ss_hot and 0.65 V (make review): missed, the 40 dB gain moves by 0.121 dB against 0.01 dB. Each
       apart: DR-33. Not yet run: the extracted gain, because angis_tc is not drawn.
   * - DR-5
     - The follower pair's offset uses up the follower range and, chopped, the load-node window.
     - serious
     - Fold sources of 121 um2 and followers of 479 um2 a side, for 0.315 mV of σ by hand
       (angis_tc page, Offset); feedback current about 37 uA and load current about 13 uA.
     - mismatch bench prints each sample's input_offset_mv and feedback currents (DR-23). The
       function transient at ss_cold with 1 mV of dc at the input (make review): Vx 124.9 mV, within the function row (94.2 mV before the loop amplifier).
   * - DR-6
     - A successive approximation that keeps each bit by the sign of Vx stops on the last code of
       one sign and leaves up to a full step.
     - serious
     - The trim procedure measures the found code and the code above it and keeps the smaller
       magnitude.
     - pytest cases at (n + 0.9) steps of both signs and unequal steps in both orders (pass);
       trim bench prints offset_x_mv and offset_y_mv (at most 0.122 mV, at ff_hot); mismatch bench prints each
       sample's residuals.
   * - DR-7
     - Over 0.5 to 0.7 V of input common mode the follower sources move 0.17 V; the switch loses
       overdrive at one end and the feedback device leaves saturation at the other.
     - serious
     - The input common mode is 0.6 V +- 50 mV. The input-driven cascode holds the follower's
       V_DS, and the bootstrapped switch gates keep their overdrive at both ends.
     - gain and loops benches at 0.55 V and 0.65 V at every corner, each operating point's
       branch currents inside their windows. The function transient at both ends at typical
       (make review): 124.4 mV at 0.55 V; at 0.65 V the transient stops with a timestep too small at 29 us (design notes, Function transient stopped at a clk4 edge), so that end is not run.
   * - DR-8
     - At 0 dB the follower source pole lands beside the loop crossover; a margin measured at 40 dB
       alone hides it.
     - serious
     - Capacitors between the unit gates gp and gn, switched in at codes 0 to 3, slow the
       differential loop alone at the low codes and hold its crossover below the source pole.
     - loops bench at all eight codes, in both modes and at both common-mode ends, with the
       select lines driven as the decoder drives them (the decoder's mapping is checked by the
       logic bench); fvf_pm_deg is the worst: 45.5 degrees at tt, 48.7 at ss_cold, 52.4 at ss_hot and 45.8 at ff_hot (met).
   * - DR-9
     - Trim searches run as whole-circuit transients would take about 200 CPU-minutes.
     - serious
     - The searches run on operating points in both clock phases; only the choice between the
       found code and its neighbour (trim bench) and the recovery reading use transients. Those
       transients start with the filter inputs pre-charged to the mean of the load nodes and
       settle 25 us.
     - per-bench times in the README. The search repeated on transients (make review): the same codes at all four corners, residual at most 0.122 mV (met).
   * - DR-10
     - The lightly loaded side rises toward vdd, so the filter must stay linear from vdd - 0.35 V
       to vdd - 0.05 V.
     - serious
     - The filter is a two-stage Miller follower with a degenerated, current-divided input pair.
     - lpf bench (outside sign-off): worst lpf_lin_pct 0.196 % over the four corners at ff_hot.
       lpf_ripple bench: full scale against 10 % of full scale with 1 mV of chopped offset, at most
       0.138 % (ff_hot). On the channel with 1 mV of dc input (make review): 2.27 % at full scale and 3.10 % at 10 % of it, 0.83 % apart against 0.3 % (missed).
   * - SR-1
     - A mirror exchange driven from the two-bit counter turns mirror mismatch into offset or I/Q
       leakage unless each state lasts whole f0 periods and every unit takes every role.
     - serious
     - A one-hot ring of the three units a side, stepped at the clk4 edge that starts an I
       period, so each state lasts one whole I period and every unit takes every role in three
       periods (angis_tc page, Mirror exchange schedule). Readings average whole rotations.
     - logic bench: ring order, every illegal state and reset released at every phase of clk4
       (0 failures); the function and recovery transients run with the ring; DR-12's run.
   * - SR-2
     - A full-scale signal plus 1 mV of input offset at resistors 10 % low needs 11.1 uA of a
       10 uA branch, so the branch cuts off at the crest.
     - serious
     - The load carries about 13 uA: the feedback current is about 37 uA and the dc source takes
       the rest. The branch servos (DR-26) are not built.
     - recovery with 1 mV dc at the input (make review): amp_err 2.27 to 2.69 % at typical and 1.45 to 2.13 % at ss_cold, phase_err at most 1.46 degrees (met; 25.7 to 26.6 % at ss_cold before the loop amplifier).
   * - SR-3
     - At 20 uA a side the follower loop can't reach its bandwidth; the follower and load poles
       together leave 2.5 degrees of lag at 1 MHz.
     - serious
     - Follower and feedback current raised to about 37 uA a side.
     - bw bench (35.0 MHz at ss_hot, the least of the four corners) and recovery bench (phase_err at most 2.57 degrees, at ss_hot).
   * - SR-4
     - An ADC that connects a discharged 2 pF capacitor to a filter output reads about 15 % low.
     - serious
     - No output buffer, to keep the power. The datasheet must specify the acquisition.
     - acquisition bench (make review), a discharged 2 pF switched onto every output at full
       scale: back within 0.1 % of full scale after 22.7 us at tt, 30.3 us at ss_cold, 36.3 us at ss_hot and 55.2 us at ff_hot. Open: the datasheet is not written.
   * - DR-11
     - The filter's input pair sees the whole load-node ripple, up to 200 mV with full scale and
       1 mV of input offset; a saturated pair settles on the median instead of the mean, and a
       lower I/G_m for less offset raises the cubic error ninefold.
     - serious
     - The filter keeps I/G_m near 1 V (0.98 V) and folds its whole pair current; its current
       sources are 2,000 to 5,000 um2. sigma of the channel's offset before trim is 4.19 mV
       (lpf_mc bench, 40 samples, tt, 1.08 V, schematic), against 16.3 mV for the first cut.
     - lpf_ripple bench with 1 mV of chopped offset (DR-10 row); the mismatch bench prints each
       sample's untrimmed_x_mv, untrimmed_y_mv and codes: σ of 3.60 mV on Vx and 3.98 mV on Vy before trim over 40 samples, every sample trimmed to at most 0.75 mV.
   * - DR-12
     - With three mirror units a side, the feedback unit's swap at a quarter edge steps the I
       copy's current for the rest of its period, 4 to 6 mV sigma at Vx at 100 kHz, which
       held-phase operating points cannot see.
     - serious
     - The ring steps once every I period, so the feedback unit changes only at I edges, its step
       into the Q period sums to zero over the rotation, and readings average whole rotations.
     - DR-12's run (make review): a sample whose unit 1 is 4.5 % strong on each side, the
       exchange stepping, at 100 kHz and 1 MHz: at 1 MHz Vx 124.6 mV, Vy 3.2 mV and a ripple of the period means of 2.24 mV, within the 2.7 mV limit; at 100 kHz Vx 124.4 mV, Vy 0.15 mV and a ripple of 13.7 mV, which a reading of whole rotations averages out.
   * - DR-13
     - The common-mode follower loop is cancelled in the fold by a cross fraction k, which must
       reach 0.9 at ff_hot and stay below 1 in every sample.
     - serious
     - Closed with the second revision: the cross path and k are gone, and the loop amplifier's
       integrating common-mode feedback on the loads holds the common mode (angis_tc page,
       Common-mode loop).
     - loops bench: common-mode T0 at 1 kHz and crossover at both common-mode ends and every
       corner: T0 610 (ff_hot) to 7990 (ss_cold), crossover 5.6 to 10.7 MHz, margin at least 48 degrees.
   * - DR-14
     - At 20 uA a side the follower loop cannot reach 45 MHz, and the plan's power table is stale.
     - serious
     - About 37 uA a side; the loop amplifier adds 36.7 uA by hand (angis_tc page, Power). f_c at
       40 dB is short of 45 MHz and T0 of 300 after three recorded attempts (design notes, Loop
       amplifier gain and crossover).
     - loops bench (DR-1 row); branches bench in CI, every block's current in the README;
       function bench power at typical: 470 uW at typical (met).
   * - DR-15
     - Recovery transients start from the stimulus-off point and need about 66 us to settle, and
       averaging over exchange states multiplies every gain and mismatch run, so CI does not fit
       its budget.
     - serious
     - Operating points start from the benches' node sets. Trim, recovery and acquisition
       transients start with the filter inputs pre-charged through .ic, held during the initial
       operating point and released at t = 0, and settle 25 us instead of 60 us.
     - per-bench CPU times in the README; .ci/run prints the CPU time of the whole run. A
       recovery point with 100 us of settling against 25 us (make review): Vy moves by 0.18 mV and Vx by 0.01 mV, against 0.13 mV (missed).
   * - DR-16
     - The common-mode fold current is I_sink (1 + k) / (1 - k_p k_n); a +1.56 sigma product
       takes the whole fold source and turns the followers and the feedback unit off.
     - serious
     - Closed with the second revision: the cross mirrors, their coupled gates and their gigaohm
       bias devices are removed. Each follower carries its fold source's current less its load's,
       and the amplifier holds the two loads equal, so no product of ratios sets a dc current.
     - every bench checks each operating point's feedback currents (25 to 60 uA) and load
       currents (2 to 32 uA) on both sides and fails where one leaves its window; mismatch
       bench: feedback currents of 35.2 to 47.6 uA at the trimmed point, at least 30.3 uA at +-1 mV of dc input, every sample inside its windows.
   * - DR-17
     - The loop-node sink cascodes see -10 to +15 mV of drain voltage by hand, so they are in
       triode and T0 falls.
     - serious
     - Restated for the second revision, whose loop node is the amplifier's output: its folding
       sinks, the fold source and the follower must keep their drain voltage at every corner and
       both common-mode ends.
     - gain bench prints sink_vds_min_v, fold_room_min_v and follower_vds_min_v: sink_vds at least 0.157 V, fold_room 0.354 V at ss_cold and 0.399 V at ss_hot against 0.4 V, follower_vds 0.069 V at ff_hot (open, fold_headroom).
   * - DR-18
     - The copies' current error against the feedback unit lands in a 10 uA load that already
       carries full scale and chopped offset, so a low copy drives its light load to vdd.
     - serious
     - Units of 1.34 % by hand (DR-2). The exchange averages the gain error but not the dc error
       of a unit in the stage it feeds; the branch servos that take it out are not built (DR-26).
     - mismatch bench: each sample's load currents at +-1 mV of dc input in both phases, held in
       2 to 32 uA: load currents of 6.5 to 28.0 uA over the 40 samples, inside the window, but the servos that would centre them are not built. Open with DR-26.
   * - DR-19
     - Three units a side cannot meet the exchange rules exactly, and the netlist has no role
       switches.
     - serious
     - The role switches in angis_tc and the ring in angis_ctrl are built. The schedule steps
       every I period, so its leak into the Q period is a ripple at f0 / 3 that sums to zero over
       the rotation.
     - logic bench on the ring (SR-1); mismatch bench over the three states (DR-2); DR-12's run.
   * - DR-20
     - By hand the fold node and the fold gate lag 31 to 48 degrees near crossover, so the margins
       at codes 0 and 4 would be 25 to 35 degrees.
     - serious
     - The fold gate is gone with the first revision. In the second, the fold node fap, the load
       lp and the folding node kp lie between 104 and 152 MHz and take about 47 degrees at
       35 MHz by hand (angis_tc page, Differential loop).
     - loops bench at every code, both modes, both common-mode ends and four corners: 45.5 degrees at tt, 48.7 at ss_cold, 52.4 at ss_hot and 45.8 at ff_hot (met).
   * - DR-21
     - The sense switch carries the follower current with its body at vss while its head moves
       with half the input, so part of the input is lost and the gain moves between the
       common-mode ends.
     - minor
     - The switch gates are bootstrapped from the follower sources (DR-33).
     - gain bench prints the sense-switch ratio at both ends; DR-33's run.
   * - DR-22
     - At 40 dB ten units hang from one head node, so metal between that node and the units is
       outside the Kelvin point, 0.043 dB an ohm.
     - minor
     - For the layout of angis_tc, which is not drawn yet: an equal-resistance star from the head
       with under 0.3 ohm shared, or a sense tap at every unit end.
     - Not yet run: the extracted gain bench at 40 dB. Open with the layout key in signoff/pending.
   * - DR-23
     - Each follower carried the difference of two fixed sources with no loop, so the sinks'
       mismatch gave 0.8 to 1.5 mV of input offset, and a sample with 2.24 mV starved a load.
     - serious
     - Each follower now carries its fold source's current less its load's, and the loop
       amplifier holds the two loads equal. The fold sources are 121 um2 and the followers
       479 um2 a side, for 0.315 mV of σ by hand (angis_tc page, Offset).
     - mismatch bench: each sample's input offset and feedback currents, and a sample whose
       branches leave their windows fails: σ of 0.373 mV over 40 samples (-0.78 to +0.88 mV), against 0.315 mV by hand and the 0.33 mV budget (open, offset_budget).
   * - DR-24
     - The copies' dc error steps every I period and leaves a ripple at f0/3 that a chopped
       reading keeps.
     - serious
     - Units of 24u/0.35u with 2.5 kohm of degeneration, σ(ΔI/I) = 1.34 % a pair by hand; every
       reading averages whole rotations.
     - DR-12's run (make review), as DR-12.
   * - DR-25
     - The cross mirror gates were held at dc only through 30 Mohm to 3 Gohm, and a supply ramp
       left them off their point for milliseconds.
     - serious
     - The cross path is gone, and no node of angis_tc is held at dc only through more than
       10 Mohm or by a leakage balance, except the idle gate-capacitor plates (R12-11).
     - startup bench from a supply ramp at ss_cold (make review): in the start-up run from a supply ramp at ss_cold the branch currents before reset is released are inside their windows (feedback 56.7 and 57.3 uA, loads 29.6 to 29.9 uA, near the windows' tops), and Vx reads 12.9 mV from 48 to 60 us, 17 us after the release, which that run does not tell apart from the filter's slow start.
   * - DR-26
     - Over a rotation a copy takes every pairwise difference of its side's units, so a light
       load can be cut at the crest in one state of three.
     - serious
     - Open: the branch servos come with the issue that builds them, which also adds the least
       branch current over the three exchange states to the mismatch bench.
     - Not yet run. Open in signoff/pending.
   * - DR-27
     - The ring only rotated, so 000, 111 and the two-hot words held or cycled, and an
       asynchronous reset release could leave one of them.
     - serious
     - rst_n is released through a two-flop synchroniser, and unit 0 is loaded only when units 0
       and 1 are clear, so every state is one-hot within two steps (design notes, Exchange
       switches and ring).
     - logic bench: all eight forced states and reset released at twelve offsets across clk4,
       on the RTL and the gates: 0 failures.
   * - DR-28
     - A common-mode feedback on the follower drains fights the input-driven cascodes, so the
       follower turns off at one end of the input common mode.
     - serious
     - The cascodes drain into 14 kohm rppd loads, which the common-mode feedback senses.
     - gain and loops benches at 0.55 V and 0.65 V at every corner check the feedback and load
       currents at every operating point against their windows: feedback 35.0 to 40.3 uA and loads 9.5 to 15.7 uA over the four corners, all inside.
   * - DR-29
     - With the amplifier's inputs at high-impedance nodes the loop has two low poles and no
       margin.
     - serious
     - The amplifier's inputs are the rppd loads (pole near 124 MHz) and the unit gates are the
       one dominant node.
     - loops bench, T0, crossover and margin for each code, mode and common-mode end: 45.5 degrees at tt, 48.7 at ss_cold, 52.4 at ss_hot and 45.8 at ff_hot (met);
       T0 and f_c at 40 dB in the DR-1 row.
   * - DR-30
     - The fold source's output conductance passes a signal current that no loop gain removes,
       worst at 0 dB.
     - serious
     - The follower drain is held by the input-driven cascode and the fold source is cascoded.
       The fold source's room at ss_hot and 0.65 V is 0.399 V (0.354 V at ss_cold, 0.65 V) against 0.4 V (design notes,
       Fold source headroom).
     - gain bench: each setting's error by cause at both ends and every corner, tabulated in the
       design notes (Gain error by cause); the 0 dB share at typical is +0.69 % at 0.55 V and +0.96 % at 0.65 V, and +4.3 % at ss_hot and 0.65 V.
   * - DR-31
     - At 1.5 % units the 3σ ripple at 1 MHz is near 2.7 mV, over the 1.3 mV first set.
     - serious
     - 1.5 % units kept; the ripple is to be stated in the datasheet with the rule that a reading
       averages whole rotations. The datasheet is not written.
     - DR-12's run (make review), as DR-12.
   * - DR-32
     - A 3.3 kHz branch servo settles too slowly after a gain change or a long overload.
     - serious
     - Open: angis_ctrl's fast mode comes with the branch servos (R12-7).
     - Not yet run. Open in signoff/pending.
   * - DR-33
     - At ss_hot and 0.65 V the Kelvin switches had about 0.1 V of overdrive, and the half-width
       run moved the 40 dB gain by 0.63 dB.
     - serious
     - The switch gates are bootstrapped from the follower sources (bootp, bootn), so the
       overdrive no longer falls with the input level.
     - DR-33's run (make review), the sense and the force switches halved apart at ss_hot:
       the sense switches move the 40 dB gain by 0.123 dB (missed) and the force switches by 0.0014 dB (met). The sense ratio at 40 dB is -1.08 % at 0.65 V, and a stronger bootstrap (0.52 V of gate drive against 0.45 V) made it -1.27 % in a scratch run, so the loss does not come from the switch's overdrive; its cause is not found.
   * - R12-1
     - The follower loop gain at 40 dB is far below 300 and its crossover below 45 MHz, so the
       40 dB gain is low by 1.4 to 15 % over the corners in the review's bench.
     - serious
     - Confirmed in part: the loops bench finds T0 at 40 dB of 20.0 (ff_hot) to 123 (ss_cold), 63 at typical and a crossover of
       19.2 MHz (ss_hot) to 34.5 MHz (tt); the review's bench, with bias from kit diodes and ideal copy loads, read
       lower. Three recorded attempts (design notes, Loop amplifier gain and crossover).
     - loops and gain benches at every corner. Open in signoff/pending (loop budget, gain_err).
   * - R12-2
     - The follower's V_DS is set by three unlike devices, and at ff it falls to 26 to 34 mV in
       the review's bench, so the follower is in triode and its drain resistance takes most of
       the signal current.
     - serious
     - Confirmed in part: in the channel the follower keeps 0.069 V at ff_hot, against 0.18 V at typical. A step that tracks
       the follower was not tried.
     - gain bench, follower_vds_min_v at every corner. Open in signoff/pending (fold headroom).
   * - R12-3
     - The common-mode loop breaks into a large-signal oscillation at ss after a supply ramp, a
       30 uA kick, a long differential overload or a gain change, with the loads swinging between
       0 and 0.6 V, because the integrating feedback winds up when a load clips.
     - serious
     - Not fixed. A clamp on ncm or a feedback that does not integrate is the review's proposal.
     - Confirmed at typical: after a supply ramp, with reset released after it, the follower loop
       stays in a large-signal oscillation and the outputs never reach their values (a start run
       outside the sign-off benches). The startup bench at ss_cold (make review, DR-25) reads the
       branch currents before reset is released inside their windows and Vx at 12.9 mV at 60 us,
       which does not tell the oscillation apart from a slow start. Not yet run: a gain-step and
       an overload transient. Open in signoff/pending.
   * - R12-4
     - The switches of the gate capacitors (2u/0.13u, gate at vdd, both ends near 0.51 V) have
       about 31 kohm at ss_cold, so the capacitors' zero falls to 5 to 14 MHz and the margins at
       codes 1 and 2 fall to 19 to 22 degrees in the review's bench.
     - serious
     - Not confirmed in the channel: the loops bench's worst margin at ss_cold, over every code,
       mode and common-mode end, is 49.4 degrees, and 60.8 to 67.4 degrees at codes 1 and 2. The switches' resistance is not printed.
     - loops bench at ss_cold. Open in signoff/pending until the switches' resistance is printed.
   * - R12-5
     - The amplifier's tail follows vdd and rhigh (10.7 to 29 uA), and the margins fall to 26 to
       33 degrees at the supply crossings.
     - serious
     - Not rerun: the crossings (make crossings) were not run for this revision.
     - Open in signoff/pending (crossings).
   * - R12-6
     - Idle Kelvin heads are parked at vss, so each idle switch leaks about 1 uA at ff_hot into
       the follower source and the force node, worth about +7 % at 0 dB.
     - serious
     - Not fixed. The gain bench's feedback-share ratio at 0 dB shows it at ff_hot: +6.6 % at 0.55 V.
     - gain bench at ff_hot. Open in signoff/pending.
   * - R12-7
     - angis_ctrl has no fast-mode output for the branch servos, no gain-change detection and no
       timer.
     - serious
     - Open: comes with the branch servos (DR-32).
     - Not yet run. Open in signoff/pending.
   * - R12-8
     - σ of the input offset is 0.39 to 0.53 mV over 40 samples, over the 0.33 mV budget, with
       40 um2 fold sources.
     - minor
     - The netlist read had the first sizing. The fold sources are now 121 um2 and the cascode
       followers 32 um2 (0.315 mV by hand).
     - mismatch bench at tt and 1.08 V: σ of 0.373 mV over 40 samples (-0.78 to +0.88 mV), against 0.315 mV by hand and the 0.33 mV budget (open, offset_budget).
   * - R12-9
     - The revision adds about 54 uA where 51 uA was left for it and four servos.
     - minor
     - 36.7 uA is new by hand at typical (angis_tc page, Power), leaving about 14 uA for the
       servos.
     - branches bench: angis_tc draws 156 uA at typical; function bench power 470 uW at typical (met).
   * - R12-10
     - Several bias and mirror devices sit at or below V_DSAT: the units, the common-mode trims,
       XMkq, the input-cascode sinks at 0.55 V and the bootstrap source at ss_hot.
     - minor
     - Not fixed. The gain bench prints the sinks' V_DS at every corner; the others are not
       printed.
     - gain bench headroom lines (DR-17 row). Open in signoff/pending.
   * - R12-11
     - The plates za to zd float when their switches are off, held only by leakage, and their
       charge is dumped into gn when a code selects them.
     - minor
     - Not fixed; a switch that parks each idle plate on gp is the proposal.
     - Not yet run: a gain-step transient after a long hold at 40 dB. Open in signoff/pending.
   * - R12-12
     - bootp and bootn recover in about 1 us after a new network's gates are charged, so a gain
       change opens the loop for that time.
     - minor
     - Not fixed.
     - Not yet run: a gain-step transient. Open in signoff/pending.
   * - R12-13
     - The gain decoder is combinational from the pins, so a multi-bit change can pass through
       other codes or leave g zero-hot for a moment.
     - minor
     - Not fixed; registering the gain pins on clk4 goes with the servos' change detection.
     - Not yet run. Open in signoff/pending.
   * - R12-14
     - Nothing sets whether the exchange switches overlap or leave a gap at a ring edge, and a
       gap moves tens of femtocoulombs.
     - note
     - The function bench runs the kit-cell netlist of angis_ctrl through every edge; the ripple
       run drives the ring from bench sources.
     - Not yet run: the 3σ ripple with the kit-cell ring. Open in signoff/pending.
   * - R12-15
     - ck_i rises on the third clk4 edge after release, where the pin table said the next, and an
       asserted reset can cut a phase short.
     - note
     - The README's pin table states the third edge; a reset may end a period early.
     - logic bench (reset released at twelve offsets): 0 failures.
   * - R12-16
     - The true and complement clock drivers carry unequal loads.
     - note
     - Not changed; the overlap and skew of each pair are not printed.
     - Not yet run. Open in signoff/pending.
   * - R12-17
     - nc and pcf are unused, and some comments disagree with the operating point.
     - note
     - The comments are corrected against the gain bench's operating point; nc and pcf stay in
       angis_chan's bias lines and the netlist says so.
     - read
   * - LM-1
     - The loops bench held the feedback drains at ac ground, off the force node.
     - minor
     - Double injection at the break ports; the drains cost 0.8 degrees at ff_hot, 0 dB.
     - loops bench: fvf_pm 45.5 degrees worst (tt). Cold at 1.32 V open in signoff/pending.
   * - BW-1
     - Referred to the pins at 0.65 V, the 40 dB bandwidth at ss_hot is 29.06 MHz.
     - minor
     - Filter input pair cut to 1.5u/6u, 128 to 47 fF on the node.
     - bw bench, both ends, referred to the pins: 35.0 MHz at ss_hot.
