yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $root/build/logic/bodsegdac_logic.v

# Delay, probe, tristate and low-power cells are kept out because the code path has no use for them.
set dont_use {-dont_use *__probe* -dont_use *__lpflow* -dont_use *__dly* -dont_use *__clkdly* -dont_use *__einv* -dont_use *__ebuf* -dont_use *__sdf* -dont_use *__sdl* -dont_use *__dlx* -dont_use *__dlr* -dont_use *__edf*}

file mkdir [file dirname $netlist]

# READ
read_liberty -lib $liberty
read_slang $root/rtl/bodsegdac_logic.sv
hierarchy -check -top bodsegdac_logic

# SYNTHESIS
synth -top bodsegdac_logic -flatten
eval dfflibmap -liberty $liberty {*}$dont_use
opt -purge
eval abc -liberty $liberty {*}$dont_use
opt_clean -purge

# CLEAN-UP
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
tee -q -o [file rootname $netlist].stat stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr -nohex -nodec $netlist
