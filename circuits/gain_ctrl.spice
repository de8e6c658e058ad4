* GENERATED FILE, do not edit by hand.
* Written by scripts/gain_ctrl.tcl (Yosys, then scripts/gain_ctrl_spice.py) from rtl/gain_ctrl.sv.
* Regenerate with: TMPDIR=/tmp yosys -q -c scripts/gain_ctrl.tcl
* IHP SG13G2 standard cells, defined by the kit's sg13g2_stdcell.spice

.subckt gain_ctrl en gain1 gain0 grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 bias_en vdd vss
xbias_en bias_en en vdd vss sg13g2_buf_2
xgrp_off0 grp_off0 en vdd vss sg13g2_inv_1
xgrp_off1 grp_off1 gain1 gain0 en vdd vss sg13g2_o21ai_1
xgrp_off2 grp_off2 grp_on2 vdd vss sg13g2_inv_1
xgrp_off3 grp_off3 gain0 grp_on2 vdd vss sg13g2_nand2_1
xgrp_on0 grp_on0 en vdd vss sg13g2_buf_1
xgrp_on1 grp_on1 grp_off1 vdd vss sg13g2_inv_1
xgrp_on2 grp_on2 en gain1 vdd vss sg13g2_and2_1
xgrp_on3 grp_on3 gain0 grp_on2 vdd vss sg13g2_and2_1
.ends gain_ctrl
