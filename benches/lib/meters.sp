* load-branch meter: one load string of angis_tia's units across a fixed 0.3 V, on its own sources, so
* that a deck can turn a load node's voltage into its branch current as (vdd - v(node)) * i(vmeter) / 0.3
* at the same corner without loading the supply
vmeter 0 mtop {-vdd}
xm1 mtop mt1 0 rppd w=1u l=7.5u
xm2 mt1 mt2 0 rppd w=1u l=7.5u
xm3 mt2 mt3 0 rppd w=1u l=7.5u
xm4 mt3 mt4 0 rppd w=1u l=7.5u
xm5 mt4 mt5 0 rppd w=1u l=7.5u
xm6 mt5 mt6 0 rppd w=1u l=7.5u
xm7 mt6 mt7 0 rppd w=1u l=7.5u
xm8 mt7 mt8 0 rppd w=1u l=7.5u
xm9 mt8 mt9 0 rppd w=1u l=7.5u
xm10 mt9 mbottom 0 rppd w=1u l=7.5u
vmbottom mbottom 0 {vdd-0.3}
