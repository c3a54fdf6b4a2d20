# kohstep controller synthesis

yosys -import

set rtl     $::env(LOGIC_RTL)
set netlist $::env(LOGIC_NETLIST)
set report  $::env(LOGIC_STAT)
set liberty $::env(LOGIC_LIBERTY)

# Read cells and RTL
read_liberty -lib $liberty
read_slang $rtl --top lna_ctrl
hierarchy -check -top lna_ctrl

# Map to generic logic
# FSM recoding stays off because the one-hot target and made registers must
# reach the output gates unchanged to keep the step lines free of glitches.
synth -top lna_ctrl -flatten -nofsm

# Map to sky130_fd_sc_hd
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert

# Write netlist and report
tee -o $report stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
