# fusret_ctrl synthesis

yosys -import

set liberty $::env(CTRL_LIBERTY)
set source  $::env(CTRL_SOURCE)
set output  $::env(CTRL_NETLIST)

# Read the kit cells and the design
read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top fusret_ctrl

# Synthesise generic logic
synth -top fusret_ctrl -flatten

# Map to kit cells
# Delay, clock-gate and filler cells are kept out of the mapping, so that only
# the cells instantiated by name in the source appear as such.
dfflibmap -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dl*
abc -liberty $liberty -dont_use sg13g2_dly* -dont_use sg13g2_*gcp* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_ebufn* -dont_use sg13g2_einvn*
opt_clean -purge

# Tie constants and remove assigns
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write the netlists
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $output
if {[info exists ::env(CTRL_JSON)]} {
    write_json $::env(CTRL_JSON)
}
