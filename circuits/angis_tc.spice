* angis_tc: degenerated flipped-voltage-follower transconductor with a loop amplifier
* the feedback units' cascode drains (fdp, fdn) and the force nodes (sfp, sfn) are separate ports, joined
* by the level above, so that a testbench can open the follower loop there. nc and pcf are not used by
* this revision; they stay in the port list of angis_chan's bias lines.
.subckt angis_tc vdd vss vinp vinn nb nc pb pcf g4 g3 g2 g1 g0 ex2 ex1 ex0 iip iin iqp iqn fdp fdn sfp sfn

* followers in isolated p-wells, body on source
XM1p fap vinp ssp ssp sg13_lv_nmos w=360u l=1.33u ng=4 as=95.4p ad=68.4p ps=542.1u pd=361.5u $ 480 um2 for 0.25 mV of input offset sigma; four long fingers for a low threshold, the source headroom at ss_cold
XM1n fan vinn ssn ssn sg13_lv_nmos w=360u l=1.33u ng=4 as=95.4p ad=68.4p ps=542.1u pd=361.5u $ matched to XM1p
* The follower wells sit in deep n-well at vdd. The kit's isolbox model stops ngspice, so each well
* junction is carried as its capacitance from the kit's coefficients (0.97 fF/um2, 0.44 fF/um).
Xisop ssp vdd cparasitic c=0.95p $ 100u x 8u well and its ring, estimate
Xison ssn vdd cparasitic c=0.95p $ as Xisop

* fold sources, follower current plus the load current
XMpfp ufp pb vdd vdd sg13_lv_pmos w=67.2u l=1.8u ng=8 as=15.29p ad=12.77p ps=87.64u pd=70.24u $ 121 um2 for 0.14 uA of current sigma; the long gate runs 7 % above the 1 um reference, so W is cut to match
XMpfn ufn pb vdd vdd sg13_lv_pmos w=67.2u l=1.8u ng=8 as=15.29p ad=12.77p ps=87.64u pd=70.24u $ matched to XMpfp
XMpgp fap pcl ufp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ fold cascode; its gate pcl holds the fold source at about 0.24 V
XMpgn fan pcl ufn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matched to XMpgp

* input-driven cascodes hold the follower drains a fixed step above the input, so the followers' vds
* carries no signal
XMsfp vdd vinp sfbp sfbp sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.37 V below the input; 32 um2, because its offset moves the follower's vds
XMsfn vdd vinn sfbn sfbn sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMsfp
XMsbp sfbp nb vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 3.2 uA, a quarter nmos unit in W/L; 32 um2 as XMsfp
XMsbn sfbn nb vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMsbp
* The cascode's gate must not follow its source at the loop's crossover, so it is tied to the input
* above a few megahertz.
Xcsfp vinp sfbp cap_cmim w=36u l=36u $ 2 pF, thirty times the cascode's gate
Xcsfn vinn sfbn cap_cmim w=36u l=36u $ matched to Xcsfp
Xisfp sfbp vdd cparasitic c=3f $ own 3u x 3u well, body on source, estimate
Xisfn sfbn vdd cparasitic c=3f $ own 3u x 3u well, body on source, estimate
XMpap lp sfbp fap fap sg13_lv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ own well on source; small, because its gate area loads the follower drain
XMpan ln sfbn fan fan sg13_lv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matched to XMpap

* loop amplifier inputs: each fold current into a load of seven units, 14 kohm
Xlp1 lp lp1 vss angis_tc_unit
Xlp2 lp1 lp2 vss angis_tc_unit
Xlp3 lp2 lp3 vss angis_tc_unit
Xlp4 lp3 lp4 vss angis_tc_unit
Xlp5 lp4 lp5 vss angis_tc_unit
Xlp6 lp5 lp6 vss angis_tc_unit
Xlp7 lp6 vss vss angis_tc_unit
Xln1 ln ln1 vss angis_tc_unit
Xln2 ln1 ln2 vss angis_tc_unit
Xln3 ln2 ln3 vss angis_tc_unit
Xln4 ln3 ln4 vss angis_tc_unit
Xln5 ln4 ln5 vss angis_tc_unit
Xln6 ln5 ln6 vss angis_tc_unit
Xln7 ln6 vss vss angis_tc_unit

