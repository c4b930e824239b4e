* angis_bias: bias lines from the pin current
.subckt angis_bias vdd vss iref nc pb pcf ilpfi ilpfq idacx idacy

* nmos reference; the pin is the nmos bias line, one unit is 4u/2u at 10 uA
XMr iref iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the nmos unit

* The lines that angis_tc and angis_tia use (iref, nc, pb, pcf) keep the first cut's plain
* mirrors. Cascoding them, or feeding nc from pcf, changed their impedance and let the
* follower loop of angis_tc peak above unity gain near 2 GHz. Every line comes from iref
* through mirrors that no line feeds back into, so there is no zero-current state.

* pmos reference; one unit is 8u/1u at 10 uA
XMn1 pb iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one nmos unit
XMp1 pb pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ the pmos unit

* nmos cascode gate, about 0.2 V above a unit's vgs
XMp2 nc pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
XMc nc nc vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of the unit density ratio gives the cascode headroom

* fold cascode gate, about 0.65 V below vdd
XMn2 pcf iref vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
XMpc pcf pcf vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow diode, so the fold source keeps about 0.15 V

* cascoded reference of the filter and dac branches
XMn3 xn3 iref vss vss sg13_lv_nmos w=1.3u l=2u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 2.6 uA at 0.2 V vds
XMn3c pbo nc xn3 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, holds xn3 near 0.2 V over the supply range
XMp3 pbo pbo vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long, so the branches need no cascode

* branch currents
* A cascode at pcf on these branches let the follower loop of angis_tc read a loop gain near 1
* above 1 GHz at ss_cold, so the branches are long devices instead.
XMl1 ilpfi pbo vdd vdd sg13_lv_pmos w=7.7u l=4u as=2.618p ad=2.618p ps=16.08u pd=16.08u $ 2.5 uA to the i filter
XMl2 ilpfq pbo vdd vdd sg13_lv_pmos w=7.7u l=4u as=2.618p ad=2.618p ps=16.08u pd=16.08u $ 2.5 uA to the q filter
XMd1 idacx pbo vdd vdd sg13_lv_pmos w=3.55u l=4u as=1.207p ad=1.207p ps=7.78u pd=7.78u $ 1.2 uA, 32 dac units
XMd2 idacy pbo vdd vdd sg13_lv_pmos w=3.55u l=4u as=1.207p ad=1.207p ps=7.78u pd=7.78u $ 1.2 uA, 32 dac units

* wiring to the blocks
Xwnb iref vss cparasitic c=100f
Xwpb pb vss cparasitic c=100f
Xwnc nc vss cparasitic c=50f
Xwpc pcf vss cparasitic c=50f
Xwpo pbo vss cparasitic c=30f
.ends angis_bias
