Design notes
============

Each note records a failure met while sizing the first cut, its cause and the fix that was kept.
Figures are from schematic simulations at the typical corner unless a note says otherwise.

Follower source tracked the input 2.4 % short
---------------------------------------------

With the fold node held by a fixed cascode bias, the follower drain stayed put while its source
moved with the input, so the follower's own output conductance (gm/gds of about 41 in this kit)
made the source follow the gate 2.4 % short at every gain code. The fold cascode gates are now
driven from the inputs through small source followers, so the fold node moves with the input and
the follower's drain-source voltage stays constant.

A cascode whose gate is the input itself was tried first and cannot work: both gates sit at the
input, so the cascode would need less gate-source voltage than the follower to leave it any
drain-source voltage.

Sink on the follower source read as a shunt
-------------------------------------------

A 20 uA sink on each follower source, meant to run the follower above the feedback current, has
about 100 kohm of output resistance. At 0 dB, where half of R_TC is 10 kohm, it added 10 % to the
signal current. The sink was removed; the follower and the feedback device carry the same 40 uA.

Sense switch resistance moved with the signal
---------------------------------------------

The sense switch carries the constant follower current, but its on-resistance follows the head
voltage, so its drop carried about 3 % of the signal at the first width (4 um). The sense
switches are now 40 um wide. The force switches are inside the loop and stay small.

Mirror ratio set by cascode drain-induced barrier lowering
----------------------------------------------------------

The lv devices change current by about 1.2 % per 10 mV of drain voltage even under a cascode, so
a mirror unit whose drain sits 20 mV away from the feedback device's is 1 % to 2 % off. Each mirror
unit now has a cascode biased from a replica diode that stands on its own side's force node, so
its drain follows the feedback device's drain at dc and with the signal.

Common-mode follower loop unstable
----------------------------------

With no gain resistor in common mode, the common-mode loop behaves like the differential loop at
0 dB, ten times faster than at 40 dB, and the fold node pole near 100 MHz left it with -74 degrees
of phase margin; a transient oscillated with 0.65 V common-mode swing. Loop-node capacitance that
makes the common mode stable cuts the 40 dB bandwidth below 4 MHz. Each follower is now split in
two: one half folds into its own loop node, the other into a diode whose mirror takes 0.8 of it
from the opposite loop node. Differential currents add and common-mode currents cancel to a
ninth. A 60 fF and 30 kohm lead network on each loop node and switched capacitors at the lower
gain codes hold both loops above 45 degrees at typical.

A shared tail under the feedback devices and all mirror units was tried as well. It fixes the
common-mode current at dc, but the tail node's capacitance lets the common-mode loop back in
near 10 MHz with a loop gain of 83, and the channel oscillated at about 70 MHz.

Booster for the fold node lacked headroom
-----------------------------------------

An nmos booster holding the fold node one threshold above the follower source had to drive the
fold cascode gate, which sits one pmos threshold below the fold node. The booster ended in triode
(its gm/gds was 0.1) and gave no gain. It was replaced by the follower-driven cascode gate above.

Dc source took 4 % of the signal
--------------------------------

The dc source at each steering-pair input had about 75 kohm of output resistance against the
pair's 1/gm of 3 kohm, and took 4 % of the signal current. The dc sources are now cascoded, and
the steering switches are 8 um wide.

False operating points
----------------------

ngspice's gmin stepping once landed the transconductor in a state with every node near -0.9 V,
and with the whole channel one operating point in twenty failed outright at typical. A 1e12 ohm
shunt on every node (the simulator option rshunt) made all eighty operating points of a sweep
over codes, clock phases, common-mode ends and corners converge.

Loop gain by double injection disagreed with the circuit
--------------------------------------------------------

A double-injection (Middlebrook) probe at the feedback device drain reported a loop gain of 105,
while the follower source tracked the input 1.8 % short, which means a loop gain near 50. The
loops testbench breaks the loop in current mode instead, at the drain of the feedback device,
whose impedance is far above the force node's; that break agrees with the tracking error.

Mirror path loses about 1 % at 40 dB
------------------------------------

