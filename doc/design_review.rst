Design review
=============

The plan was reviewed twice before design work: once by three reviewers working apart (DR-1 to
DR-10) and once more on the plan and the specification (SR-1 to SR-4). The revision after the first
cut was reviewed once more (DR-11 to DR-15), and its new transconductor once more from the
specification, the plan and its netlist alone (DR-16 to DR-22). Each row gives the failing
case, its severity, what the first cut does about it, and the test or run that covers it with its
result so far. Results are from schematic runs of the sign-off configuration; the run is named in
the README's table of results, and the runs too long for CI are in doc/review_runs.rst (make
review). A row marked open is also in signoff/pending.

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
       follower is folded, with the fold cascode gates driven from the inputs, and its common mode
       is cancelled in a cross-coupled fold. After the revision the loop gain at 40 dB is 41 to 85
       over the corners, not the planned 300; its crossover is 46 to 60 MHz.
     - loops bench prints fvf_gain_100k and fvf_crossover_mhz; gain bench prints the 40 dB gain
       beside gain_err_db. bw is met at every corner (33.6 MHz at ss_hot). Open: gain_err.
   * - DR-2
     - Mirror units sized for a 0.35 % ratio load the loop node with 7 to 10 pF; sized for speed,
       half of the mismatch samples fail gain_err.
     - serious
     - Units are small (16 um by 0.13 um, 1:1, weak inversion), each with its own cascode, and the
       copies' cascode drains are held at the force node by replica-biased second cascodes. The
       exchange that averages their random ratio error is not built, so the ratio error still goes
       straight into gain_err.
     - bw bench; mismatch bench prints each sample's gain_err_db. Open: the exchange.
   * - DR-3
     - An nmos follower with its body at vss follows the gate by 1/n, about 2.8 dB low.
     - serious
     - Each follower sits in its own isolated p-well in deep n-well, with the body on its source.
       The well junction is simulated as its estimated capacitance, because the kit's isolbox
       model stalls ngspice.
     - gain bench at 0 dB (included in gain_err_db; the 0 dB gain is within 0.5 dB at typical).
   * - DR-4
     - A 4 ohm switch in series with the 200 ohm resistor costs 0.17 dB and moves over corners.
     - serious
     - Kelvin heads: a sense switch to the follower source and a force switch to the feedback
       device at each resistor head. The sense switch carries the constant follower current, and
       is 40 um wide because its resistance moves with the signal (see the design notes).
     - gain bench. The half-width switch run (make review, doc/review_runs.rst) moves the 40 dB
       gain by 0.63 dB at ss_hot and 0.65 V, against 0.01 dB: missed, the sense switch is in the
       gain (DR-21). Not yet run: the extracted gain, because angis_tc is not drawn.
   * - DR-5
     - The follower pair's offset uses up the follower range and, chopped, the load-node window.
     - serious
     - Follower devices of 200 um2 per side; feedback current 40 uA, so I_b R_TC is 8 mV at 40 dB;
       load current about 13 uA. No 1 mV offset transient has been run yet.
     - mismatch bench prints each sample's input_offset_mv and feedback_min_ua, the least feedback
       current at +-1 mV dc in both phases. The function transient at ss_cold with 1 mV of dc
       input (make review) reads Vx = 94.2 mV, 26 % low: missed.
   * - DR-6
     - A successive approximation that keeps each bit by the sign of Vx stops on the last code of
       one sign and leaves up to a full step.
     - serious
     - The trim procedure measures the found code and the code above it and keeps the smaller
       magnitude.
     - pytest cases at (n + 0.9) steps of both signs and unequal steps in both orders (pass);
       trim bench prints offset_x_mv and offset_y_mv; mismatch bench prints each sample's residuals.
   * - DR-7
     - Over 0.5 to 0.7 V of input common mode the follower sources move 0.17 V; the switch loses
       overdrive at one end and the feedback device leaves saturation at the other.
     - serious
     - The input common mode is 0.6 V +- 50 mV. The nmos follower leaves the switches at least
       0.79 V of gate drive at 0.65 V.
     - gain bench at 0.55 V and 0.65 V prints the 40 dB switch vgs and the feedback device vds and
       vgs. The function bench at both ends at typical (make review) stopped with a timestep too
       small at both ends: not run to the end.
   * - DR-8
     - At 0 dB the follower source pole lands beside the loop crossover; a margin measured at 40 dB
       alone hides it.
     - serious
     - Loop-node capacitors switched in at codes 0 to 3. The first cut's lead network on the loop
       node is gone, because the common mode is cancelled in the fold.
     - loops bench at all eight codes, differential and common mode, with the select lines
       driven as the decoder drives them (the decoder's own mapping is checked by the logic
       bench); fvf_pm_deg is the worst of sixteen.
   * - DR-9
     - Trim searches run as whole-circuit transients would take about 200 CPU-minutes.
     - serious
     - The searches run on operating points in both clock phases; only the choice between the
       found code and its neighbour (trim bench) and the recovery reading use transients. Those
       transients start with the filter inputs pre-charged to the mean of the load nodes and
       settle 25 us.
     - per-bench times in the README. The search repeated on transients (make review) lands on
       the same codes at all four corners: met.
   * - DR-10
     - The lightly loaded side rises toward vdd, so the filter must stay linear from vdd - 0.35 V
       to vdd - 0.05 V.
     - serious
     - The filter is a two-stage Miller follower with a degenerated, current-divided input pair.
     - lpf bench (outside sign-off): worst lpf_lin_pct 0.196 % over the four corners at ff_hot.
       lpf_ripple bench: full scale against 10 % of full scale with 1 mV of chopped offset, at most
       0.138 % (ff_hot). On the channel with 1 mV of dc input (make review) the amplitude error
       is 4.14 % at full scale and 5.17 % at 10 % of it: missed, the residual offset after trim
       counts at 10 % of full scale.
   * - SR-1
     - A mirror exchange driven from the two-bit counter turns mirror mismatch into offset or I/Q
       leakage unless each state lasts whole f0 periods and every unit takes every role.
     - serious
     - The schedule is chosen: a one-hot ring of the three units a side, stepped at the clk4 edge
       that starts an I period, so each state lasts one whole I period and every unit takes every
       role in three periods (design notes, Mirror exchange schedule). Readings already average
       three periods. The ring and the switches are not built (design notes, Exchange ring
       stopped the function transient).
     - Open in signoff/pending: the ring in angis_ctrl with its logic-bench checks, the switches
       in angis_tc, and the mismatch bench's average over exchange states.
   * - SR-2
     - A full-scale signal plus 1 mV of input offset at resistors 10 % low needs 11.1 uA of a
       10 uA branch, so the branch cuts off at the crest.
     - serious
     - The load carries about 13 uA: the feedback current is 40 uA and the dc source takes 27 uA.
     - recovery with 1 mV dc at the input (make review): amp_err 4.1 to 4.5 % at typical and 25.7
       to 26.6 % at ss_cold, so the failing case is real. Open in signoff/pending.
   * - SR-3
     - At 20 uA a side the follower loop can't reach its bandwidth; the follower and load poles
       together leave 2.5 degrees of lag at 1 MHz.
     - serious
     - Follower and feedback current raised to 40 uA a side, as suggested. The 40 dB bandwidth is
       still short of 30 MHz, because the common-mode loop needs the lead network.
     - bw bench (bw_mhz) and recovery bench (phase_err_deg). Open: bw missed.
   * - SR-4
     - An ADC that connects a discharged 2 pF capacitor to a filter output reads about 15 % low.
     - serious
     - No output buffer, to keep the power. The datasheet must specify the acquisition: with no
       extra load the output is back within 0.1 % after 20 to 27 us (schematic, four corners).
     - acquisition bench (benches/review.toml): a discharged 2 pF switched onto every output at
       full scale, against the same run without it (make review): back within 0.1 % of full
       scale after 59.6 us at tt, 66.8 us at ss_cold and 34 us at ff_hot; ss_hot did not run.
       Open: the datasheet is not written.
   * - DR-11
     - The filter's input pair sees the whole load-node ripple, up to 200 mV with full scale and
       1 mV of input offset; a saturated pair settles on the median instead of the mean, and a
       lower I/G_m for less offset raises the cubic error ninefold.
     - serious
     - The filter keeps I/G_m near 1 V (0.98 V) and folds its whole pair current; its current
       sources are 2,000 to 5,000 um2. sigma of the channel's offset before trim is 2.86 mV
       (lpf_mc bench, 40 samples, tt, 1.08 V, schematic), against 16.3 mV for the first cut.
     - lpf_ripple bench with 1 mV of chopped offset (DR-10 row); the mismatch bench prints each
       sample's untrimmed_x_mv, untrimmed_y_mv and codes.
   * - DR-12
     - With three mirror units a side, the feedback unit's swap at a quarter edge steps the I
       copy's current for the rest of its period, 4 to 6 mV sigma at Vx at 100 kHz, which
       held-phase operating points cannot see.
     - serious
     - A rotation of the three units a side that steps once every I period was chosen against the
       four-unit schedule, whose waiting unit would cost 96 uW (design notes, Mirror exchange
       schedule). The feedback unit then changes only at I edges, its step into the Q period sums
       to zero over the three-period rotation, and readings average whole rotations. The ring and
       the switches are not built.
     - Not yet run: one 3 sigma mismatch sample as a transient with the exchange on at 100 kHz
       and 1 MHz, because the switches are not built. Open in signoff/pending.
   * - DR-13
     - The common-mode follower loop is cancelled in the fold by a cross fraction k, which must
       reach 0.9 at ff_hot and stay below 1 in every sample. The first cut's cross devices are
       1 um2 with k = 0.8, so k has about 8 % sigma.
     - serious
     - Out of reach as planned: k is 0.88, and a 20-sample operating-point Monte Carlo gave
       sigma(k) = 0.060 (0.76 to 0.995). The window at 4 sigma needs 25 to 70 times the cross
       mirror's area, which would put its pole below the uncancelled common-mode crossover (design
       notes, Cross-ratio window out of reach).
     - loops bench at every corner in both modes prints the common-mode T0, crossover and margin
       (common mode at 40 dB: 56.9 degrees at ss_hot). Open: the mismatch bench does not print k
       or the common-mode margin per sample.
   * - DR-14
     - At 20 uA a side the follower loop cannot reach 45 MHz, and the plan's power table is stale
       against the first cut's 436 uW.
     - serious
     - 40 uA a side, weak-inversion units of 16 um by 0.13 um and C_dp of 0.15 pF at code 4.
       f_c at 40 dB is 46 to 60 MHz over the corners; T0 is 41 to 85, short of 300 after three
       recorded attempts (design notes, Loop gain short of 300).
     - loops bench prints fvf_gain_100k, fvf_crossover_mhz, their common-mode pair and every
       code's margins. The branch currents come from the branches bench (make review) and are in
       the README.
   * - DR-15
     - Recovery transients start from the stimulus-off point and need about 66 us to settle, and
       averaging over exchange states multiplies every gain and mismatch run, so CI does not fit
       its budget.
     - serious
     - Every operating point converges by Newton iteration from the benches' node sets. Trim,
       recovery and acquisition transients start with the filter inputs pre-charged through .ic,
       held during the initial operating point and released at t = 0, and settle 25 us instead of
       60 us.
     - per-bench CPU times in the README from a fresh clone's CI, and .ci/run prints the CPU
       time of the whole run. make review repeats a recovery point with 100 us of settling: Vx
       agrees, Vy moves by 0.18 mV, more than the 0.1 % of full scale aimed at.
   * - DR-16
     - The common-mode fold current is I_sink (1 + k) / (1 - k_p k_n), 8.3 uA at k = 0.88. With
       sigma(k)/k near 8 %, a +1.56 sigma product of 0.929 takes the whole fold source and turns
       the followers and the feedback unit off, about 6 % of samples (2.4 of 40).
     - serious
     - Fixed in part. Each cross mirror's gate is coupled to the opposite cross diode through
       0.45 pF and held at dc on the cross-gate diode through a long pmos, so at dc each mirror is a
       fixed sink and k acts only above about 20 kHz. The 1 uA sinks are removed. In a diagnostic
       operating-point Monte Carlo of 40 samples (tt, 1.08 V, schematic) the follower currents
       differ by 0.8 uA rms (14 uA before) and 25 of 40 samples converge by Newton iteration
       (8 of 40 before); the rest still need gmin stepping. A
       20-sample operating-point Monte Carlo gave sigma(k) = 0.060 and follower currents 14 uA rms
       apart between the sides (design notes, Cross-ratio window out of reach).
     - mismatch bench prints feedback_min_ua, the least feedback current at +-1 mV dc in both
       phases, for every sample. 4 of 6 samples tried stop at their first operating point, which
       needs gmin stepping (design notes, Mismatch samples need gmin stepping), so the finding
       stands. Not yet run: the fold and follower currents at ss_hot and ff_hot, and the operating
       point with XMkp and XMkn 6 mV low. Open in signoff/pending.
   * - DR-17
     - The loop-node sink cascodes XMkcp and XMncp see -10 to +15 mV of drain voltage by hand, so
       they are in triode, Z_dp falls to 0.3 to 0.5 Mohm and T0 at ss_hot to about 22.
     - serious
     - Partly contradicted by simulation: the loops bench measures T0 of 52 at ss_hot and 41 to 85
       over the corners, so Z_dp is near 1.1 Mohm, but T0 is short of 300 for the headroom reason
       the review gives (design notes, Loop gain short of 300). The proposed replica-biased cascode
       gates are not built.
     - loops bench, fvf_gain_100k at every corner (runs, missed). Not yet run: vds - vdsat of
       XMkcp, XMkcn, XMncp and XMncn at all corners and both common-mode ends. Open in
       signoff/pending.
   * - DR-18
     - The copies' current error against the feedback unit is 7.2 to 8.4 % sigma (2.9 to 3.4 uA)
       for 16 um by 0.13 um units. It lands in a 10 uA load that already carries full scale and
       chopped offset, so a copy 1.6 sigma low drives its light load to vdd at full scale.
     - serious
     - Not fixed yet. The exchange averages the gain error but not the dc error of a unit in the
       stage it feeds. The review proposes larger units with C_dp near 0.18 pF, or a servo of the
       dc sources.
     - Not yet run: the 40-sample operating points at ss_hot and 1.08 V with each copy current and
       both load nodes in each held phase. The mismatch bench's gain_err_db shows the gain part.
       Open in signoff/pending.
   * - DR-19
     - Three units a side cannot meet the exchange rules exactly, and the netlist has no role
       switches. Without the exchange the gain error is about 5.9 % sigma. A rare schedule that
       keeps the leak within 0.25 mV needs N of about 180.
     - serious
     - The schedule steps every I period, so its leak into the Q period is a ripple at f0 / 3 that
       sums to zero over the rotation and is not averaged down by N (design notes, Mirror exchange
       schedule). The four-unit schedule costs 96 uW, more than is left. The role switches in
       angis_tc and the ring in angis_ctrl are not built.
     - Not yet run: the logic bench on the ring, the mismatch bench over the exchange states and
       the 3 sigma transient with the exchange on. Open in signoff/pending.
   * - DR-20
     - By hand the fold node fap (pole near 185 MHz) and the fold gate sfbp (driven by 2.5 uA) lag
       31 to 48 degrees near crossover, so the margins at codes 0 and 4 would be 25 to 35 degrees.
     - serious
     - Not confirmed by simulation: the loops bench measures the worst margin over every code and
       both modes at 58.9 degrees at tt, 63.6 at ss_cold, 56.9 at ss_hot and 57.2 at ff_hot, with
       the crossover at 40 dB at 46 to 60 MHz rather than the 120 MHz of the hand estimate. No
       change.
     - loops bench at every code, both modes, four corners (met). The crossings repeat it at five
       more points (doc/crossings.rst).
   * - DR-21
     - The sense switch carries 37.6 uA with its body at vss while its head moves with half the
       input, so about 0.9 % of the input is lost at ss_cold and 0.65 V common mode, and the gain
       moves 0.04 dB between the common-mode ends.
     - minor
     - Not fixed yet. The half-width run of DR-4 measures how much of the switch is in the gain.
     - gain bench at both common-mode ends (runs); the half-width switch case of make review
       (doc/review_runs.rst).
   * - DR-22
     - At 40 dB ten units hang from one head node, so metal between that node and the units is
       outside the Kelvin point, 0.043 dB an ohm.
     - minor
     - For the layout of angis_tc, which is not drawn yet: an equal-resistance star from the head
       with under 0.3 ohm shared, or a sense tap at every unit end.
     - Not yet run: the extracted gain bench at 40 dB. Open with the layout key in signoff/pending.
