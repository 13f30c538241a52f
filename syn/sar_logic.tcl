yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(LOGIC_OUT)

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/sar_logic.sv
hierarchy -check -top sar_logic

# MAP
# The low-power flow cells need their own supply rails, so abc must not pick them.
synth -top sar_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
setundef -zero
opt_clean -purge

# CHECK
check -assert
stat -liberty $liberty

# WRITE
write_verilog -noattr $out/sar_logic_gates.v
write_json $out/sar_logic_gates.json