At typical and 40 dB the follower source tracks the input to 98.3 %, the resistor head to 97.8 %,
and the mirror units deliver 96.9 % to the transimpedance stages. The 1 % between the resistor
current and the mirror units' current is not explained yet. It moves with the dc drain offset
between the mirror units and the feedback devices (about 0.4 % per 10 mV, the units' drains sitting
42 mV above the force node), and neither a four times wider force switch nor a longer unit
cascode changed it. Tuning the replica offset to cancel it was not done, because the cause is not
known. It is part of the open gain_err row.

Transients stopped in the kit's isolated-well diode and at the sensor
---------------------------------------------------------------------

Whole-channel transients stopped with a timestep too small, naming the isolbox diode of a
follower well or the nodes of the Randles cell, more often with larger time steps and with Gear
integration. The sensor's ideal current source left the cell nodes without capacitance to
ground. 10 pF of cable and electrode capacitance at each cell terminal, which is realistic and is
far above the cell's 56 ohm at 1 MHz, made 60 us transients at a 5 ns step complete once, with the
isolbox devices kept. The full sign-off run then stopped in the isolbox diode again, in the
operating points of the gain bench at typical and of the loops bench at ss_hot and in two function
transients. The isolbox devices are now carried as their junction capacitance to the deep n-well
at vdd (0.37 pF a follower well), estimated from the kit's area and perimeter coefficients, and
those operating points converge. The layout will draw the deep n-well, and extraction will give
its real capacitance. The function transient at typical still stopped at 39.5 us, at the cell
node, after this change; with Gear integration it completes (13.6 minutes for 60 us).

Sine source shifted the sensor's dc
-----------------------------------

A sine current source hands its t = 0 value to the operating point of a transient, so at
theta = 0 the full 17.8 uA flowed through Rct at dc and Cdl held 45 mV across the cell for
Rct * Cdl = 186 us. The channel saw a 45 mV input and the recovery runs read nonsense. The cell
is now driven by a behavioural current that is zero until t = 0.

Filter start at the averaged operating point
--------------------------------------------

Clamping only the filter outputs to their averaged operating point with .ic left the filter's first
stage saturated, and the outputs ran to vdd within 0.2 us of the start. Trim and recovery
transients now start from the operating point with both clocks high and settle for 60 us, six
filter time constants at the slowest corner, before four periods are averaged. A consistent start
would need the filter's internal nodes as well and is open.

Operating points fell back to gmin stepping
-------------------------------------------

Every operating point of the gain bench, 22 of 22 at typical, failed Newton iteration from
ngspice's own initial guess and was found by gmin stepping, which took about half of the bench's
time. Node sets taken from the
typical point converged at typical, ss_hot and ff_hot but not at ss_cold, where the filter's first
stage sits 0.2 V and the mirror outputs 0.09 V away from their typical values. Node sets taken at
ss_cold converged at all four corners, so benches/lib/nodesets.sp now sets every node of
angis_chan to a + b * vdd, with a from the ss_cold point and b from the typical points at 1.08 and
1.32 V (scripts/nodesets.py, make nodesets). The gain bench at ss_cold went from 38 s to 19 s, and a
mismatch sample from 63 s to 37 s. Every bench now fails where ngspice reports gmin stepping,
source stepping or an operating point by transient.

Two kinds of node broke this. The inverter outputs inside the trim switches follow the code, so a
node set taken at code 0 was wrong by a whole supply at code 8, and the trim search failed there at
ss_cold. Those nodes are left out of the node sets. The kit flops and gates of the gain decoder in
the loops bench did not converge at ss_cold from any node set short of their own operating point,
whose node names come from synthesis. The loops bench now drives the select lines and clocks with
bench pins as the decoder drives them in reset, and the decoder itself is left to the logic bench.

Function transient stopped at three corners
-------------------------------------------

The function transient stopped with a timestep too small at ss_cold (15 us, at the bench's clock
inverter) and at ff_hot (5.8 us), and its zero-supply operating point needed gmin stepping at
ss_cold, because with the supplies at zero most nodes are held only by leakage. The transient now
starts with uic, every node at zero as in a circuit whose supplies start at zero. From that start
it stopped at 27.6 us at typical with the default reltol and with Gear order 2, and completed with
reltol = 1e-4. It now completes at all four corners in 8 to 9 minutes each (schematic, signoff sim
of the function bench): Vx is 121.4 mV at tt, 121.6 mV at ss_cold, 117.9 mV at ss_hot and 118.7 mV
at ff_hot.

