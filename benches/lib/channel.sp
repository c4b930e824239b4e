* angis_chan with its supply, bias current, clocks, 2 pF output loads and every digital pin driven by
* kit cells; the including deck sets vdd, f0, vcm and the sensor parameters
.include ../../circuits/angis_core.spice
.include pins.sp
.include clocks.sp
.param code=4 phase=0 trim_x=0 trim_y=0 exchange=0
.param word_x={trim_x < 0 ? trim_x + 32 : trim_x}
.param word_y={trim_y < 0 ? trim_y + 32 : trim_y}

vdd vdd 0 {vdd}
iref vdd iref 10u

* one-hot gain select
xg4 g4 vdd 0 bench_pin level={code==4 ? vdd : 0}
xg3 g3 vdd 0 bench_pin level={code==3 ? vdd : 0}
xg2 g2 vdd 0 bench_pin level={code==2 ? vdd : 0}
xg1 g1 vdd 0 bench_pin level={code==1 ? vdd : 0}
xg0 g0 vdd 0 bench_pin level={code==0 ? vdd : 0}

* exchange ring: state held at the operating point; with rotate = 1 a transient steps it on every
* rising edge of the I clock, as angis_ctrl does
.param rotate=0 t_ring={phase_i == 1 ? 0.75/f0 : 0.25/f0}
.param role0={exchange == 0 ? 0 : (exchange == 1 ? 2 : 1)}
.param role1={exchange == 1 ? 0 : (exchange == 2 ? 2 : 1)}
.param role2={exchange == 2 ? 0 : (exchange == 0 ? 2 : 1)}
xex0 ex0 vdd 0 bench_ring role={role0} rotate={rotate} delay={t_ring} period={1/f0}
xex1 ex1 vdd 0 bench_ring role={role1} rotate={rotate} delay={t_ring} period={1/f0}
xex2 ex2 vdd 0 bench_ring role={role2} rotate={rotate} delay={t_ring} period={1/f0}

* trim codes, two's complement
xtx4 tx4 vdd 0 bench_pin level={vdd*(floor(word_x/16)-2*floor(word_x/32))}
xtx3 tx3 vdd 0 bench_pin level={vdd*(floor(word_x/8)-2*floor(word_x/16))}
xtx2 tx2 vdd 0 bench_pin level={vdd*(floor(word_x/4)-2*floor(word_x/8))}
xtx1 tx1 vdd 0 bench_pin level={vdd*(floor(word_x/2)-2*floor(word_x/4))}
xtx0 tx0 vdd 0 bench_pin level={vdd*(word_x-2*floor(word_x/2))}
xty4 ty4 vdd 0 bench_pin level={vdd*(floor(word_y/16)-2*floor(word_y/32))}
xty3 ty3 vdd 0 bench_pin level={vdd*(floor(word_y/8)-2*floor(word_y/16))}
xty2 ty2 vdd 0 bench_pin level={vdd*(floor(word_y/4)-2*floor(word_y/8))}
xty1 ty1 vdd 0 bench_pin level={vdd*(floor(word_y/2)-2*floor(word_y/4))}
xty0 ty0 vdd 0 bench_pin level={vdd*(word_y-2*floor(word_y/2))}

xdut vdd 0 vinp vinn iref ck_i ck_ib ck_q ck_qb g4 g3 g2 g1 g0 ex2 ex1 ex0
+ tx4 tx3 tx2 tx1 tx0 ty4 ty3 ty2 ty1 ty0 vxp vxn vyp vyn fdp fdn sfp sfn angis_chan

* The loop-break ports are joined through ammeters, which read the feedback device currents.
vfbp sfp fdp 0
vfbn sfn fdn 0
cxp vxp 0 2p
cxn vxn 0 2p
cyp vyp 0 2p
cyn vyn 0 2p

* Every operating point must converge from these node sets by Newton iteration alone. The
* benches fail where ngspice falls back to gmin stepping, source stepping or a transient.
.include nodesets.sp
