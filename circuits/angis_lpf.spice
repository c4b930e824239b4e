.subckt angis_lpf_follower vdd vss in out vbn vbnc vbp vbpc

* degenerated input pair
Xm1a fold1 out s1a vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of three feeds the fold
Xm1b dump out s1b vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two fingers dump, a third of the signal current is folded
Xm2a fold2 in s2a vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small gate area, the load node sees about 30 fF
Xm2b dump in s2b vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as m1b
Xrs1a s1 s1a vss rppd w=0.5u l=192u $ 100 kohm, 50 mV drop sets the 1:2 split by resistor ratio
Xrs1b s1 s1b vss rppd w=0.5u l=96u $ 50 kohm for the two dump fingers
Xrs2a s2 s2a vss rppd w=0.5u l=192u $ as rs1a
Xrs2b s2 s2b vss rppd w=0.5u l=96u $ as rs1b
Xr1 s1 mid vss rppd w=0.5u l=360u $ 187 kohm a half, sets gm near 1.3 uS with the 1:3 split
Xr2 mid s2 vss rppd w=0.5u l=360u $ minimum width keeps the substrate capacitance low
Xrdump vdd dump vss rppd w=0.5u l=130u $ 2 uA x 68 kohm puts the dump drains near the fold voltage

* The split devices have their own source resistors, so the fraction that reaches the
* fold is set by rs1a:rs1b and not by the threshold mismatch of single fingers. The dump
* drains sit near the fold voltage, so both halves see the same vds at any common mode.

* tails
Xmt1 t1 vbn vss vss sg13_lv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ three unit fingers, 1.5 uA, large area for matching
Xmtc1 s1 vbnc t1 vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ density of mb1, the stack fits above 0.21 V at ss_cold
Xmt2 t2 vbn vss vss sg13_lv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ as mt1
Xmtc2 s2 vbnc t2 vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as mtc1

* fold and cascodes
Xmf1 fold1 vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ three 0.25 uA unit fingers, area for matching at 0.14 V vsd
Xmf2 fold2 vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ as mf1
Xmc1 mirror vbpc fold1 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 uA, density of mp1 so the fold vsd copies the bias
Xmc2 stage1 vbpc fold2 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as mc1

* output mirror
Xmn3c mirror vbnc x3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, low vgs lifts x3 and x4 to about 0.2 V
Xmn3 x3 mirror vss vss sg13_lv_nmos w=2u l=32u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching, its vgs keeps mn3c saturated
Xmn4c stage1 vbnc x4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as mn3c
Xmn4 x4 mirror vss vss sg13_lv_nmos w=2u l=32u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as mn3

* level shift and output stage
Xmsf vss stage1 shift shift sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ own well, wide for a small shift at ss_cold
Xmsfi shift vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one 0.25 uA unit finger
Xmo out shift vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ weak inversion keeps gain with 60 mV vsd at the window top
Xmsc out vbnc x7 vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ cascode of the 1 uA sink
Xms x7 vbn vss vss sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two unit fingers, 1 uA

* The output can sit 60 mV below vdd, where no pull-up keeps a high output resistance.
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

* ibias diode and nmos bias
Xrb ibias vbn vss rppd w=0.5u l=55u $ 5 uA x 29 kohm, sets the bottom devices near 0.12 V vds
Xmb1 vbn ibias xb vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 1 uA per 2u finger, the density of every nmos cascode
Xmb0 xb vbn vss vss sg13_lv_nmos w=40u l=16u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ ten 0.5 uA fingers, the unit of every nmos current source

* pmos bias
Xmpb xp vbn vss vss sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two unit fingers, 1 uA
Xmpbc vbpc ibias xp vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode at the density of mb1
Xrp vbp vbpc vss rppd w=0.5u l=380u $ 1 uA x 198 kohm, sets the fold sources near 0.14 V vsd
Xmp1 vbp vbpc yp vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ density of the fold cascodes
Xmp0 yp vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ four 0.25 uA fingers, the unit of every pmos source

* followers
Xfp vdd vss inp outp vbn ibias vbp vbpc angis_lpf_follower
Xfn vdd vss inn outn vbn ibias vbp vbpc angis_lpf_follower

.ends angis_lpf
