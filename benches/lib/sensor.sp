* Randles cell of the tear-fluid assays (Integrated CMOS-based Low Power Electrochemical Impedance
* Spectroscopy for Biomedical Applications, Table 6.1), fed by a current source and biased to the
* common mode through 100 kohm, with 100 ohm leads to vinp and vinn. The current is set so that
* the cell voltage is amp * sin(2 pi f0 (t - t_rise) - theta), theta in degrees. vsample in the vinp
* lead adds a dc or ac input of its own.
.param rs=56.24 rct=2549 cdl=73.06n vsample=0 vac=0
.param wx={2*3.141592653589793*f0*rct*cdl}
.param zre={rs+rct/(1+wx*wx)} zim={-rct*wx/(1+wx*wx)}
.param zmag={sqrt(zre*zre+zim*zim)} zarg={57.29577951308232*atan(zim/zre)}
.param ipk={amp/zmag} iphase={-360*f0*t_rise-theta-zarg}

* The current starts at t = 0 and is zero at the operating point. A sine source would hand its
* t = 0 value to the operating point, and Cdl would hold that dc across the cell for
* Rct * Cdl = 186 us.
bsens cb ca i={ipk}*sin({2*3.141592653589793*f0}*time+{iphase/57.29577951308232})*u(time-1e-12)

* cable and electrode capacitance; without it the current source leaves the cell nodes stiff
* enough to stop ngspice with a timestep too small. The function bench needs 100 pF, about a metre
* of cable, where the other benches keep 10 pF, whose 0.1 degree of phase at 1 MHz stays out of
* the recovery figures.
.param ccable=10p
cca ca 0 {ccable}
ccb cb 0 {ccable}

rs ca cm {rs}
rct cm cb {rct}
cdl cm cb {cdl}
rba ca bias 100k
rbb cb bias 100k
vbias bias 0 {vcm}
rla ca la 100
vsample la vinp dc {vsample} ac {vac}
rlb cb vinn 100

* the cell and its leads sit at the common mode, 100 kohm away from the bias source
.nodeset v(ca)={vcm} v(cb)={vcm} v(cm)={vcm} v(la)={vcm} v(vinp)={vcm} v(vinn)={vcm}
