* angis_dac: signed 5-bit current-steering offset trim
.subckt angis_dac vdd vss outp outn ibias t4 t3 t2 t1 t0

* reference, 32 units at 37.5 nA
XMr ibias ibias vss vss sg13_lv_nmos w=16u l=10u ng=4 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ 32 units in one device, long for matching and low current density

* unit sinks, repeated so that each unit draws its own mismatch
Xc0 s0 ibias vss angis_dac_unit
Xc1a s1 ibias vss angis_dac_unit
Xc1b s1 ibias vss angis_dac_unit
Xc2a s2 ibias vss angis_dac_unit
Xc2b s2 ibias vss angis_dac_unit
Xc2c s2 ibias vss angis_dac_unit
Xc2d s2 ibias vss angis_dac_unit
Xc3a s3 ibias vss angis_dac_unit
Xc3b s3 ibias vss angis_dac_unit
Xc3c s3 ibias vss angis_dac_unit
Xc3d s3 ibias vss angis_dac_unit
Xc3e s3 ibias vss angis_dac_unit
Xc3f s3 ibias vss angis_dac_unit
Xc3g s3 ibias vss angis_dac_unit
Xc3h s3 ibias vss angis_dac_unit
Xc4a s4 ibias vss angis_dac_unit
Xc4b s4 ibias vss angis_dac_unit
Xc4c s4 ibias vss angis_dac_unit
Xc4d s4 ibias vss angis_dac_unit
Xc4e s4 ibias vss angis_dac_unit
Xc4f s4 ibias vss angis_dac_unit
Xc4g s4 ibias vss angis_dac_unit
Xc4h s4 ibias vss angis_dac_unit
Xc4i s4 ibias vss angis_dac_unit
Xc4j s4 ibias vss angis_dac_unit
Xc4k s4 ibias vss angis_dac_unit
Xc4l s4 ibias vss angis_dac_unit
Xc4m s4 ibias vss angis_dac_unit
Xc4n s4 ibias vss angis_dac_unit
Xc4o s4 ibias vss angis_dac_unit
Xc4p s4 ibias vss angis_dac_unit

* one fixed unit on the positive side centres code 0
Xcz outp ibias vss angis_dac_unit

* steering; a set bit pulls the negative load, the sign bit the positive one
Xs0 s0 outp outn t0 vdd vss angis_dac_switch
Xs1 s1 outp outn t1 vdd vss angis_dac_switch
Xs2 s2 outp outn t2 vdd vss angis_dac_switch
Xs3 s3 outp outn t3 vdd vss angis_dac_switch
Xs4 s4 outn outp t4 vdd vss angis_dac_switch
.ends angis_dac

.subckt angis_dac_unit d g vss
XM d g vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 37.5 nA; 5 um2 keeps the step error near 0.1 step
.ends angis_dac_unit

* steering pair with its own inverter; bit high steers to the second output
.subckt angis_dac_switch s low high bit vdd vss
XMi bitb bit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, static input
XMip bitb bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter, static input
XMl low bitb s vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so the load node sees little capacitance
XMh high bit s vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMl
.ends angis_dac_switch
