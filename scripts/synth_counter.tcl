yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source $::env(COUNTER_RTL)
set netlist $::env(COUNTER_NETLIST)

# multi-supply and probe cells
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# cell port directions for check
read_liberty -lib $liberty

read_slang $source
hierarchy -check -top ready_counter
synth -top ready_counter -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# tie cells appear only if the logic leaves a constant
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist

# the JSON would otherwise carry every liberty cell as a blackbox module
select ready_counter
write_json -selected [file rootname $netlist].json
