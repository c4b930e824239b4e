* toy trim fixture, Vx and Vy move about 1.5 mV a code and carry clock feed
.param trim_x=0 trim_y=0 phase=0
Vdd vdd 0 {supply}
Vclk clk 0 PULSE({supply*phase} {supply*(1-phase)} 0.25u 10n 10n 490n 1u)
Xxp vxp clk vdd toy_side code={trim_x} ratio=1.02
Xxn vxn 0 vdd toy_side
Xyp vyp clk vdd toy_side code={trim_y} ratio=0.97
Xyn vyn 0 vdd toy_side
