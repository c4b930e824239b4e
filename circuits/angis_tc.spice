* angis_tc: degenerated flipped-voltage-follower transconductor
* the feedback units' cascode drains (fdp, fdn) and the force nodes (sfp, sfn) are separate ports, joined
* by the level above, so that a testbench can open the follower loop there
.subckt angis_tc vdd vss vinp vinn nb nc pb pcf g4 g3 g2 g1 g0 ex2 ex1 ex0 iip iin iqp iqn fdp fdn sfp sfn

* followers in isolated p-wells, body on source; each is split in two so that its own loop node
* and the cross mirror get separate fold nodes and neither loads the other
XM1ap fap vinp ssp ssp sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=200.7u pd=200.7u $ 200 um2 per side for 3 sigma input offset near 1 mV; w/l of 100 for gm/I near 27
XM1bp fbp vinp ssp ssp sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=200.7u pd=200.7u $ as XM1ap
XM1an fan vinn ssn ssn sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=200.7u pd=200.7u $ as XM1ap
XM1bn fbn vinn ssn ssn sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=200.7u pd=200.7u $ as XM1ap
* The follower wells sit in deep n-well at vdd. The kit's isolbox model stops ngspice's transients
* and operating points (timestep too small in its inner diode), so the well junction is carried as
* its capacitance, estimated from the kit's coefficients (0.97 fF/um2, 0.44 fF/um) at 0.8 V reverse.
Xisop ssp vdd cparasitic c=0.37p $ 104u x 6u well, estimate
Xison ssn vdd cparasitic c=0.37p $ 104u x 6u well, estimate

* fold node sources, 26.5 uA each at typical: 18.8 uA follower half and 7.7 uA folded
XMpfap uap pb vdd vdd sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ 3.125 pmos units
XMpfbp ubp pb vdd vdd sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ 3.125 pmos units
XMpfan uan pb vdd vdd sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ 3.125 pmos units
XMpfbn ubn pb vdd vdd sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ 3.125 pmos units
XMpgap fap pcf uap vdd sg13_lv_pmos w=24u l=0.3u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ wide, so its low vsg leaves the fold source some drain voltage
XMpgbp fbp pcf ubp vdd sg13_lv_pmos w=24u l=0.3u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ as XMpgap
XMpgan fan pcf uan vdd sg13_lv_pmos w=24u l=0.3u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ as XMpgap
XMpgbn fbn pcf ubn vdd sg13_lv_pmos w=24u l=0.3u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ as XMpgap

* the fold cascode gates follow the input, so the follower vds stays constant
XMsfp vdd vinp sfbp sfbp sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, about 0.3 V below the input
XMsfn vdd vinn sfbn sfbn sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMsfp
XMsbp sfbp nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA, a quarter nmos unit
XMsbn sfbn nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA, a quarter nmos unit
Xisfp sfbp vdd cparasitic c=3f $ own 3u x 3u well, body on source, estimate
Xisfn sfbn vdd cparasitic c=3f $ own 3u x 3u well, body on source, estimate
XMpap dp sfbp fap vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ fold to its own loop node; short, because its gate area sits on the fold node
XMpan dn sfbn fan vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ matched to XMpap
XMpxp rp sfbp fbp vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ fold to the cross mirror
XMpxn rn sfbn fbn vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ matched to XMpxp

