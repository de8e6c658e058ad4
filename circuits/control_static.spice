* GENERATED FILE, do not edit by hand.
* Written by scripts/gain_ctrl.tcl (Yosys, then scripts/gain_ctrl_spice.py) from rtl/control.sv with burst tied low (wrapper in the script).
* Regenerate with: TMPDIR=/tmp yosys -q -c scripts/gain_ctrl.tcl
* IHP SG13G2 standard cells, defined by the kit's sg13g2_stdcell.spice

.subckt control_static en gain1 gain0 burst tx clk grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0 bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd vss
xbias_en bias_en en vdd vss sg13g2_buf_2
xfol_en fol_en vdd vss sg13g2_tielo
xgrp_off0 grp_off0 en vdd vss sg13g2_inv_1
xgrp_off1 grp_off1 gain1 gain0 en vdd vss sg13g2_o21ai_1
xgrp_off2 grp_off2 grp_on2 vdd vss sg13g2_inv_1
xgrp_off3 grp_off3 gain0 grp_on2 vdd vss sg13g2_nand2_1
xgrp_on0 grp_on0 en vdd vss sg13g2_buf_1
xgrp_on1 grp_on1 grp_off1 vdd vss sg13g2_inv_1
xgrp_on2 grp_on2 en gain1 vdd vss sg13g2_and2_1
xgrp_on3 grp_on3 gain0 grp_on2 vdd vss sg13g2_and2_1
xhand_in hand_in vdd vss sg13g2_tiehi
xhand_out hand_out hand_in vdd vss sg13g2_buf_1
xkeep_off0 keep_off0 en vdd vss sg13g2_buf_1
xkeep_off1 keep_off1 grp_on1 vdd vss sg13g2_buf_1
xkeep_off2 keep_off2 grp_on2 vdd vss sg13g2_buf_1
xkeep_off3 keep_off3 grp_on3 vdd vss sg13g2_buf_1
xkeep_on0 keep_on0 grp_off0 vdd vss sg13g2_buf_1
xkeep_on1 keep_on1 grp_off1 vdd vss sg13g2_buf_1
xkeep_on2 keep_on2 grp_off2 vdd vss sg13g2_buf_1
xkeep_on3 keep_on3 grp_off3 vdd vss sg13g2_buf_1
xlite lite fol_en vdd vss sg13g2_buf_1
xpark park fol_en vdd vss sg13g2_buf_1
xramp0 ramp0 fol_en vdd vss sg13g2_buf_1
xramp1 ramp1 fol_en vdd vss sg13g2_buf_1
xramp2 ramp2 fol_en vdd vss sg13g2_buf_1
xramp3 ramp3 fol_en vdd vss sg13g2_buf_1
xramp4 ramp4 fol_en vdd vss sg13g2_buf_1
xready ready fol_en vdd vss sg13g2_buf_1
.ends control_static
