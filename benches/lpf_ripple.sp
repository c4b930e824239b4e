Angis angis_lpf testbench: mean of a rectified load-node ripple at full scale and at 10 % of it
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option rshunt=1e12
.temp 27
.param vdd=1.2
.param vload=0.2
.param amp=0 f0=100k
.include ../circuits/angis_lpf.spice
.include lpf_nodesets.sp

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias dc 2.5u

* One load node carries the rectified full-scale signal (100 mV peak) and 1 mV of input offset
* chopped into a 100 mV square wave, so at full scale it spans the whole load-node window, vdd -
* 0.35 V to vdd - 0.05 V. The other node is held near its mean.
binp inp 0 v = {vdd} - 0.15 - {amp}*abs(sin(2*pi*{f0}*time)) + 0.1*tanh(sin(2*pi*{f0}*time)/0.02)
vinn inn 0 {vdd-0.2}

* adc sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

Xdut vdd vss inp inn outp outn ibias angis_lpf

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
option reltol=1e-4

* 15 filter time constants settle, then 20 periods are averaged
let shift = vector(3)
let index = 0
foreach level 0 0.01 0.1
  alterparam amp=$level
  reset
  tran 20n 320u 120u 20n
  let difference = v(outp) - v(outn)
  meas tran average avg difference from=120u to=320u
  let shift[index] = average
  let index = index + 1
end

* mean of amp*|sin| is amp*2/pi, so each shift is that times the filter's gain for the mean
let gain_small = (shift[1] - shift[0])/(-0.01*2/pi)
let gain_full = (shift[2] - shift[0])/(-0.1*2/pi)
let lpf_ripple_err_pct = 100*abs(gain_full/gain_small - 1)
print gain_small gain_full lpf_ripple_err_pct
.endc

.end
