# yosys -c logic/synth.tcl, from the project's root
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/logic/bedro_ready.v

# the flow platform's dont_use list, clock-gate cells among them
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang logic/bedro_ready.sv
synth -top bedro_ready -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $output