* loop amplifier: pmos input, nmos folding; lp drives the n side, so that each unit gate follows its own
* load
* The tail is a resistor under a cascode: its current grows with vdd and falls with the inputs' threshold,
* which holds the loop's crossover within a factor of two over the corners where a fixed tail left it to
* three. The cascode keeps the tail off the loads' common mode.
Xrt vdd rt vss rhigh w=1u l=14.5u $ about 21 kohm, 19 uA at typical; rhigh's negative tc adds current when hot
XMat at vrefh rt vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ tail cascode of the inputs' size, so rt stands about the inputs' vsg above vrefh
XMap kn lp at vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ short, for little capacitance on the load; gm near 170 uS at 10 uA
XMan kp ln at vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matched to XMap
XMkp kp nkb vss vss sg13_lv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ the input current, from the replica below
XMkn kn nkb vss vss sg13_lv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ matched to XMkp
XMcp gp nkc kp vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 4 uA cascode; short, so the fold node's pole stays near 200 MHz
XMcn gn nkc kn vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched to XMcp
XMtp tqp pb vdd vdd sg13_lv_pmos w=3.2u l=1u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 4 uA output source
XMtn tqn pb vdd vdd sg13_lv_pmos w=3.2u l=1u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ as XMtp
XMtcp gp pcl tqp vdd sg13_lv_pmos w=3.5u l=0.3u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ output cascode at the fold cascodes' density, so the source keeps about 0.24 V
XMtcn gn pcl tqn vdd sg13_lv_pmos w=3.5u l=0.3u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ as XMtcp

XMkcp kp ncm vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the output current, about 4 uA, set by the common-mode feedback
XMkcn kn ncm vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMkcp

* common-mode feedback: the load nodes against vref, integrated on ncm, so the load level holds at dc
* whatever the sinks' ratio. Above the zero of Xrcm and Xccm it is a plain gain, and the common-mode
* loop crosses near a quarter of the differential one.
XMct ct pb vdd vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 2 uA
Xrdp ct csp vss rppd w=0.5u l=380u $ about 200 kohm; the resistors set the pair's gain and keep its common node fast
Xrdn ct csn vss rppd w=0.5u l=380u $ as Xrdp
Xrdr ct csr vss rppd w=0.5u l=190u $ half of Xrdp
XMcsp ncm lp csp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, weak inversion; the resistors set the gain
XMcsn ncm ln csn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMcsp
XMcr vss vref csr vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ both sense devices in one
XMcm ncm nb vss vss sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 1 uA, half the tail
Xrcm ncm xcm vss rppd w=0.5u l=40u $ about 22 kohm
Xccm xcm vss cap_cmim w=55u l=55u $ 4.5 pF; zero near 1.6 MHz, below the common-mode crossover

* sink bias: a quarter tail through two input replicas on the loads, into a sink replica held at the
* sinks' own drain voltage by a cascode replica. The replica's inputs sit on the loads, so a common-mode
* swing that starves the tail starves the sinks alike, and the amplifier cannot latch with its
* outputs low.
Xrkb vdd rkb vss rhigh w=1u l=58u $ four times Xrt
XMkbc xkb vrefh rkb vdd sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ a quarter of XMat
XMkrp nkb lp xkb vdd sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ an eighth of an input on each load
XMkrn nkb ln xkb vdd sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XMkrp
XMkq nkb nkc xkq vss sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u $ the cascodes' density
XMkb xkq nkb vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ the sinks take twice its current, on fingers of the same width
XMkc0 nkc pb vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 1 uA
XMkc nkc nkc xkc vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ the cascodes' density
Xrkc xkc vss vss rppd w=0.5u l=210u $ about 110 kohm, holds the sinks near 0.13 V
XMrf0 vrefh pb vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 1 uA
Xrfh vrefh vref vss rppd w=0.5u l=340u $ about 190 kohm; vrefh, about 0.3 V, biases the tail cascodes
Xrf vref vss vss rppd w=0.5u l=160u $ about 85 kohm; the feedback pair holds the loads about 0.09 V above it

* fold cascode gate: a cascode diode 1 uA times 300 kohm below vdd, which is about the fold sources'
* drain voltage
Xrcl vdd xcl vss rppd w=0.5u l=560u $ about 300 kohm
XMcl xcl pcl pcl vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ the fold cascodes' density
XMcl0 pcl nb vss vss sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 1 uA