* cross mirrors take k of each side's fold half from the other loop node, so common mode cancels
* to 1 - k of its own half. Their gates are coupled through a capacitor and biased from gkm, so each
* mirror is a fixed sink at dc and k no longer multiplies the fold current by 1 / (1 - k).
XMrdp rp rp vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short, so its pole stays near the uncancelled common-mode crossover
XMrdn rn rn vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMrdp
XMkp kp gxp vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XMrdp's size and density, so k is near the coupling ratio; 2.2 times XMgd, 7.7 uA at dc
XMkn kn gxn vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMkp
Xckp rn gxp cap_cmim w=17.3u l=17.3u $ 0.45 pF, about nine times the rest of the gate node, so the gate keeps 0.9 of the diode swing
Xckn rp gxn cap_cmim w=17.3u l=17.3u $ matched to Xckp
* The gate bias device is a long pmos held on by its gate at vss, with its well on gkm. It must stay
* well under the 1 Tohm shunt that ngspice puts on every node: off at vgs = 0 it measured 0.6 Gohm at
* ff 85 C but 69 Tohm at ss -40 C. Held on, it spans about 30 Mohm (ff 85 C) to 3 Gohm (ss -40 C), so
* the coupling corner stays under 20 kHz and the gate sits within about 1 mV of gkm.
XMhp gxp vss gkm gkm sg13_lv_pmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ tens of megaohms to gigaohms over the corners
XMhn gxn vss gkm gkm sg13_lv_pmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to XMhp
Xwgxp gxp vss cparasitic c=5f $ bottom plate and wiring, estimate
Xwgxn gxn vss cparasitic c=5f $ bottom plate and wiring, estimate
XMkcp dp gk kp vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode for loop-node impedance
XMkcn dn gk kn vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode for loop-node impedance

* cross cascode gate: a diode at the density of the cross diode below one at a third of the density of
* its cascode, so the mirror drain follows the diode voltage over corners
XMgb gk pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMgc gk gk gkm vss sg13_lv_nmos w=8.52u l=1u as=2.9p ad=2.9p ps=17.72u pd=17.72u $ a third of XMkcp's density
XMgd gkm gkm vss vss sg13_lv_nmos w=1.82u l=0.3u as=0.62p ad=0.62p ps=4.32u pd=4.32u $ XMrdp's density, and the dc reference of the cross mirrors

* mirror units: three equal units a side on one gate, each with its own cascode
XMu0p d0p dp vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ weak inversion at minimum length for gm over gate capacitance
XMu1p d1p dp vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMu0p
XMu2p d2p dp vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMu0p
XMu0n d0n dn vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMu0p
XMu1n d1n dn vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMu0p
XMu2n d2n dn vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as XMu0p
XMc0p u0p ncu d0p vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit cascode; its source swing is the same in every unit
XMc1p u1p ncu d1p vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as XMc0p
XMc2p u2p ncu d2p vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as XMc0p
XMc0n u0n ncu d0n vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as XMc0p
XMc1n u1n ncu d1n vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as XMc0p
XMc2n u2n ncu d2n vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as XMc0p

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
XMeip iip tp xpi vss sg13_lv_nmos w=44u l=0.5u ng=16 as=15p ad=15p ps=88.68u pd=88.68u $ fingers as wide as the replica's
XMeqp iqp tp xpq vss sg13_lv_nmos w=44u l=0.5u ng=16 as=15p ad=15p ps=88.68u pd=88.68u $ fingers as wide as the replica's
XMein iin tn xni vss sg13_lv_nmos w=44u l=0.5u ng=16 as=15p ad=15p ps=88.68u pd=88.68u $ fingers as wide as the replica's
XMeqn iqn tn xnq vss sg13_lv_nmos w=44u l=0.5u ng=16 as=15p ad=15p ps=88.68u pd=88.68u $ fingers as wide as the replica's
XMrp tp tp sfp vss sg13_lv_nmos w=2.75u l=0.5u as=0.935p ad=0.935p ps=6.18u pd=6.18u $ one copy cascode finger at 2.5 uA
XMtbp tp pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMrn tn tn sfn vss sg13_lv_nmos w=2.75u l=0.5u as=0.935p ad=0.935p ps=6.18u pd=6.18u $ one copy cascode finger at 2.5 uA
XMtbn tn pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit

* unit cascode gate
XMtb ncu pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMcb ncu ncu vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit drains near 0.15 V
Xcncu ncu vss cap_cmim w=10u l=10u $ holds the gate against the units' drain swing

