* angis_tc: degenerated flipped-voltage-follower transconductor
* the feedback device drains (fdp, fdn) and the force nodes (sfp, sfn) are separate ports, joined
* by the level above, so that a testbench can open the follower loop there
.subckt angis_tc vdd vss vinp vinn nb nc pb pcf g4 g3 g2 g1 g0 iip iin iqp iqn fdp fdn sfp sfn

* followers in isolated p-wells, body on source; each is split in two so that its own loop node
* and the cross mirror get separate fold nodes and neither loads the other
XM1ap fap vinp ssp ssp sg13_lv_nmos w=50u l=2u ng=5 as=17.0p ad=17.0p ps=104.7u pd=104.7u $ 200 um2 per side for 3 sigma input offset near 1 mV; weak inversion keeps vgs low
XM1bp fbp vinp ssp ssp sg13_lv_nmos w=50u l=2u ng=5 as=17.0p ad=17.0p ps=104.7u pd=104.7u $ second half of the follower
XM1an fan vinn ssn ssn sg13_lv_nmos w=50u l=2u ng=5 as=17.0p ad=17.0p ps=104.7u pd=104.7u $ matched to XM1ap
XM1bn fbn vinn ssn ssn sg13_lv_nmos w=50u l=2u ng=5 as=17.0p ad=17.0p ps=104.7u pd=104.7u $ matched to XM1bp
* The follower wells sit in deep n-well at vdd. The kit's isolbox model stops ngspice's transients
* and operating points (timestep too small in its inner diode), so the well junction is carried as
* its capacitance, estimated from the kit's coefficients (0.97 fF/um2, 0.44 fF/um) at 0.8 V reverse.
Xisop ssp vdd cparasitic c=0.37p $ 104u x 6u well, estimate
Xison ssn vdd cparasitic c=0.37p $ 104u x 6u well, estimate

* fold node sources, 25 uA each: 20 uA follower half and 5 uA folded
XMpfap uap pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ 2.5 pmos units
XMpfbp ubp pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ 2.5 pmos units
XMpfan uan pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ 2.5 pmos units
XMpfbn ubn pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ 2.5 pmos units
XMpgap fap pcf uap vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.7u pd=24.7u $ cascode: the fold node moves with the input, and source gds over gm1 would be gain error
XMpgbp fbp pcf ubp vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.7u pd=24.7u $ as XMpgap
XMpgan fan pcf uan vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.7u pd=24.7u $ as XMpgap
XMpgbn fbn pcf ubn vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.7u pd=24.7u $ as XMpgap

* the fold cascode gates follow the input, so the follower vds stays constant
XMsfp vdd vinp sfbp sfbp sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, about 0.3 V below the input
XMsfn vdd vinn sfbn sfbn sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMsfp
XMsbp sfbp nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA, a quarter nmos unit
XMsbn sfbn nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA, a quarter nmos unit
Xisfp sfbp vdd cparasitic c=3f $ own 3u x 3u well, body on source, estimate
Xisfn sfbn vdd cparasitic c=3f $ own 3u x 3u well, body on source, estimate
XMpap dp sfbp fap vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ fold to its own loop node; pmos gm*ro near 70
XMpan dn sfbn fan vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ matched to XMpap
XMpxp rp sfbp fbp vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ fold to the cross mirror
XMpxn rn sfbn fbn vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ matched to XMpxp

* cross mirrors take 0.8 of each side's half from the other loop node, so common mode cancels
XMrdp rp rp vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ small diode keeps the cross path fast
XMrdn rn rn vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ small diode keeps the cross path fast
XMkp kp rn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 of the diode
XMkn kn rp vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 of the diode
XMkcp dp nc kp vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode for loop gain
XMkcn dn nc kn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode for loop gain

* fixed sinks set the common-mode fold current, 1 uA
XMnsp nsp nb vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of a unit at double length
XMnsn nsn nb vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of a unit at double length
XMncp dp nc nsp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode
XMncn dn nc nsn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode

* feedback devices
XM2p fdp dp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate area for loop speed
XM2n fdn dn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate area for loop speed