* mirror units: three equal units a side on one gate, each degenerated and with its own cascode
XMu0p d0p gp e0p vss sg13_lv_nmos w=24u l=0.35u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ 8.4 um2; the 2.5 kohm degeneration divides its mismatch by about 2.7
XMu1p d1p gp e1p vss sg13_lv_nmos w=24u l=0.35u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ as XMu0p
XMu2p d2p gp e2p vss sg13_lv_nmos w=24u l=0.35u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ as XMu0p
XMu0n d0n gn e0n vss sg13_lv_nmos w=24u l=0.35u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ as XMu0p
XMu1n d1n gn e1n vss sg13_lv_nmos w=24u l=0.35u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ as XMu0p
XMu2n d2n gn e2n vss sg13_lv_nmos w=24u l=0.35u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ as XMu0p
Xs0p e0p vss vss angis_tc_degeneration
Xs1p e1p vss vss angis_tc_degeneration
Xs2p e2p vss vss angis_tc_degeneration
Xs0n e0n vss vss angis_tc_degeneration
Xs1n e1n vss vss angis_tc_degeneration
Xs2n e2n vss vss angis_tc_degeneration
XMc0p u0p ncu d0p vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ unit cascode; its source swing is the same in every unit
XMc1p u1p ncu d1p vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as XMc0p
XMc2p u2p ncu d2p vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as XMc0p
XMc0n u0n ncu d0n vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as XMc0p
XMc1n u1n ncu d1n vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as XMc0p
XMc2n u2n ncu d2n vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as XMc0p

* exchange: ex0 to ex2 are one-hot, and in state s unit s feeds back, unit s+1 feeds the I stage
* and unit s+2 the Q stage
Xx0fp u0p fdp ex0 vss angis_tc_exswitch
Xx0ip u0p xpi ex2 vss angis_tc_exswitch
Xx0qp u0p xpq ex1 vss angis_tc_exswitch
Xx1fp u1p fdp ex1 vss angis_tc_exswitch
Xx1ip u1p xpi ex0 vss angis_tc_exswitch
Xx1qp u1p xpq ex2 vss angis_tc_exswitch
Xx2fp u2p fdp ex2 vss angis_tc_exswitch
Xx2ip u2p xpi ex1 vss angis_tc_exswitch
Xx2qp u2p xpq ex0 vss angis_tc_exswitch
Xx0fn u0n fdn ex0 vss angis_tc_exswitch
Xx0in u0n xni ex2 vss angis_tc_exswitch
Xx0qn u0n xnq ex1 vss angis_tc_exswitch
Xx1fn u1n fdn ex1 vss angis_tc_exswitch
Xx1in u1n xni ex0 vss angis_tc_exswitch
Xx1qn u1n xnq ex2 vss angis_tc_exswitch
Xx2fn u2n fdn ex2 vss angis_tc_exswitch
Xx2in u2n xni ex1 vss angis_tc_exswitch
Xx2qn u2n xnq ex0 vss angis_tc_exswitch

* copy cascodes hold the copies' unit cascode drains at the force node through a replica diode standing
* on it, so the feedback unit and its copies see the same drain voltage
XMeip iip tp xpi vss sg13_lv_nmos w=44u l=0.5u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u $ fingers as wide as the replica's
XMeqp iqp tp xpq vss sg13_lv_nmos w=44u l=0.5u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u $ fingers as wide as the replica's
XMein iin tn xni vss sg13_lv_nmos w=44u l=0.5u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u $ fingers as wide as the replica's
XMeqn iqn tn xnq vss sg13_lv_nmos w=44u l=0.5u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u $ fingers as wide as the replica's
XMrp tp tp sfp vss sg13_lv_nmos w=2.75u l=0.5u as=0.935p ad=0.935p ps=6.18u pd=6.18u $ one copy cascode finger at 2.5 uA
XMtbp tp pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMrn tn tn sfn vss sg13_lv_nmos w=2.75u l=0.5u as=0.935p ad=0.935p ps=6.18u pd=6.18u $ one copy cascode finger at 2.5 uA
XMtbn tn pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit

* unit cascode gate: a cascode replica at four times the density on an rppd drop
XMtb ncu pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMcb ncu ncu xcb vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ its extra vgs holds the unit drains about 0.1 V above the degeneration
Xrcb xcb vss vss rppd w=1u l=120u $ sixteen rppd units in one, about 80 mV at 2.5 uA, the degeneration's drop
Xcncu ncu vss cap_cmim w=10u l=10u $ holds the gate against the units' drain swing

