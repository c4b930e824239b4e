* toy stand-in for the circuit netlist
.subckt toy_side out clk vdd code=0 ratio=1
R1 vdd out 10k $ 5k source resistance together with r2
R2 out 0 {10k*ratio} $ ratio away from 1 gives the offset
R3 clk out 1meg $ about 6 mv of clock feed at full swing
I1 0 out {code*300n} $ 300 na into 5k is a 1.5 mv step
.ends
