Design review
=============

The plan was reviewed twice before design work: once by three reviewers working apart (DR-1 to
DR-10) and once more on the plan and the specification (SR-1 to SR-4). The revision after the first
cut was reviewed once more (DR-11 to DR-15). Each row gives the failing
case, its severity, what the first cut does about it, and the test or run that covers it with its
result so far. Results are from schematic runs of the sign-off configuration; the run is named in
the README's table of results. A row marked open is also in signoff/pending.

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
       is cancelled in a cross-coupled fold. The loop gain at 40 dB is about 60, not the planned
       300, and its crossover about 21 MHz, not 45 MHz.
     - loops bench prints fvf_gain_100k and fvf_crossover_mhz; gain bench prints the 40 dB gain
       beside gain_err_db. Open: gain_err and bw are missed.
   * - DR-2
     - Mirror units sized for a 0.35 % ratio load the loop node with 7 to 10 pF; sized for speed,
       half of the mismatch samples fail gain_err.
     - serious
     - Units are small (4 um by 0.5 um, 1:1). Their drains are held at the force node's voltage by
       replica-biased cascodes, which removes the systematic ratio error. The exchange that
       averages their random ratio error is not built; the first cut's ratio error goes straight
       into gain_err in the mismatch run.
     - bw bench; mismatch bench prints each sample's gain_err_db. Open: mirror exchange not built.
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
     - gain bench. Not yet run: the half-width switch run and the extracted gain at ss_hot and
       ff_hot (no layout yet).
   * - DR-5
     - The follower pair's offset uses up the follower range and, chopped, the load-node window.
     - serious
     - Follower devices of 200 um2 per side; feedback current 40 uA, so I_b R_TC is 8 mV at 40 dB;
       load current about 13 uA. No 1 mV offset transient has been run yet.
     - mismatch bench prints each sample's input_offset_mv. Open: the function transient at
       ss_cold with 1 mV of applied offset and the smallest feedback current are not yet printed.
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
       vgs. Not yet run: the function bench at both ends.
   * - DR-8
     - At 0 dB the follower source pole lands beside the loop crossover; a margin measured at 40 dB
       alone hides it.
     - serious
     - Loop-node capacitors switched in at codes 0 to 3, and a lead network for the common-mode
       loop.
     - loops bench at all eight codes, differential and common mode, with the select lines
       driven as the decoder drives them (the decoder's own mapping is checked by the logic
       bench); fvf_pm_deg is the worst of sixteen.
   * - DR-9
     - Trim searches run as whole-circuit transients would take about 200 CPU-minutes.
     - serious
     - The searches run on operating points in both clock phases; only the choice between the
       found code and its neighbour (trim bench) and the recovery reading use transients. Those
       transients start from the operating point with the clocks held and settle 60 us, because
       clamping the filter outputs to the averaged operating point left the filter saturated.
     - per-bench times in the README. Open: a consistent averaged start, and the make target that
       repeats the search on transients at every corner.
   * - DR-10
     - The lightly loaded side rises toward vdd, so the filter must stay linear from vdd - 0.35 V
       to vdd - 0.05 V.
     - serious
     - The filter is a two-stage Miller follower with a degenerated, current-divided input pair.
     - lpf bench (outside sign-off): worst lpf_lin_pct 0.155 % over the four corners, 0.259 % over
       six extra crossings. Not yet run: the 10 % of full scale comparison.
   * - SR-1
     - A mirror exchange driven from the two-bit counter turns mirror mismatch into offset or I/Q
       leakage unless each state lasts whole f0 periods and every unit takes every role.
     - serious
     - Not built. The rule goes into the exchange when it is built: hold each state for whole f0
       periods, rotate every unit through every role, and average benches over every
       combination of rectifier phase and exchange state.
     - Open in signoff/pending.
   * - SR-2
     - A full-scale signal plus 1 mV of input offset at resistors 10 % low needs 11.1 uA of a
       10 uA branch, so the branch cuts off at the crest.
     - serious
     - The load carries about 13 uA: the feedback current is 40 uA and the dc source takes 27 uA.
     - Not yet run: a recovery run with 1 mV dc added to the input. Open in signoff/pending.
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
     - lpf scratch run outside sign-off. Open: the recovery bench does not yet switch in a
       discharged 2 pF load; the datasheet is not written.
   * - DR-11
     - The filter's input pair sees the whole load-node ripple, up to 200 mV with full scale and
       1 mV of input offset; a saturated pair settles on the median instead of the mean, and a
       lower I/G_m for less offset raises the cubic error ninefold.
     - serious
     - Not built yet. The filter keeps I/G_m near 1 V and gets its lower offset from about nine
       times the area in its current sources.
     - Not yet run: DR-10's comparison with 1 mV of input offset, and the mismatch bench's
       offset before trim. Open in signoff/pending.
   * - DR-12
     - With three mirror units a side, the feedback unit's swap at a quarter edge steps the I
       copy's current for the rest of its period, 4 to 6 mV sigma at Vx at 100 kHz, which
       held-phase operating points cannot see.
     - serious
     - Not built yet. The feedback unit's error must be orthogonal to both clocks: four units a
       side with the feedback unit alternating every quarter, or a slow, costed rotation.
     - Not yet run: one 3 sigma mismatch sample as a transient with the exchange on at 100 kHz
       and 1 MHz. Open in signoff/pending.
   * - DR-13
     - The common-mode follower loop is cancelled in the fold by a cross fraction k, which must
       reach 0.9 at ff_hot and stay below 1 in every sample. The first cut's cross devices are
       1 um2 with k = 0.8, so k has about 8 % sigma.
     - serious
     - Not built yet. The cross devices are to be sized for k within its window at 4 sigma.
     - loops bench at every corner in both modes (runs); not yet run: the mismatch bench's k and
       common-mode margin per sample. Open in signoff/pending.
   * - DR-14
     - At 20 uA a side the follower loop cannot reach 45 MHz, and the plan's power table is stale
       against the first cut's 436 uW.
     - serious
     - Partly: the first cut runs 40 uA a side. The loop node still carries the compensation and
       lead network, so f_c at 40 dB is 12 to 24 MHz over the corners (loops bench, schematic).
     - loops bench prints fvf_gain_100k, fvf_crossover_mhz and every code's margins (runs);
       the branch currents are not yet in the README. Open in signoff/pending.
   * - DR-15
     - Recovery transients start from the stimulus-off point and need about 66 us to settle, and
       averaging over exchange states multiplies every gain and mismatch run, so CI does not fit
       its budget.
     - serious
     - Partly: every operating point now converges by Newton iteration from the benches' node
       sets, which cut the time of each by 40 to 50 %. The pre-charged filter start is not built.
     - per-bench CPU times in the README from a fresh clone's CI, and .ci/run prints the CPU
       time of the whole run. Open in signoff/pending for the pre-charged start.
