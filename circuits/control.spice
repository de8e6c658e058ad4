* GENERATED FILE, do not edit by hand.
* Written by scripts/gain_ctrl.tcl (Yosys, then scripts/gain_ctrl_spice.py) from rtl/control.sv, rtl/sequencer.sv and rtl/gain_ctrl.sv.
* Regenerate with: TMPDIR=/tmp yosys -q -c scripts/gain_ctrl.tcl
* IHP SG13G2 standard cells, defined by the kit's sg13g2_stdcell.spice
* Pin order is fixed: inputs, outputs with buses from the top bit down, vdd, vss

.subckt control en gain1 gain0 burst tx clk grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0 bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd vss
xbias_en bias_en en vdd vss sg13g2_buf_2
xfol_en fol_en n77 lite vdd vss sg13g2_and2_1
xgrp_off0 grp_off0 n68 en n108 vdd vss sg13g2_a21oi_1
xgrp_off1 grp_off1 grp_on1 vdd vss sg13g2_inv_1
xgrp_off2 grp_off2 n55 lite n109 vdd vss sg13g2_a21oi_1
xgrp_off3 grp_off3 n57 lite n109 gain0 vdd vss sg13g2_a22oi_1
xgrp_on0 grp_on0 grp_off0 vdd vss sg13g2_inv_1
xgrp_on1 grp_on1 n41 n107 n111 vdd vss sg13g2_o21ai_1
xgrp_on2 grp_on2 grp_off2 vdd vss sg13g2_inv_1
xgrp_on3 grp_on3 grp_off3 vdd vss sg13g2_inv_1
xhand_in hand_in n78 lite vdd vss sg13g2_nand2b_1
xhand_out hand_out n43 lite vdd vss sg13g2_nand2_1
xkeep_off0 keep_off0 keep_on0 vdd vss sg13g2_inv_1
xkeep_off1 keep_off1 keep_on1 vdd vss sg13g2_inv_1
xkeep_off2 keep_off2 keep_on2 vdd vss sg13g2_inv_1
xkeep_off3 keep_off3 keep_on3 vdd vss sg13g2_inv_1
xkeep_on0 keep_on0 n110 grp_off0 vdd vss sg13g2_and2_1
xkeep_on1 keep_on1 park grp_on1 vdd vss sg13g2_nor2_1
xkeep_on2 keep_on2 grp_on2 park vdd vss sg13g2_nor2_1
xkeep_on3 keep_on3 park grp_on3 vdd vss sg13g2_nor2_1
xlite lite n107 vdd vss sg13g2_inv_1
xn100 n100 n98 n99 n95 vdd vss sg13g2_a21o_1
xn101 n101 n50 n63 vdd vss sg13g2_nand2_1
xn102 n102 n69 n79 n101 vdd vss sg13g2_nand3b_1
xn103 n103 n68 n51 vdd vss sg13g2_and2_1
xn104 n104 n40 n50 n87 n102 n103 vdd vss sg13g2_a221oi_1
xn105 n105 n68 n79 n88 vdd vss sg13g2_nor3_1
xn106 n106 n104 n105 vdd vss sg13g2_nor2_1
xn107 n107 burst en vdd vss sg13g2_nand2_1
xn108 n108 burst en vdd vss sg13g2_nor2b_1
xn109 n109 gain1 n108 vdd vss sg13g2_and2_1
xn110 n110 n77 en vdd vss sg13g2_nand2b_1
xn111 n111 gain1 gain0 n108 vdd vss sg13g2_o21ai_1
xn112 n112 n57 n51 vdd vss sg13g2_nand2_1
xn113 n113 n55 n50 n79 n81 vdd vss sg13g2_nand4_1
xn114 n114 n80 n88 n57 vdd vss sg13g2_o21ai_1
xn115 n115 n88 n112 n113 n114 vdd vss sg13g2_a22oi_1
xn116 n116 n78 n87 vdd vss sg13g2_nor2_1
xn117 n117 n72 n73 n74 vdd vss sg13g2_nor3_1
xn118 n118 n71 n117 vdd vss sg13g2_and2_1
xn119 n119 n68 n40 n42 n58 vdd vss sg13g2_nor4_1
xn120 n120 n68 n40 n58 n87 vdd vss sg13g2_nor4_1
xn121 n121 n78 n42 vdd vss sg13g2_nor2_1
xn122 n122 n118 n120 n121 vdd vss sg13g2_nand3_1
xn123 n123 n77 n87 n122 vdd vss sg13g2_o21ai_1
xn124 n124 n123 vdd vss sg13g2_inv_1
xn125 n125 n78 n50 vdd vss sg13g2_nand2_1
xn126 n126 n77 n75 n87 vdd vss sg13g2_and3_1
xn127 n127 n125 n126 vdd vss sg13g2_nand2b_1
xn128 n128 n50 n120 n127 n43 vdd vss sg13g2_a22oi_1
xn129 n129 n51 n75 n118 vdd vss sg13g2_a21oi_1
xn130 n130 n76 n87 n116 n129 vdd vss sg13g2_a22oi_1
xn131 n131 n87 n119 vdd vss sg13g2_nor2_1
xn132 n132 n131 vdd vss sg13g2_inv_1
xn133 n133 n77 n88 n132 vdd vss sg13g2_o21ai_1
xn134 n134 n130 n133 vdd vss sg13g2_or2_1
xn135 n135 n36 n134 vdd vss sg13g2_xnor2_1
xn136 n136 n224 n226 n225 vdd vss sg13g2_dfrbpq_1
xn137 n137 n224 n136 n225 vdd vss sg13g2_dfrbpq_1
xn138 n138 n136 n137 vdd vss sg13g2_xor2_1
xn139 n139 n224 n227 n225 vdd vss sg13g2_dfrbpq_1
xn140 n140 n224 n139 n225 vdd vss sg13g2_dfrbpq_1
xn141 n141 n139 n140 vdd vss sg13g2_nand2_1
xn142 n142 n138 n141 vdd vss sg13g2_nor2_1
xn143 n143 n139 n140 n138 vdd vss sg13g2_nor3_1
xn144 n144 n52 n142 vdd vss sg13g2_nor2_1
xn145 n145 n143 n144 vdd vss sg13g2_nor2_1
xn146 n146 n85 n46 vdd vss sg13g2_nand2_1
xn147 n147 n84 n146 vdd vss sg13g2_nor2_1
xn148 n148 n106 n128 vdd vss sg13g2_and2_1
xn149 n149 n61 n100 vdd vss sg13g2_xnor2_1
xn150 n150 n52 n92 vdd vss sg13g2_xnor2_1
xn151 n151 n54 n115 vdd vss sg13g2_xor2_1
xn152 n152 n148 n149 n150 n151 vdd vss sg13g2_nand4_1
xn153 n153 n88 n146 vdd vss sg13g2_nor2b_1
xn154 n154 n224 n210 n225 vdd vss sg13g2_dfrbpq_1
xn155 n155 n224 n205 n225 vdd vss sg13g2_dfrbpq_1
xn156 n156 n224 n206 n225 vdd vss sg13g2_dfrbpq_1
xn157 n157 n154 n155 n156 vdd vss sg13g2_nand3_1
xn158 n158 n45 n157 vdd vss sg13g2_nor2_1
xn159 n159 n224 n202 n225 vdd vss sg13g2_dfrbpq_1
xn160 n160 n224 n201 n225 vdd vss sg13g2_dfrbpq_1
xn161 n161 n159 n160 n158 vdd vss sg13g2_and3_1
xn162 n162 n224 n199 n225 vdd vss sg13g2_dfrbpq_1
xn163 n163 n224 n187 n225 vdd vss sg13g2_dfrbpq_1
xn164 n164 n162 n163 vdd vss sg13g2_nor2b_1
xn165 n165 n46 n86 vdd vss sg13g2_nand2_1
xn166 n166 n161 n164 n165 vdd vss sg13g2_a21oi_1
xn167 n167 n39 n147 n152 n153 n166 vdd vss sg13g2_a221oi_1
xn168 n168 n84 n39 n146 vdd vss sg13g2_a21oi_1
xn169 n169 n86 n123 n168 vdd vss sg13g2_nor3_1
xn170 n170 n84 n169 n167 vdd vss sg13g2_mux2_1
xn171 n171 n73 n88 vdd vss sg13g2_xnor2_1
xn172 n172 n37 n171 vdd vss sg13g2_nor2_1
xn173 n173 n73 n88 n172 vdd vss sg13g2_a21oi_1
xn174 n174 n72 n88 vdd vss sg13g2_xnor2_1
xn175 n175 n36 n72 n73 n87 vdd vss sg13g2_nor4_1
xn176 n176 n175 vdd vss sg13g2_inv_1
xn177 n177 n72 n87 n172 vdd vss sg13g2_nand3_1
xn178 n178 n70 n177 n134 vdd vss sg13g2_a21oi_1
xn179 n179 n70 n175 n178 vdd vss sg13g2_o21ai_1
xn180 n180 n74 n179 vdd vss sg13g2_xnor2_1
xn181 n181 n76 n87 n133 vdd vss sg13g2_a21oi_1
xn182 n182 n48 n49 vdd vss sg13g2_nor2_1
xn183 n183 n78 n51 vdd vss sg13g2_nand2_1
xn184 n184 n88 n182 n183 vdd vss sg13g2_o21ai_1
xn185 n185 n78 n184 n181 vdd vss sg13g2_mux2_1
xn186 n186 n162 n161 vdd vss sg13g2_nand2_1
xn187 n187 n163 n186 vdd vss sg13g2_xnor2_1
xn188 n188 n42 n69 n125 vdd vss sg13g2_a21oi_1
xn189 n189 n78 n182 n126 vdd vss sg13g2_o21ai_1
xn190 n190 n77 n118 vdd vss sg13g2_nand2_1
xn191 n191 n121 n190 vdd vss sg13g2_nand2_1
xn192 n192 n129 n191 n183 vdd vss sg13g2_o21ai_1
xn193 n193 n120 n192 vdd vss sg13g2_nand2_1
xn194 n194 n188 n189 n193 vdd vss sg13g2_o21ai_1
xn195 n195 n51 n131 n194 vdd vss sg13g2_a21oi_1
xn196 n196 n182 n195 vdd vss sg13g2_nor2_1
xn197 n197 n142 n143 vdd vss sg13g2_or2_1
xn198 n198 n53 n136 n197 vdd vss sg13g2_mux2_1
xn199 n199 n162 n161 vdd vss sg13g2_xor2_1
xn200 n200 n159 n158 n160 vdd vss sg13g2_a21oi_1
xn201 n201 n161 n200 vdd vss sg13g2_nor2_1
xn202 n202 n159 n158 vdd vss sg13g2_xor2_1
xn203 n203 n44 n157 vdd vss sg13g2_xnor2_1
xn204 n204 n154 n156 n155 vdd vss sg13g2_a21o_1
xn205 n205 n157 n204 vdd vss sg13g2_and2_1
xn206 n206 n154 n156 vdd vss sg13g2_xor2_1
xn207 n207 n156 n162 vdd vss sg13g2_nor2b_1
xn208 n208 n159 n163 vdd vss sg13g2_nand2b_1
xn209 n209 n44 n155 n160 n208 vdd vss sg13g2_nor4_1
xn210 n210 n207 n209 n154 vdd vss sg13g2_a21oi_1
xn211 n211 n49 n194 vdd vss sg13g2_nand2_1
xn212 n212 n48 n211 n195 vdd vss sg13g2_a21oi_1
xn213 n213 n84 n46 vdd vss sg13g2_or2_1
xn214 n214 n167 n213 n85 vdd vss sg13g2_a21o_1
xn215 n215 n87 n147 n166 vdd vss sg13g2_or3_1
xn216 n216 n47 n167 n215 vdd vss sg13g2_o21ai_1
xn217 n217 n176 n177 n134 vdd vss sg13g2_a21oi_1
xn218 n218 n70 n217 vdd vss sg13g2_xor2_1
xn219 n219 n173 n174 vdd vss sg13g2_xnor2_1
xn220 n220 n72 n134 vdd vss sg13g2_nand2_1
xn221 n221 n134 n219 n220 vdd vss sg13g2_o21ai_1
xn222 n222 n36 n171 vdd vss sg13g2_xnor2_1
xn223 n223 n222 n73 n134 vdd vss sg13g2_mux2_1
xn224 n224 clk lite vdd vss sg13g2_lgcp_1
xn225 n225 n224 n230 lite vdd vss sg13g2_dfrbpq_1
xn226 n226 n224 gain0 n225 vdd vss sg13g2_dfrbpq_1
xn227 n227 n224 gain1 n225 vdd vss sg13g2_dfrbpq_1
xn228 n228 n224 tx n225 vdd vss sg13g2_dfrbpq_1
xn229 n229 vdd vss sg13g2_tiehi
xn230 n230 n224 n229 lite vdd vss sg13g2_dfrbpq_1
xn36 n36 n224 n135 n225 vdd vss sg13g2_dfrbpq_1
xn37 n37 n36 vdd vss sg13g2_inv_1
xn38 n38 n224 n228 n225 vdd vss sg13g2_dfrbpq_1
xn39 n39 n38 vdd vss sg13g2_inv_1
xn40 n40 n224 n100 n225 vdd vss sg13g2_dfrbpq_1
xn41 n41 n40 vdd vss sg13g2_inv_1
xn42 n42 n224 n128 n225 vdd vss sg13g2_dfrbpq_1
xn43 n43 n42 vdd vss sg13g2_inv_1
xn44 n44 n224 n203 n225 vdd vss sg13g2_dfrbpq_1
xn45 n45 n44 vdd vss sg13g2_inv_1
xn46 n46 n224 n216 n225 vdd vss sg13g2_dfrbpq_1
xn47 n47 n46 vdd vss sg13g2_inv_1
xn48 n48 n224 n212 n225 vdd vss sg13g2_dfrbpq_1
xn49 n49 n224 n196 n225 vdd vss sg13g2_dfrbpq_1
xn50 n50 n48 n49 vdd vss sg13g2_and2_1
xn51 n51 n48 n49 vdd vss sg13g2_nand2_1
xn52 n52 n224 n145 n225 vdd vss sg13g2_dfrbpq_1
xn53 n53 n224 n198 n225 vdd vss sg13g2_dfrbpq_1
xn54 n54 n52 n53 vdd vss sg13g2_nand2_1
xn55 n55 n224 n92 n225 vdd vss sg13g2_dfrbpq_1
xn56 n56 n52 n55 vdd vss sg13g2_nor2b_1
xn57 n57 n224 n115 n225 vdd vss sg13g2_dfrbpq_1
xn58 n58 n55 n57 vdd vss sg13g2_or2_1
xn59 n59 n57 n56 n54 vdd vss sg13g2_o21ai_1
xn60 n60 n52 n53 vdd vss sg13g2_nor2_1
xn61 n61 n60 vdd vss sg13g2_inv_1
xn62 n62 n40 n60 vdd vss sg13g2_nand2_1
xn63 n63 n59 n62 vdd vss sg13g2_and2_1
xn64 n64 n59 n62 vdd vss sg13g2_nand2_1
xn65 n65 n55 n52 vdd vss sg13g2_nor2b_1
xn66 n66 n57 n54 n40 vdd vss sg13g2_o21ai_1
xn67 n67 n65 n66 n61 vdd vss sg13g2_o21ai_1
xn68 n68 n224 n106 n225 vdd vss sg13g2_dfrbpq_1
xn69 n69 n68 n63 n67 vdd vss sg13g2_and3_1
xn70 n70 n224 n218 n225 vdd vss sg13g2_dfrbpq_1
xn71 n71 n36 n70 vdd vss sg13g2_nor2_1
xn72 n72 n224 n221 n225 vdd vss sg13g2_dfrbpq_1
xn73 n73 n224 n223 n225 vdd vss sg13g2_dfrbpq_1
xn74 n74 n224 n180 n225 vdd vss sg13g2_dfrbpq_1
xn75 n75 n72 n73 n74 n71 vdd vss sg13g2_and4_1
xn76 n76 n72 n73 n74 n71 vdd vss sg13g2_nand4_1
xn77 n77 n224 n124 n225 vdd vss sg13g2_dfrbpq_1
xn78 n78 n224 n185 n225 vdd vss sg13g2_dfrbpq_1
xn79 n79 n77 n78 n42 n75 vdd vss sg13g2_and4_1
xn80 n80 n69 n79 n50 vdd vss sg13g2_nand3b_1
xn81 n81 n68 n67 n64 vdd vss sg13g2_a21oi_1
xn82 n82 n57 n40 n81 vdd vss sg13g2_mux2_1
xn83 n83 n80 n82 vdd vss sg13g2_nand2b_1
xn84 n84 n224 n170 n225 vdd vss sg13g2_dfrbpq_1
xn85 n85 n224 n214 n225 vdd vss sg13g2_dfrbpq_1
xn86 n86 n84 n85 vdd vss sg13g2_nor2_1
xn87 n87 n39 n86 vdd vss sg13g2_nor2_1
xn88 n88 n84 n85 n38 vdd vss sg13g2_o21ai_1
xn89 n89 n55 n80 n88 vdd vss sg13g2_a21oi_1
xn90 n90 n55 n51 vdd vss sg13g2_nand2_1
xn91 n91 n57 n50 n87 vdd vss sg13g2_a21oi_1
xn92 n92 n83 n89 n90 n91 vdd vss sg13g2_a22oi_1
xn93 n93 n40 n51 vdd vss sg13g2_nand2_1
xn94 n94 n55 n50 vdd vss sg13g2_nand2_1
xn95 n95 n93 n94 n87 vdd vss sg13g2_a21oi_1
xn96 n96 n81 n55 vdd vss sg13g2_nand2b_1
xn97 n97 n68 n63 n51 vdd vss sg13g2_a21oi_1
xn98 n98 n79 n96 n97 vdd vss sg13g2_nand3_1
xn99 n99 n41 n80 n88 vdd vss sg13g2_a21oi_1
xpark park n77 n107 vdd vss sg13g2_nor2_1
xramp0 ramp0 n37 n107 vdd vss sg13g2_nor2_1
xramp1 ramp1 n73 lite vdd vss sg13g2_and2_1
xramp2 ramp2 n72 lite vdd vss sg13g2_and2_1
xramp3 ramp3 n70 lite vdd vss sg13g2_and2_1
xramp4 ramp4 n74 lite vdd vss sg13g2_and2_1
xready ready n85 lite vdd vss sg13g2_and2_1
.ends control
