set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read
yosys read_liberty -lib $liberty
yosys read_slang rtl/angis_ctrl.sv
yosys hierarchy -check -top angis_ctrl

# map
yosys synth -flatten -top angis_ctrl
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# A port that still aliases another net gets a buffer, because SPICE can hold no alias.
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert
yosys stat -liberty $liberty

# write
yosys write_verilog -noattr build/angis_ctrl.v
