yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $root/build/logic/bodsegdac_logic.v

# Delay, probe, tristate and low-power cells are kept out because the code path has no use for them.
set dont_use {-dont_use *__probe* -dont_use *__lpflow* -dont_use *__dly* -dont_use *__clkdly* -dont_use *__einv* -dont_use *__ebuf* -dont_use *__sdf* -dont_use *__sdl* -dont_use *__dlx* -dont_use *__dlr* -dont_use *__edf*}

file mkdir [file dirname $netlist]

# READ
read_slang $root/rtl/bodsegdac_logic.sv
hierarchy -check -top bodsegdac_logic

# PORT ORDER
# read_slang numbers the ports with Yosys's own names (CLK, EN) ahead of the others, so they are
# numbered again in the order of the RTL's port list, which the SPICE subcircuit takes.
proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

if {![regexp {module\s+bodsegdac_logic\s*\(([^;]*)\);} [slurp $root/rtl/bodsegdac_logic.sv] -> header]} {
    error "no port list for bodsegdac_logic in the RTL"
}
set ports {}
foreach line [split [regsub -all {//[^\n]*} $header {}] \n] {
    if {[regexp {(\w+)\s*,?\s*$} $line -> name]} {
        lappend ports $name
    }
}

set rtlil [file rootname $netlist]_read.il
write_rtlil $rtlil
set numbered 0
set lines {}
foreach line [split [slurp $rtlil] \n] {
    if {[regexp {^(\s*wire .*\m(?:input|output|inout)) \d+ \\(\S+)$} $line -> head name]} {
        set position [lsearch -exact $ports $name]
        if {$position < 0} {
            error "port $name is not in the RTL's port list"
        }
        set line "$head [expr {$position + 1}] \\$name"
        incr numbered
    }
    lappend lines $line
}
if {$numbered != [llength $ports]} {
    error "$numbered ports renumbered, the RTL lists [llength $ports]"
}
set stream [open $rtlil w]
puts -nonewline $stream [join $lines \n]
close $stream
design -reset
read_rtlil $rtlil
read_liberty -lib $liberty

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
