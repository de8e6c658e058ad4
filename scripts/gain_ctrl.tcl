# Synthesis of gain_ctrl to IHP SG13G2 standard cells, run with yosys -c from anywhere
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
cd [file dirname [file dirname [file normalize [info script]]]]
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set work build/gain_ctrl
file mkdir $work

# read
read_liberty -lib $liberty
read_slang rtl/gain_ctrl.sv --top gain_ctrl

# map
synth -top gain_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp
opt_clean -purge

# Outputs that equal an input (grp_on0, bias_en) need a buffer of their own,
# because a bare connection leaves no cell to drive the pin. bias_en gets a buf_2
# since it runs to three blocks.
insbuf -buf sg13g2_buf_2 A X w:bias_en
insbuf -buf sg13g2_buf_1 A X

# checks
check -assert
select -assert-none {t:$*} {t:*dff*} {t:*dl*}
tee -o $work/stat.txt stat -liberty $liberty

# netlist, with pins placed by name in the kit's order
write_verilog -noattr $work/gain_ctrl.v
write_json $work/gain_ctrl.json
exec python3 scripts/gain_ctrl_spice.py $work/gain_ctrl.json $cells/spice/sg13g2_stdcell.spice circuits/gain_ctrl.spice >@ stdout 2>@ stderr
