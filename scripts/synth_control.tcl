# Control synthesis to sg13g2 cells
yosys -import

set liberty $::env(STDCELL_LIB)
set output [lindex $argv 0]

# Read and elaborate
read_slang rtl/control.sv --top control
hierarchy -check -top control

# Map flip-flops and logic to the typical library
synth -top control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write the netlist
tee -o build/synth/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $output
