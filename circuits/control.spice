* GENERATED FILE, do not edit by hand.
* Written by scripts/gain_ctrl.tcl (Yosys, then scripts/gain_ctrl_spice.py) from rtl/control.sv, rtl/sequencer.sv and rtl/gain_ctrl.sv.
* Regenerate with: TMPDIR=/tmp yosys -q -c scripts/gain_ctrl.tcl
* IHP SG13G2 standard cells, defined by the kit's sg13g2_stdcell.spice
* Pin order is fixed: inputs, outputs with buses from the top bit down, vdd, vss

.subckt control en gain1 gain0 burst tx clk grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0 bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 vdd vss
xbias_en bias_en en vdd vss sg13g2_buf_2
xfol_en fol_en n50 n116 vdd vss sg13g2_nor2_1
xgrp_off0 grp_off0 n43 en n118 vdd vss sg13g2_a21oi_1
xgrp_off1 grp_off1 grp_on1 vdd vss sg13g2_inv_1
xgrp_off2 grp_off2 n39 n117 n119 vdd vss sg13g2_a21oi_1
xgrp_off3 grp_off3 n41 n117 n119 gain0 vdd vss sg13g2_a22oi_1
xgrp_on0 grp_on0 grp_off0 vdd vss sg13g2_inv_1
xgrp_on1 grp_on1 n46 n116 n121 vdd vss sg13g2_o21ai_1
xgrp_on2 grp_on2 grp_off2 vdd vss sg13g2_inv_1
xgrp_on3 grp_on3 grp_off3 vdd vss sg13g2_inv_1
xhand_in hand_in n91 n117 vdd vss sg13g2_nand2b_1
xhand_out hand_out n48 n117 vdd vss sg13g2_nand2_1
xkeep_off0 keep_off0 keep_on0 vdd vss sg13g2_inv_1
xkeep_off1 keep_off1 keep_on1 vdd vss sg13g2_inv_1
xkeep_off2 keep_off2 keep_on2 vdd vss sg13g2_inv_1
xkeep_off3 keep_off3 keep_on3 vdd vss sg13g2_inv_1
xkeep_on0 keep_on0 n120 grp_off0 vdd vss sg13g2_and2_1
xkeep_on1 keep_on1 lite grp_on1 vdd vss sg13g2_nor2_1
xkeep_on2 keep_on2 grp_on2 lite vdd vss sg13g2_nor2_1
xkeep_on3 keep_on3 lite grp_on3 vdd vss sg13g2_nor2_1
xlite lite n49 n116 vdd vss sg13g2_nor2_1
xn100 n100 n41 n79 n60 vdd vss sg13g2_a21oi_1
xn101 n101 n40 n79 n100 vdd vss sg13g2_o21ai_1
xn102 n102 n96 n99 n101 vdd vss sg13g2_o21ai_1
xn103 n103 n102 vdd vss sg13g2_inv_1
xn104 n104 n45 n95 n61 vdd vss sg13g2_a21o_1
xn105 n105 n44 n73 n98 n40 n95 vdd vss sg13g2_a221oi_1
xn106 n106 n45 n80 n60 vdd vss sg13g2_a21oi_1
xn107 n107 n40 n80 n106 vdd vss sg13g2_o21ai_1
xn108 n108 n104 n105 n107 vdd vss sg13g2_o21ai_1
xn109 n109 n108 vdd vss sg13g2_inv_1
xn110 n110 n60 n93 vdd vss sg13g2_nand2_1
xn111 n111 n61 n76 n80 vdd vss sg13g2_o21ai_1
xn112 n112 n110 n111 n43 vdd vss sg13g2_a21oi_1
xn113 n113 n73 n93 n60 vdd vss sg13g2_o21ai_1
xn114 n114 n46 n79 n113 vdd vss sg13g2_nand3_1
xn115 n115 n112 n114 vdd vss sg13g2_nor2b_1
xn116 n116 burst en vdd vss sg13g2_nand2_1
xn117 n117 n116 vdd vss sg13g2_inv_1
xn118 n118 burst en vdd vss sg13g2_nor2b_1
xn119 n119 gain1 n118 vdd vss sg13g2_and2_1
xn120 n120 n50 en vdd vss sg13g2_nand2_1
xn121 n121 gain1 gain0 n118 vdd vss sg13g2_o21ai_1
xn122 n122 n40 n80 n93 vdd vss sg13g2_nor3_1
xn123 n123 n41 n95 n97 n122 vdd vss sg13g2_a22oi_1
xn124 n124 n41 n61 n80 vdd vss sg13g2_nand3_1
xn125 n125 n61 n123 n124 vdd vss sg13g2_o21ai_1
xn126 n126 n84 n85 n86 n83 vdd vss sg13g2_nor4_1
xn127 n127 n91 n60 vdd vss sg13g2_nor2_1
xn128 n128 n39 n41 n43 n45 vdd vss sg13g2_nor4_1
xn129 n129 n47 n91 vdd vss sg13g2_nor2_1
xn130 n130 n126 n128 n129 vdd vss sg13g2_and3_1
xn131 n131 n50 n130 n61 vdd vss sg13g2_o21ai_1
xn132 n132 n61 n80 n90 vdd vss sg13g2_nor3_1
xn133 n133 n61 n128 vdd vss sg13g2_and2_1
xn134 n134 n91 n132 n47 vdd vss sg13g2_a21oi_1
xn135 n135 n79 n133 n134 vdd vss sg13g2_a21oi_1
xn136 n136 n48 n128 n60 vdd vss sg13g2_a21oi_1
xn137 n137 n50 n60 n136 vdd vss sg13g2_a21oi_1
xn138 n138 n80 n89 n126 vdd vss sg13g2_a21oi_1
xn139 n139 n60 n88 n127 n138 vdd vss sg13g2_a22oi_1
xn140 n140 n139 n137 vdd vss sg13g2_nand2b_1
xn141 n141 n85 n61 vdd vss sg13g2_nand2_1
xn142 n142 n85 n61 vdd vss sg13g2_xnor2_1
xn143 n143 n36 n142 vdd vss sg13g2_or2_1
xn144 n144 n35 n142 vdd vss sg13g2_xnor2_1
xn145 n145 n144 n85 n140 vdd vss sg13g2_mux2_1
xn146 n146 n35 n140 vdd vss sg13g2_xnor2_1
xn147 n147 n230 n232 n231 vdd vss sg13g2_dfrbpq_1
xn148 n148 n230 n147 n231 vdd vss sg13g2_dfrbpq_1
xn149 n149 n147 n148 vdd vss sg13g2_xor2_1
xn150 n150 n230 n233 n231 vdd vss sg13g2_dfrbpq_1
xn151 n151 n230 n150 n231 vdd vss sg13g2_dfrbpq_1
xn152 n152 n150 n151 vdd vss sg13g2_nand2_1
xn153 n153 n149 n152 vdd vss sg13g2_nor2_1
xn154 n154 n150 n151 n149 vdd vss sg13g2_nor3_1
xn155 n155 n62 n153 vdd vss sg13g2_nor2_1
xn156 n156 n154 n155 vdd vss sg13g2_nor2_1
xn157 n157 n112 n114 n135 vdd vss sg13g2_nand3b_1
xn158 n158 n64 n108 vdd vss sg13g2_xor2_1
xn159 n159 n62 n102 vdd vss sg13g2_xnor2_1
xn160 n160 n65 n125 vdd vss sg13g2_xnor2_1
xn161 n161 n157 n158 n159 n160 vdd vss sg13g2_nor4_1
xn162 n162 n37 n55 vdd vss sg13g2_nand2_1
xn163 n163 n60 n162 vdd vss sg13g2_nand2_1
xn164 n164 n230 n217 n231 vdd vss sg13g2_dfrbpq_1
xn165 n165 n230 n212 n231 vdd vss sg13g2_dfrbpq_1
xn166 n166 n230 n213 n231 vdd vss sg13g2_dfrbpq_1
xn167 n167 n164 n165 n166 vdd vss sg13g2_nand3_1
xn168 n168 n54 n167 vdd vss sg13g2_nor2_1
xn169 n169 n230 n209 n231 vdd vss sg13g2_dfrbpq_1
xn170 n170 n230 n208 n231 vdd vss sg13g2_dfrbpq_1
xn171 n171 n169 n170 n168 vdd vss sg13g2_and3_1
xn172 n172 n230 n206 n231 vdd vss sg13g2_dfrbpq_1
xn173 n173 n230 n196 n231 vdd vss sg13g2_dfrbpq_1
xn174 n174 n172 n171 n173 vdd vss sg13g2_nand3b_1
xn175 n175 n55 n58 n174 vdd vss sg13g2_nand3_1
xn176 n176 n161 n163 n175 vdd vss sg13g2_o21ai_1
xn177 n177 n57 n59 n162 vdd vss sg13g2_nor3_1
xn178 n178 n59 n57 vdd vss sg13g2_nor2b_1
xn179 n179 n58 n162 vdd vss sg13g2_nor2b_1
xn180 n180 n178 n179 n131 vdd vss sg13g2_o21ai_1
xn181 n181 n176 n177 n180 vdd vss sg13g2_nor3_1
xn182 n182 n57 n176 n181 vdd vss sg13g2_a21o_1
xn183 n183 n84 n61 vdd vss sg13g2_xnor2_1
xn184 n184 n141 n143 n183 vdd vss sg13g2_a21oi_1
xn185 n185 n81 n60 n184 vdd vss sg13g2_nand3_1
xn186 n186 n84 n61 n184 vdd vss sg13g2_a21oi_1
xn187 n187 n81 n61 n186 vdd vss sg13g2_nand3b_1
xn188 n188 n185 n187 n140 vdd vss sg13g2_a21oi_1
xn189 n189 n86 n188 vdd vss sg13g2_xor2_1
xn190 n190 n61 n89 n137 vdd vss sg13g2_o21ai_1
xn191 n191 n78 n51 vdd vss sg13g2_nor2_1
xn192 n192 n91 n80 vdd vss sg13g2_nand2_1
xn193 n193 n61 n191 n192 vdd vss sg13g2_o21ai_1
xn194 n194 n193 n91 n190 vdd vss sg13g2_mux2_1
xn195 n195 n172 n171 vdd vss sg13g2_nand2_1
xn196 n196 n173 n195 vdd vss sg13g2_xnor2_1
xn197 n197 n49 n126 vdd vss sg13g2_nand2_1
xn198 n198 n129 n197 vdd vss sg13g2_nand2_1
xn199 n199 n138 n198 n192 vdd vss sg13g2_o21ai_1
xn200 n200 n91 n80 n92 n77 n191 vdd vss sg13g2_a221oi_1
xn201 n201 n61 n90 n200 vdd vss sg13g2_nor3_1
xn202 n202 n80 n136 n199 n133 n201 vdd vss sg13g2_a221oi_1
xn203 n203 n191 n202 vdd vss sg13g2_nor2_1
xn204 n204 n153 n154 vdd vss sg13g2_or2_1
xn205 n205 n63 n147 n204 vdd vss sg13g2_mux2_1
xn206 n206 n172 n171 vdd vss sg13g2_xor2_1
xn207 n207 n169 n168 n170 vdd vss sg13g2_a21oi_1
xn208 n208 n171 n207 vdd vss sg13g2_nor2_1
xn209 n209 n169 n168 vdd vss sg13g2_xor2_1
xn210 n210 n53 n167 vdd vss sg13g2_xnor2_1
xn211 n211 n164 n166 n165 vdd vss sg13g2_a21o_1
xn212 n212 n167 n211 vdd vss sg13g2_and2_1
xn213 n213 n164 n166 vdd vss sg13g2_xor2_1
xn214 n214 n166 n172 vdd vss sg13g2_nand2b_1
xn215 n215 n169 n173 vdd vss sg13g2_nand2b_1
xn216 n216 n165 n170 n214 n215 vdd vss sg13g2_nor4_1
xn217 n217 n54 n216 n164 vdd vss sg13g2_a21oi_1
xn218 n218 n78 n52 n202 vdd vss sg13g2_a21oi_1
xn219 n219 n56 n58 n176 n38 vdd vss sg13g2_a22oi_1
xn220 n220 n176 n177 n55 vdd vss sg13g2_o21ai_1
xn221 n221 n57 n162 n61 vdd vss sg13g2_o21ai_1
xn222 n222 n176 n221 n220 vdd vss sg13g2_o21ai_1
xn223 n223 n81 n140 vdd vss sg13g2_nand2_1
xn224 n224 n81 n61 vdd vss sg13g2_xnor2_1
xn225 n225 n186 n224 vdd vss sg13g2_xnor2_1
xn226 n226 n140 n225 n223 vdd vss sg13g2_o21ai_1
xn227 n227 n141 n143 n183 vdd vss sg13g2_nand3_1
xn228 n228 n184 n227 vdd vss sg13g2_nor2b_1
xn229 n229 n228 n84 n140 vdd vss sg13g2_mux2_1
xn230 n230 clk n117 vdd vss sg13g2_lgcp_1
xn231 n231 n230 n236 n117 vdd vss sg13g2_dfrbpq_1
xn232 n232 n230 gain0 n231 vdd vss sg13g2_dfrbpq_1
xn233 n233 n230 gain1 n231 vdd vss sg13g2_dfrbpq_1
xn234 n234 n230 tx n231 vdd vss sg13g2_dfrbpq_1
xn235 n235 vdd vss sg13g2_tiehi
xn236 n236 n230 n235 n117 vdd vss sg13g2_dfrbpq_1
xn35 n35 n230 n146 n231 vdd vss sg13g2_dfrbpq_1
xn36 n36 n35 vdd vss sg13g2_inv_1
xn37 n37 n230 n219 n231 vdd vss sg13g2_dfrbpq_1
xn38 n38 n37 vdd vss sg13g2_inv_1
xn39 n39 n230 n103 n231 vdd vss sg13g2_dfrbpq_1
xn40 n40 n39 vdd vss sg13g2_inv_1
xn41 n41 n230 n125 n231 vdd vss sg13g2_dfrbpq_1
xn42 n42 n41 vdd vss sg13g2_inv_1
xn43 n43 n230 n115 n231 vdd vss sg13g2_dfrbpq_1
xn44 n44 n43 vdd vss sg13g2_inv_1
xn45 n45 n230 n109 n231 vdd vss sg13g2_dfrbpq_1
xn46 n46 n45 vdd vss sg13g2_inv_1
xn47 n47 n230 n135 n231 vdd vss sg13g2_dfrbpq_1
xn48 n48 n47 vdd vss sg13g2_inv_1
xn49 n49 n230 n131 n231 vdd vss sg13g2_dfrbpq_1
xn50 n50 n49 vdd vss sg13g2_inv_1
xn51 n51 n230 n203 n231 vdd vss sg13g2_dfrbpq_1
xn52 n52 n51 vdd vss sg13g2_inv_1
xn53 n53 n230 n210 n231 vdd vss sg13g2_dfrbpq_1
xn54 n54 n53 vdd vss sg13g2_inv_1
xn55 n55 n230 n222 n231 vdd vss sg13g2_dfrbpq_1
xn56 n56 n55 vdd vss sg13g2_inv_1
xn57 n57 n230 n182 n231 vdd vss sg13g2_dfrbpq_1
xn58 n58 n57 n37 vdd vss sg13g2_nor2_1
xn59 n59 n230 n234 n231 vdd vss sg13g2_dfrbpq_1
xn60 n60 n58 n59 vdd vss sg13g2_nor2b_1
xn61 n61 n57 n37 n59 vdd vss sg13g2_o21ai_1
xn62 n62 n230 n156 n231 vdd vss sg13g2_dfrbpq_1
xn63 n63 n230 n205 n231 vdd vss sg13g2_dfrbpq_1
xn64 n64 n62 n63 vdd vss sg13g2_nor2_1
xn65 n65 n62 n63 vdd vss sg13g2_nand2_1
xn66 n66 n41 n63 vdd vss sg13g2_nor2b_1
xn67 n67 n40 n66 n62 vdd vss sg13g2_o21ai_1
xn68 n68 n45 n67 n64 vdd vss sg13g2_a21oi_1
xn69 n69 n45 n67 n64 vdd vss sg13g2_a21o_1
xn70 n70 n62 n39 vdd vss sg13g2_nor2b_1
xn71 n71 n41 n70 n65 vdd vss sg13g2_o21ai_1
xn72 n72 n45 n64 vdd vss sg13g2_nand2_1
xn73 n73 n71 n72 vdd vss sg13g2_and2_1
xn74 n74 n71 n72 vdd vss sg13g2_nand2_1
xn75 n75 n43 n71 n72 vdd vss sg13g2_nand3_1
xn76 n76 n75 n69 vdd vss sg13g2_nand2b_1
xn77 n77 n76 vdd vss sg13g2_inv_1
xn78 n78 n230 n218 n231 vdd vss sg13g2_dfrbpq_1
xn79 n79 n78 n51 vdd vss sg13g2_and2_1
xn80 n80 n78 n51 vdd vss sg13g2_nand2_1
xn81 n81 n230 n226 n231 vdd vss sg13g2_dfrbpq_1
xn82 n82 n35 n81 vdd vss sg13g2_nor2_1
xn83 n83 n82 vdd vss sg13g2_inv_1
xn84 n84 n230 n229 n231 vdd vss sg13g2_dfrbpq_1
xn85 n85 n230 n145 n231 vdd vss sg13g2_dfrbpq_1
xn86 n86 n230 n189 n231 vdd vss sg13g2_dfrbpq_1
xn87 n87 n84 n85 n86 vdd vss sg13g2_and3_1
xn88 n88 n82 n87 vdd vss sg13g2_nand2_1
xn89 n89 n88 vdd vss sg13g2_inv_1
xn90 n90 n49 n82 n87 vdd vss sg13g2_nand3_1
xn91 n91 n230 n194 n231 vdd vss sg13g2_dfrbpq_1
xn92 n92 n47 n91 vdd vss sg13g2_and2_1
xn93 n93 n49 n82 n87 n92 vdd vss sg13g2_nand4_1
xn94 n94 n80 n93 vdd vss sg13g2_nor2_1
xn95 n95 n68 n75 n94 vdd vss sg13g2_o21ai_1
xn96 n96 n39 n95 n61 vdd vss sg13g2_a21o_1
xn97 n97 n43 n69 n74 vdd vss sg13g2_a21oi_1
xn98 n98 n44 n68 n73 vdd vss sg13g2_o21ai_1
xn99 n99 n42 n74 n97 n46 n95 vdd vss sg13g2_a221oi_1
xpark park lite vdd vss sg13g2_buf_1
xramp0 ramp0 n36 n116 vdd vss sg13g2_nor2_1
xramp1 ramp1 n85 n117 vdd vss sg13g2_and2_1
xramp2 ramp2 n84 n117 vdd vss sg13g2_and2_1
xramp3 ramp3 n81 n117 vdd vss sg13g2_and2_1
xramp4 ramp4 n86 n117 vdd vss sg13g2_and2_1
.ends control
