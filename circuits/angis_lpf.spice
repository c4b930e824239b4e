.subckt angis_lpf_follower vdd vss in out vbn vbnc vbnm vbp vbpc

* degenerated input pair
Xm1 fold1 out s1 vss sg13_lv_nmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 9 um2, so that m2's gate adds under 50 fF to the transimpedance node; w/l of 1/4 keeps the overdrive that holds the pair linear against the load-node ripple
Xm2 fold2 in s2 vss sg13_lv_nmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as m1
Xr1 s1 mid vss rppd w=0.5u l=1380u $ 700 kohm a half; with the whole pair current folded, gm is 1.28 uS and i/gm about 1 V
Xr2 mid s2 vss rppd w=0.5u l=1380u $ as r1

* tails
Xmt1 t1 vbn vss vss sg13_lv_nmos w=48u l=100u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ four nmos units, 1.25 uA; 4800 um2 because their mismatch reaches the input at i/gm
Xmtc1 s1 vbnc t1 vss sg13_lv_nmos w=48u l=8u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ density of mb1, weak inversion for headroom at ss_hot
Xmt2 t2 vbn vss vss sg13_lv_nmos w=48u l=100u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ as mt1
Xmtc2 s2 vbnc t2 vss sg13_lv_nmos w=48u l=8u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ as mtc1

* fold and cascodes
Xmf1 fold1 vbp vdd vdd sg13_lv_pmos w=51u l=43u ng=6 as=12.24p ad=9.69p ps=70.88u pd=53.28u $ six pmos units, 1.88 uA; w/l near 1 keeps gm/i low at 0.2 V vsd
Xmf2 fold2 vbp vdd vdd sg13_lv_pmos w=51u l=43u ng=6 as=12.24p ad=9.69p ps=70.88u pd=53.28u $ as mf1
Xmc1 mirror vbpc fold1 vdd sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ 0.63 uA, density of mp1 so the fold vsd copies the bias; large because the fold's gds turns its vt mismatch into offset
Xmc2 stage1 vbpc fold2 vdd sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ as mc1

* output mirror
Xmn3c mirror vbnm x3 vss sg13_lv_nmos w=32u l=8u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ own gate line, vbnm sits 0.2 V above the tail cascode gate
Xmn3 x3 mirror vss vss sg13_lv_nmos w=32u l=160u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ near the unit density, so its vgs keeps mn3c saturated at ff_hot
Xmn4c stage1 vbnm x4 vss sg13_lv_nmos w=32u l=8u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as mn3c
Xmn4 x4 mirror vss vss sg13_lv_nmos w=32u l=160u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as mn3

* level shift and output stage
Xmsf vss stage1 shift shift sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ own well; its shift holds stage1 0.38 V below vdd at ff_hot, room for the fold and its cascode
Xmsfi shift vbp vdd vdd sg13_lv_pmos w=8.5u l=43u as=2.89p ad=2.89p ps=17.68u pd=17.68u $ one pmos unit
Xmo out shift vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ weak inversion keeps gain with 50 mV vsd at the window top
Xmsc out vbnm x7 vss sg13_lv_nmos w=36u l=8u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ cascode of the sink
Xms x7 vbn vss vss sg13_lv_nmos w=36u l=100u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u $ three nmos units, 0.94 uA

* The output can sit 50 mV below vdd, where no pull-up keeps a high output resistance.
* The integrating capacitor is therefore a Miller capacitor around the output stage,
* and the DC gain comes from stage1.

* integrating capacitor
Xcc0 out stage1 cap_cmim w=57.7u l=57.7u $ 5 pF, two halves because the kit cell stops at 8 pF
Xcc1 out stage1 cap_cmim w=57.7u l=57.7u $ 5 pF

* wire loads
Xwin in vss cparasitic c=5f
Xwout out vss cparasitic c=5f

.ends angis_lpf_follower

.subckt angis_lpf vdd vss inp inn outp outn ibias

* nmos bias from the 2.5 uA at ibias
Xrm ibias vbnc vss rppd w=0.5u l=80u $ 42 kohm, lifts the mirror cascode gate (ibias) above the tail cascode gate
Xrb vbnc vbn vss rppd w=0.5u l=40u $ 21 kohm, sets the tails near 0.15 V vds
Xmb1 vbn vbnc xb vss sg13_lv_nmos w=96u l=8u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u $ 2.5 uA, the density of the tail cascodes
Xmb0 xb vbn vss vss sg13_lv_nmos w=24u l=25u ng=2 as=6.48p ad=3.6p ps=37.62u pd=24.6u $ eight units' w/l at a quarter of their length, a sixteenth of the gate area on vbn; its mismatch moves both followers alike

* pmos bias
Xmpb xp vbn vss vss sg13_lv_nmos w=24u l=25u ng=2 as=6.48p ad=3.6p ps=37.62u pd=24.6u $ eight units' w/l at a quarter of their length; its mismatch moves both followers alike
Xmpbc vbpc ibias xp vss sg13_lv_nmos w=96u l=8u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u $ cascode at the density of mb1
Xrp vbp vbpc vss rppd w=0.5u l=31.25u $ 16.3 kohm at 2.5 uA, the same drop, sets the fold sources near 0.2 V vsd
Xmp1 vbp vbpc yp vdd sg13_lv_pmos w=128u l=8u ng=8 as=29.12p ad=24.32p ps=164.48u pd=132.16u $ density of the fold cascodes
Xmp0 yp vbp vdd vdd sg13_lv_pmos w=68u l=43u ng=8 as=15.47p ad=12.92p ps=87.64u pd=70.04u $ eight pmos units, 2.5 uA

* followers
Xfp vdd vss inp outp vbn vbnc ibias vbp vbpc angis_lpf_follower
Xfn vdd vss inn outn vbn vbnc ibias vbp vbpc angis_lpf_follower

.ends angis_lpf
