yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source [lindex $argv 0]
set output [lindex $argv 1]

# READ
# The kit's cells come in as black boxes, so the clock gate and the synchroniser's clock cell stay instances.
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS $source
hierarchy -check -top citra_seq

# MAP
synth -top citra_seq -flatten
# Power-management cells stay out, as in the kit's stock flow.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# TIES AND CHECKS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert
tee -o $output.stat stat -liberty $liberty

write_verilog -noattr -noexpr $output.v
write_json $output.json