* mirror units, 1:1 with the feedback devices
XMip cip dp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of XM2p
XMqp cqp dp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of XM2p
XMin cin dn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of XM2n
XMqn cqn dn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of XM2n

* unit cascodes hold each unit's drain at its force node, through a replica diode standing on that node
* (dibl makes 10 mV of drain mismatch about 1 % of ratio error)
XMrp tp tp sfp vss sg13_lv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA at the density of 40 uA in 32 um of cascode
XMrn tn tn sfn vss sg13_lv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMrp
XMtbp tp pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMtbn tn pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, a quarter pmos unit
XMdip iip tp cip vss sg13_lv_nmos w=32u l=0.6u ng=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u $ sixteen replica widths; l=0.6u for output resistance against the pair
XMdqp iqp tp cqp vss sg13_lv_nmos w=32u l=0.6u ng=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u $ sixteen replica widths; l=0.6u for output resistance against the pair
XMdin iin tn cin vss sg13_lv_nmos w=32u l=0.6u ng=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u $ sixteen replica widths; l=0.6u for output resistance against the pair
XMdqn iqn tn cqn vss sg13_lv_nmos w=32u l=0.6u ng=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u $ sixteen replica widths; l=0.6u for output resistance against the pair

* loop node compensation; the lead zero serves the common-mode loop, which sees no gain resistor
Xcfp dp zfp cap_cmim w=8.2u l=8.2u $ 100 fF
Xcfn dn zfn cap_cmim w=8.2u l=8.2u $ 100 fF
Xrfp zfp vss vss rppd w=0.5u l=77u $ 40 kohm puts the zero near 55 MHz
Xrfn zfn vss vss rppd w=0.5u l=77u $ 40 kohm puts the zero near 55 MHz

* lower gain codes raise the differential loop gain, so more capacitance is switched in
Xcap dp za cap_cmim w=5u l=5u $ 37 fF, codes 0 to 3
Xcan dn zan cap_cmim w=5u l=5u $ 37 fF, codes 0 to 3
Xcbp dp zb cap_cmim w=13u l=13u $ 250 fF, codes 0 to 2
Xcbn dn zbn cap_cmim w=13u l=13u $ 250 fF, codes 0 to 2
Xccp dp zc cap_cmim w=22u l=22u $ 730 fF, codes 0 and 1
Xccn dn zcn cap_cmim w=22u l=22u $ 730 fF, codes 0 and 1
Xsa0 za g0 vss angis_tc_cswitch
Xsa1 za g1 vss angis_tc_cswitch
Xsa2 za g2 vss angis_tc_cswitch
Xsa3 za g3 vss angis_tc_cswitch
Xsan0 zan g0 vss angis_tc_cswitch
Xsan1 zan g1 vss angis_tc_cswitch
Xsan2 zan g2 vss angis_tc_cswitch
Xsan3 zan g3 vss angis_tc_cswitch
Xsb0 zb g0 vss angis_tc_cswitch
Xsb1 zb g1 vss angis_tc_cswitch
Xsb2 zb g2 vss angis_tc_cswitch
Xsbn0 zbn g0 vss angis_tc_cswitch
Xsbn1 zbn g1 vss angis_tc_cswitch
Xsbn2 zbn g2 vss angis_tc_cswitch
Xsc0 zc g0 vss angis_tc_cswitch
Xsc1 zc g1 vss angis_tc_cswitch
Xscn0 zcn g0 vss angis_tc_cswitch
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
Xwsp ssp vss cparasitic c=10f
Xwsn ssn vss cparasitic c=10f
Xwfp sfp vss cparasitic c=10f
Xwfn sfn vss cparasitic c=10f
.ends angis_tc

.subckt angis_tc_cswitch bottom g vss
XM bottom g vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a few hundred ohms is enough below the compensation zero
.ends angis_tc_cswitch

* kelvin head: sense switch to the follower source, force switch to the feedback device
.subckt angis_tc_head head sense force g vss
XMs sense g head vss sg13_lv_nmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u $ carries the constant follower current; wide, because its resistance moves with the signal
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
