* angis_tia: transimpedance stage with embedded rectification
.subckt angis_tia vdd vss ip in ck ckb pb pcf outp outn

* dc sources
* Each load carries the copy current less this source, the difference of two unrelated mirrors
* (copies 31 to 46 uA, sources 23 to 27 uA over the corners), so the load current spreads from 8 to
* 20 uA. The source is sized to give ss_cold as much as the switch headroom at ff_hot allows.
XMsp up pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ 2.5 pb units, about 24 uA
XMsn un pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ matched to XMsp
XMcp ip pcf up vdd sg13_lv_pmos w=24u l=0.3u ng=2 as=8.16p ad=8.16p ps=48.7u pd=48.7u $ wide, so its lower vsg leaves the source saturated
XMcn in pcf un vdd sg13_lv_pmos w=24u l=0.3u ng=2 as=8.16p ad=8.16p ps=48.7u pd=48.7u $ matched to XMcp

* split steering pairs
XMap outp ck ip vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ minimum length switch; 16u lowers its source impedance against the dc source
XMbp outn ckb ip vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ matched to XMap
XMan outn ck in vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ matched to XMap
XMbn outp ckb in vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ matched to XMap

* loads, ten units each, the same unit as the gain resistors
Xlp1 vdd lp1 vss angis_tia_unit
Xlp2 lp1 lp2 vss angis_tia_unit
Xlp3 lp2 lp3 vss angis_tia_unit
Xlp4 lp3 lp4 vss angis_tia_unit
Xlp5 lp4 lp5 vss angis_tia_unit
Xlp6 lp5 lp6 vss angis_tia_unit
Xlp7 lp6 lp7 vss angis_tia_unit
Xlp8 lp7 lp8 vss angis_tia_unit
Xlp9 lp8 lp9 vss angis_tia_unit
Xlp10 lp9 outp vss angis_tia_unit
Xln1 vdd ln1 vss angis_tia_unit
Xln2 ln1 ln2 vss angis_tia_unit
Xln3 ln2 ln3 vss angis_tia_unit
Xln4 ln3 ln4 vss angis_tia_unit
Xln5 ln4 ln5 vss angis_tia_unit
Xln6 ln5 ln6 vss angis_tia_unit
Xln7 ln6 ln7 vss angis_tia_unit
Xln8 ln7 ln8 vss angis_tia_unit
Xln9 ln8 ln9 vss angis_tia_unit
Xln10 ln9 outn vss angis_tia_unit

* wiring loads come from the extracted layout (layout/angis_tia.tcl)
.ends angis_tia

.subckt angis_tia_unit a b vss
XR a b vss rppd w=1u l=7.5u $ same unit as the gain resistors, so the gain is a ratio of equal units
.ends angis_tia_unit
