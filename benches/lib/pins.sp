* bench pin drivers: a dc level through two kit inverters, so that every pin sees a real driver
.subckt bench_pin out vdd vss params: level=0
vlevel in vss {level}
xfirst mid in vdd vss sg13g2_inv_1
xsecond out mid vdd vss sg13g2_inv_1
.ends bench_pin
