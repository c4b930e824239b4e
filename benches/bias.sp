Angis angis_bias testbench: every branch current at 1.08 V and 1.32 V, typical models
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option rshunt=1e12
.temp 27
.param vdd=1.08
.include ../circuits/angis_bias.spice
.include ../circuits/angis_lpf.spice
.include ../circuits/angis_dac.spice

* supply and pin current
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref dc 10u

* each branch through a sense source into the block that it feeds
vsli ilpfi ilpfi_load 0
vslq ilpfq ilpfq_load 0
vsdx idacx idacx_load 0
vsdy idacy idacy_load 0
Xlpfi vdd vss filter_in filter_in lpfi_outp lpfi_outn ilpfi_load angis_lpf
Xlpfq vdd vss filter_in filter_in lpfq_outp lpfq_outn ilpfq_load angis_lpf
vfilter filter_in 0 {vdd-0.2}
Xdacx vdd vss dacx_outp dacx_outn idacx_load vss vss vss vss vss angis_dac
Xdacy vdd vss dacy_outp dacy_outn idacy_load vss vss vss vss vss angis_dac
vdacx dacx_outp 0 {vdd-0.2}
vdacxn dacx_outn 0 {vdd-0.2}
vdacy dacy_outp 0 {vdd-0.2}
vdacyn dacy_outn 0 {vdd-0.2}

Xdut vdd vss iref nc pb pcf ilpfi ilpfq idacx idacy angis_bias

* node sets, so that each operating point converges by Newton iteration
.include bias_nodesets.sp

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

foreach supply 1.08 1.32
  alterparam vdd=$supply
  reset
  op
  echo "supply $supply V"

  * currents of the block's own branches, in uA
  let reference_ua = 1e6*@n.xdut.xmr.nsg13_lv_nmos[ids]
  let fold_gate_ua = 1e6*@n.xdut.xmn2.nsg13_lv_nmos[ids]
  let cascode_gate_ua = 1e6*@n.xdut.xmc.nsg13_lv_nmos[ids]
  let pmos_reference_ua = 1e6*@n.xdut.xmn1.nsg13_lv_nmos[ids]
  let branch_reference_ua = 1e6*@n.xdut.xmn3.nsg13_lv_nmos[ids]
  let filter_i_ua = 1e6*i(vsli)
  let filter_q_ua = 1e6*i(vslq)
  let dac_x_ua = 1e6*i(vsdx)
  let dac_y_ua = 1e6*i(vsdy)
  print reference_ua fold_gate_ua cascode_gate_ua pmos_reference_ua branch_reference_ua filter_i_ua filter_q_ua dac_x_ua dac_y_ua

  * bias lines
  let nb_v = v(iref)
  let nc_v = v(nc)
  let pb_below_vdd_v = v(vdd) - v(pb)
  let pcf_below_vdd_v = v(vdd) - v(pcf)
  print nb_v nc_v pb_below_vdd_v pcf_below_vdd_v
end
.endc

.end