* switched capacitance between the unit gates for the lower gain codes; it slows the differential loop,
* whose gain grows tenfold from 40 dB to 0 dB, and leaves the common-mode loop alone
Xcga gp za cap_cmim w=10.6u l=10.6u $ 0.17 pF, codes 0 to 3
Xcgb gp zb cap_cmim w=15.7u l=15.7u $ 0.37 pF, codes 0 to 2
Xcgc gp zc cap_cmim w=25u l=25u $ 0.94 pF, codes 0 and 1
Xcgd gp zd cap_cmim w=24u l=24u $ 0.86 pF, code 0
Xsa0 za gn g0 vss angis_tc_cswitch
Xsa1 za gn g1 vss angis_tc_cswitch
Xsa2 za gn g2 vss angis_tc_cswitch
Xsa3 za gn g3 vss angis_tc_cswitch
Xsb0 zb gn g0 vss angis_tc_cswitch
Xsb1 zb gn g1 vss angis_tc_cswitch
Xsb2 zb gn g2 vss angis_tc_cswitch
Xsc0 zc gn g0 vss angis_tc_cswitch
Xsc1 zc gn g1 vss angis_tc_cswitch
Xsd0 zd gn g0 vss angis_tc_cswitch

* bootstrap of the kelvin switch gates: a level above each follower source
XMbsp bootp ssp vss bootp sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own well on source, so the step is the same at every signal level
XMbsn bootn ssn vss bootn sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMbsp
XMbbp bootp pb vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ about 0.7 uA
XMbbn bootn pb vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as XMbbp
Xibp bootp vdd cparasitic c=3f $ own 3u x 3u well, estimate
Xibn bootn vdd cparasitic c=3f $ as Xibp

* gain networks with kelvin switches
Xk0 ssp sfp ssn sfn bootp bootn g0 vdd vss angis_tc_r0db
Xk1 ssp sfp ssn sfn bootp bootn g1 vdd vss angis_tc_r10db
Xk2 ssp sfp ssn sfn bootp bootn g2 vdd vss angis_tc_r20db
Xk3 ssp sfp ssn sfn bootp bootn g3 vdd vss angis_tc_r30db
Xk4 ssp sfp ssn sfn bootp bootn g4 vdd vss angis_tc_r40db

* wiring
Xwgp gp vss cparasitic c=15f
Xwgn gn vss cparasitic c=15f
Xwlp lp vss cparasitic c=10f
Xwln ln vss cparasitic c=10f
Xwssp ssp vss cparasitic c=10f
Xwssn ssn vss cparasitic c=10f
Xwsfp sfp vss cparasitic c=10f
Xwsfn sfn vss cparasitic c=10f
.ends angis_tc

.subckt angis_tc_exswitch a b g vss
XM a g b vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ about 100 ohm, so it takes under 5 mV of the unit cascode's drain room at 40 uA
.ends angis_tc_exswitch

.subckt angis_tc_cswitch a b g vss
XM a g b vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ its resistance keeps the capacitor's zero above 100 MHz
.ends angis_tc_cswitch

* select: the switch gates of a network rise to the bootstrap levels, and an idle network's heads are parked
.subckt angis_tc_select gatep gaten idle bootp bootn g vdd vss
XMib idle g vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, static input
XMit idle g vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter, static input
XMpp gatep idle bootp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the bootstrap level, no dc current
XMpn gatep idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds an idle network's gates low
XMnp gaten idle bootn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMpp
XMnn gaten idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMpn
.ends angis_tc_select

* kelvin head: sense switch to the follower source, force switch to the feedback device, both with their
* body on the head in a well of their own
.subckt angis_tc_head head sense force gate idle vdd vss
XMs sense gate head head sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ carries the constant follower current at a constant gate drive
XMf force gate head head sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ inside the loop; its drop only takes drain room
XMp head idle vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks an idle head at vss
Xiw head vdd cparasitic c=0.1p $ 8u x 12u well, estimate
.ends angis_tc_head

* unit degeneration, 2.5 kohm: the units' mismatch falls by about 2.7, and their gates rise by 0.1 V,
* which the loop amplifier's nmos output stack needs at ff_hot
.subckt angis_tc_degeneration a b vss
XR a b vss rppd w=1u l=9.4u $ about 2.5 kohm
.ends angis_tc_degeneration

