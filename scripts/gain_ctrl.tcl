# Synthesis of gain_ctrl and of the control top to IHP SG13G2 standard cells, run with yosys -c from anywhere
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
cd [file dirname [file dirname [file normalize [info script]]]]
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

proc synthesise {top sources sequential} {
    global cells liberty
    set work build/$top
    file mkdir $work
    design -reset

    # read
    read_liberty -lib $liberty
    read_slang {*}$sources --top $top

    # map
    synth -top $top -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge

    # Outputs that equal an input (grp_on0, bias_en) or another output (park
    # and lite) need a buffer of their own, because a bare connection leaves no
    # cell to drive the pin. bias_en gets a buf_2 since it runs to three blocks.
    insbuf -buf sg13g2_buf_2 A X w:bias_en
    insbuf -buf sg13g2_buf_1 A X
    opt_clean -purge

    # checks
    # The only latch allowed is the one inside the clock gate cell, and every
    # flip-flop is the kit's reset flop (the gated clock and its reset are
    # checked on the netlist by the SPICE writer).
    check -assert
    select -assert-none {t:$*}
    select -assert-none t:sg13g2_dl*
    if {$sequential} {
        select -assert-count 1 t:sg13g2_lgcp_1
        select -assert-none t:sg13g2_*df* t:sg13g2_dfrbpq_1 %d
    } else {
        select -assert-none t:sg13g2_*df* t:sg13g2_lgcp*
    }
    tee -o $work/stat.txt stat -liberty $liberty

    # netlist, with pins placed by name in the kit's order
    write_verilog -noattr $work/$top.v
    write_json $work/$top.json
    exec python3 scripts/gain_ctrl_spice.py $top $work/$top.json $cells/spice/sg13g2_stdcell.spice \
        circuits/$top.spice >@ stdout 2>@ stderr
}

synthesise gain_ctrl {rtl/gain_ctrl.sv} 0
synthesise control {rtl/control.sv rtl/sequencer.sv rtl/gain_ctrl.sv} 1

# static view: the same top with burst tied low, for the benches of the static
# mode. The sequencer's 2300 transistors made each of those benches about six
# times slower while doing nothing there, since no flip-flop lies in the path of
# a static output.
file mkdir build/control_static
set wrapper [open build/control_static/control_static.sv w]
puts $wrapper {module control_static (
  input  logic en, gain1, gain0, burst, tx, clk,
  output logic [3:0] grp_on, grp_off, keep_on, keep_off,
  output logic bias_en, park, lite, fol_en, hand_in, hand_out,
  output logic [4:0] ramp,
  output logic ready
);
  control logic_top (
    .en, .gain1, .gain0, .burst(1'b0), .tx(1'b0), .clk(1'b0),
    .grp_on, .grp_off, .keep_on, .keep_off, .bias_en, .park, .lite, .fol_en,
    .hand_in, .hand_out, .ramp, .ready
  );
endmodule}
close $wrapper
synthesise control_static {build/control_static/control_static.sv rtl/control.sv rtl/sequencer.sv rtl/gain_ctrl.sv} 0
