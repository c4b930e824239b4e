Angis angis_lpf testbench: offset before trim over 40 mismatch samples at 1.08 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.option rshunt=1e12
.temp 27
.param vdd=1.08
.param vload=0.2
.include ../circuits/angis_tia.spice
.include ../circuits/angis_lpf.spice
.include lpf_nodesets.sp

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias dc 2.5u

* transimpedance loads at their 10 uA dc current
Xlp1 vdd lp1 vss angis_tia_unit
Xlp2 lp1 lp2 vss angis_tia_unit
Xlp3 lp2 lp3 vss angis_tia_unit
Xlp4 lp3 lp4 vss angis_tia_unit
Xlp5 lp4 lp5 vss angis_tia_unit
Xlp6 lp5 lp6 vss angis_tia_unit
Xlp7 lp6 lp7 vss angis_tia_unit
Xlp8 lp7 lp8 vss angis_tia_unit
Xlp9 lp8 lp9 vss angis_tia_unit
Xlp10 lp9 inp vss angis_tia_unit
Xln1 vdd ln1 vss angis_tia_unit
Xln2 ln1 ln2 vss angis_tia_unit
Xln3 ln2 ln3 vss angis_tia_unit
Xln4 ln3 ln4 vss angis_tia_unit
Xln5 ln4 ln5 vss angis_tia_unit
Xln6 ln5 ln6 vss angis_tia_unit
Xln7 ln6 ln7 vss angis_tia_unit
Xln8 ln7 ln8 vss angis_tia_unit
Xln9 ln8 ln9 vss angis_tia_unit
Xln10 ln9 inn vss angis_tia_unit
iloadp inp 0 dc 10u
iloadn inn 0 dc 10u

* adc sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

Xdut vdd vss inp inn outp outn ibias angis_lpf

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* sample k is drawn from seed k + 1, as sign-off's sample k + 1 is. The seed is set before each
* draw and never by .option seed, which would reset it at every reload.
let samples = 40
let load = vector(samples)
let filter = vector(samples)
let total = vector(samples)
let sample = 0
while sample < samples
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let load[sample] = v(inp) - v(inn)
  let filter[sample] = v(outp) - v(outn) - load[sample]
  let total[sample] = v(outp) - v(outn)
  let load_mv = 1e3*load[sample]
  let filter_mv = 1e3*filter[sample]
  let total_mv = 1e3*total[sample]
  echo "sample $&sample load_mv $&load_mv filter_mv $&filter_mv total_mv $&total_mv"
  let sample = sample + 1
end

* sigma about the mean, n - 1
let load_sigma_mv = 1e3*sqrt(mean((load - mean(load))^2)*samples/(samples - 1))
let filter_sigma_mv = 1e3*sqrt(mean((filter - mean(filter))^2)*samples/(samples - 1))
let total_sigma_mv = 1e3*sqrt(mean((total - mean(total))^2)*samples/(samples - 1))
let total_worst_mv = 1e3*vecmax(abs(total))
print load_sigma_mv filter_sigma_mv total_sigma_mv total_worst_mv
.endc

.end