* one rppd unit; every gain resistor and every load is built from it
.subckt angis_tc_unit a b vss
XR a b vss rppd w=1u l=7.5u $ about 2 kohm, ten in series make the 20 kohm load
.ends angis_tc_unit

* 0 dB: ten units in series
.subckt angis_tc_r0db ssp sfp ssn sfn bootp bootn g vdd vss
Xsel gatep gaten idle bootp bootn g vdd vss angis_tc_select
Xhp hp ssp sfp gatep idle vdd vss angis_tc_head
Xhn hn ssn sfn gaten idle vdd vss angis_tc_head
Xu1 hp a1 vss angis_tc_unit
Xu2 a1 a2 vss angis_tc_unit
Xu3 a2 a3 vss angis_tc_unit
Xu4 a3 a4 vss angis_tc_unit
Xu5 a4 a5 vss angis_tc_unit
Xu6 a5 a6 vss angis_tc_unit
Xu7 a6 a7 vss angis_tc_unit
Xu8 a7 a8 vss angis_tc_unit
Xu9 a8 a9 vss angis_tc_unit
Xu10 a9 hn vss angis_tc_unit
.ends angis_tc_r0db

* 10 dB: three units in series with six in parallel (3.167 units, -0.012 dB)
.subckt angis_tc_r10db ssp sfp ssn sfn bootp bootn g vdd vss
Xsel gatep gaten idle bootp bootn g vdd vss angis_tc_select
Xhp hp ssp sfp gatep idle vdd vss angis_tc_head
Xhn hn ssn sfn gaten idle vdd vss angis_tc_head
Xu1 hp a1 vss angis_tc_unit
Xu2 a1 a2 vss angis_tc_unit
Xu3 a2 a3 vss angis_tc_unit
Xu4 a3 hn vss angis_tc_unit
Xu5 a3 hn vss angis_tc_unit
Xu6 a3 hn vss angis_tc_unit
Xu7 a3 hn vss angis_tc_unit
Xu8 a3 hn vss angis_tc_unit
Xu9 a3 hn vss angis_tc_unit
.ends angis_tc_r10db

* 20 dB: one unit
.subckt angis_tc_r20db ssp sfp ssn sfn bootp bootn g vdd vss
Xsel gatep gaten idle bootp bootn g vdd vss angis_tc_select
Xhp hp ssp sfp gatep idle vdd vss angis_tc_head
Xhn hn ssn sfn gaten idle vdd vss angis_tc_head
Xu1 hp hn vss angis_tc_unit
.ends angis_tc_r20db

* 30 dB: three units in parallel with six in series (0.3158 units, +0.012 dB)
.subckt angis_tc_r30db ssp sfp ssn sfn bootp bootn g vdd vss
Xsel gatep gaten idle bootp bootn g vdd vss angis_tc_select
Xhp hp ssp sfp gatep idle vdd vss angis_tc_head
Xhn hn ssn sfn gaten idle vdd vss angis_tc_head
Xu1 hp hn vss angis_tc_unit
Xu2 hp hn vss angis_tc_unit
Xu3 hp hn vss angis_tc_unit
Xu4 hp a1 vss angis_tc_unit
Xu5 a1 a2 vss angis_tc_unit
Xu6 a2 a3 vss angis_tc_unit
Xu7 a3 a4 vss angis_tc_unit
Xu8 a4 a5 vss angis_tc_unit
Xu9 a5 hn vss angis_tc_unit
.ends angis_tc_r30db

* 40 dB: ten units in parallel
.subckt angis_tc_r40db ssp sfp ssn sfn bootp bootn g vdd vss
Xsel gatep gaten idle bootp bootn g vdd vss angis_tc_select
Xhp hp ssp sfp gatep idle vdd vss angis_tc_head
Xhn hn ssn sfn gaten idle vdd vss angis_tc_head
Xu1 hp hn vss angis_tc_unit
Xu2 hp hn vss angis_tc_unit
Xu3 hp hn vss angis_tc_unit
Xu4 hp hn vss angis_tc_unit
Xu5 hp hn vss angis_tc_unit
Xu6 hp hn vss angis_tc_unit
Xu7 hp hn vss angis_tc_unit
Xu8 hp hn vss angis_tc_unit
Xu9 hp hn vss angis_tc_unit
Xu10 hp hn vss angis_tc_unit
.ends angis_tc_r40db
