* angis_bias: bias lines from the pin current
.subckt angis_bias vdd vss iref nc pb pcf ilpfi ilpfq idacx idacy

* nmos reference; the pin is the nmos bias line, one unit is 4u/2u at 10 uA
XMr iref iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the nmos unit

* pmos reference; one unit is 8u/1u at 10 uA
XMn1 pb iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one nmos unit
XMp1 pb pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ the pmos unit

* nmos cascode gate, about 0.2 V above a unit's vgs
XMp2 nc pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
XMc nc nc vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ an eighth of the unit density ratio gives the cascode headroom

* fold cascode gate, about 0.6 V below vdd
XMn2 pcf iref vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
XMpc pcf pcf vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow diode, so the fold source keeps about 0.15 V

* branch currents
XMl1 ilpfi pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA to the i filter
XMl2 ilpfq pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA to the q filter
XMd1 idacx pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.2 uA, 32 dac units
XMd2 idacy pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.2 uA, 32 dac units

* wiring to the blocks
Xwnb iref vss cparasitic c=100f
Xwpb pb vss cparasitic c=100f
Xwnc nc vss cparasitic c=50f
Xwpc pcf vss cparasitic c=50f
.ends angis_bias