* switched loop-node capacitance for the lower gain codes
Xcap dp za cap_cmim w=10.5u l=10.5u $ 165 fF, codes 0 to 3
Xcan dn zan cap_cmim w=10.5u l=10.5u $ 165 fF, codes 0 to 3
Xcbp dp zb cap_cmim w=18u l=18u $ 490 fF, codes 0 to 2
Xcbn dn zbn cap_cmim w=18u l=18u $ 490 fF, codes 0 to 2
Xccp dp zc cap_cmim w=22u l=22u $ 730 fF, codes 0 and 1
Xccn dn zcn cap_cmim w=22u l=22u $ 730 fF, codes 0 and 1
Xsa0 za g0 vss angis_tc_cswitch
Xsan0 zan g0 vss angis_tc_cswitch
Xsa1 za g1 vss angis_tc_cswitch
Xsan1 zan g1 vss angis_tc_cswitch
Xsa2 za g2 vss angis_tc_cswitch
Xsan2 zan g2 vss angis_tc_cswitch
Xsa3 za g3 vss angis_tc_cswitch
Xsan3 zan g3 vss angis_tc_cswitch
Xsb0 zb g0 vss angis_tc_cswitch
Xsbn0 zbn g0 vss angis_tc_cswitch
Xsb1 zb g1 vss angis_tc_cswitch
Xsbn1 zbn g1 vss angis_tc_cswitch
Xsb2 zb g2 vss angis_tc_cswitch
Xsbn2 zbn g2 vss angis_tc_cswitch
Xsc0 zc g0 vss angis_tc_cswitch
Xscn0 zcn g0 vss angis_tc_cswitch
Xsc1 zc g1 vss angis_tc_cswitch
Xscn1 zcn g1 vss angis_tc_cswitch

* gain networks with kelvin switches
Xk0 ssp sfp ssn sfn g0 vss angis_tc_r0db
Xk1 ssp sfp ssn sfn g1 vss angis_tc_r10db
Xk2 ssp sfp ssn sfn g2 vss angis_tc_r20db
Xk3 ssp sfp ssn sfn g3 vss angis_tc_r30db
Xk4 ssp sfp ssn sfn g4 vss angis_tc_r40db

* wiring
Xwdp dp vss cparasitic c=15f
Xwdn dn vss cparasitic c=15f
Xwssp ssp vss cparasitic c=10f
Xwssn ssn vss cparasitic c=10f
Xwsfp sfp vss cparasitic c=10f
Xwsfn sfn vss cparasitic c=10f
.ends angis_tc

.subckt angis_tc_exswitch a b g vss
XM a g b vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ about 100 ohm, so it takes under 5 mV of the unit cascode's drain room at 40 uA
.ends angis_tc_exswitch

.subckt angis_tc_cswitch bottom g vss
XM bottom g vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, because its drain junction loads the loop node when off
.ends angis_tc_cswitch

* kelvin head: sense switch to the follower source, force switch to the feedback device
.subckt angis_tc_head head sense force g vss
XMs sense g head vss sg13_lv_nmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ carries the constant follower current; wide, because its resistance moves with the signal
XMf force g head vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inside the loop, so its drop is not in the gain
.ends angis_tc_head

* one rppd unit; every gain resistor and every load is built from it
.subckt angis_tc_unit a b vss
XR a b vss rppd w=1u l=7.5u $ about 2 kohm, ten in series make the 20 kohm load
.ends angis_tc_unit

* 0 dB: ten units in series
.subckt angis_tc_r0db ssp sfp ssn sfn g vss
Xhp hp ssp sfp g vss angis_tc_head
Xhn hn ssn sfn g vss angis_tc_head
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
.subckt angis_tc_r10db ssp sfp ssn sfn g vss
Xhp hp ssp sfp g vss angis_tc_head
Xhn hn ssn sfn g vss angis_tc_head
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
.subckt angis_tc_r20db ssp sfp ssn sfn g vss
Xhp hp ssp sfp g vss angis_tc_head
Xhn hn ssn sfn g vss angis_tc_head
Xu1 hp hn vss angis_tc_unit
.ends angis_tc_r20db

* 30 dB: three units in parallel with six in series (0.3158 units, +0.012 dB)
.subckt angis_tc_r30db ssp sfp ssn sfn g vss
Xhp hp ssp sfp g vss angis_tc_head
Xhn hn ssn sfn g vss angis_tc_head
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
.subckt angis_tc_r40db ssp sfp ssn sfn g vss
Xhp hp ssp sfp g vss angis_tc_head
Xhn hn ssn sfn g vss angis_tc_head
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
