* kit resistor fixture, trim_x lengthens the lower rppd of a divider
.param trim_x=0 trim_y=0 phase=0
Vdd vdd 0 {supply}
Xr1 vdd vxp 0 rppd w=1u l=10u $ 2.6k at 260 ohm/sq
Xr2 vxp 0 0 rppd w=1u l={10u+trim_x*0.2u} $ a fifth of a square more a code
