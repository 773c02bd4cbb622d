# ==========================================================================
# synth.tcl    maps ondac_seq onto sg13g2 standard cells
# ==========================================================================

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set out     $root/build/seq
if {[info exists ::env(SEQ_OUT)]} {
    set out $::env(SEQ_OUT)
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set avoid   {}
foreach cell {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2} {
    lappend avoid -dont_use $cell
}

file mkdir $out

# Read
# The Liberty cells are read as black boxes first, so the instantiated
# clock cells and latch banks survive as they are.
read_liberty -lib $liberty
read_slang $root/rtl/ondac_seq.sv --top ondac_seq
hierarchy -check -top ondac_seq

# Map
# -nofsm keeps the count's Gray codes, which the output decodes rely on.
synth -top ondac_seq -flatten -nofsm
dfflibmap -liberty $liberty {*}$avoid

# dfflibmap puts one inverter on the reset of every flop, merged here
opt -purge
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Ties and buffers
# Outputs that share a net (en_bias, en_str) get a buffer each, so the
# netlist holds cells only and no assign.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
yosys rename -enumerate -pattern cell_% t:*
check -assert
stat -liberty $liberty

# Write
write_json    $out/ondac_seq.json
write_verilog -noattr -noexpr -nohex -nodec $out/ondac_seq.v
