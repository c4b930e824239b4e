Angis angis_lpf testbench: loop phase margin, corner, DC gain and linearity
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option rshunt=1e12
.temp 27
.param vdd=1.2
.param vload=0.26
.include ../circuits/angis_lpf.spice
.include lpf_nodesets.sp

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias dc 2.5u

* load node through the 20 kohm loads
vnode node 0 dc {vdd-vload} ac 1
Xloadp node inp vss rppd w=0.5u l=38.5u
Xloadn node inn vss rppd w=0.5u l=38.5u

* adc sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

Xdut vdd vss inp inn outp outn ibias angis_lpf

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* loop and corner at the middle of the window
* The feedback is a wire inside the cell, so the loop gain is H/(1-H) with H = out/in at the pins.
ac dec 50 0.01 100meg
let hp = v(outp)/v(inp)
let hn = v(outn)/v(inn)
let hpmag = mag(hp)
let hnmag = mag(hn)
let looppmag = mag(hp/(1-hp))
let loopnmag = mag(hn/(1-hn))
let looppph = 180/pi*cph(hp/(1-hp))
let loopnph = 180/pi*cph(hn/(1-hn))
meas ac unityp when looppmag=1 fall=1
meas ac unityn when loopnmag=1 fall=1
meas ac phasep find looppph at=$&unityp
meas ac phasen find loopnph at=$&unityn
let cutp = hpmag[0]/sqrt(2)
let cutn = hnmag[0]/sqrt(2)
meas ac cornerp when hpmag=$&cutp fall=1
meas ac cornern when hnmag=$&cutn fall=1
let marginp = 180 + phasep
let marginn = 180 + phasen
let lpf_pm_deg = (marginp + marginn - abs(marginp - marginn))/2
let lpf_fc_khz = (cornerp + cornern - abs(cornerp - cornern))/2000
let errorp = abs(1 - hpmag[0])
let errorn = abs(1 - hnmag[0])
let lpf_gain_err_pct = 50*(errorp + errorn + abs(errorp - errorn))
print lpf_pm_deg
print lpf_fc_khz
print lpf_gain_err_pct

* slope of the dc transfer across the load-node window, vdd - 0.35 V to vdd - 0.05 V
set worst = 0
foreach level 0.35 0.33 0.31 0.29 0.27 0.25 0.23 0.21 0.19 0.17 0.15 0.13 0.11 0.09 0.07 0.05
  alterparam vload=$level
  reset
  ac lin 1 0.01 0.01
  let slopep = abs(1 - mag(v(outp)/v(inp)))
  let slopen = abs(1 - mag(v(outn)/v(inn)))
  if slopep > $worst
    set worst = "$&slopep"
  end
  if slopen > $worst
    set worst = "$&slopen"
  end
end
let lpf_lin_pct = 100*$worst
print lpf_lin_pct
.endc

.end
