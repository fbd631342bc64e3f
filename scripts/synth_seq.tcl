if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
    error "cannot read liberty $liberty"
}
set top kisbal_seq
set tie sky130_fd_sc_hd__conb_1
set output_dir build/seq
file mkdir $output_dir

proc selected_cells {selection} {
    set listing $::output_dir/selection.txt
    yosys tee -q -o $listing select -list {*}$selection
    set handle [open $listing]
    set cells [split [string trim [read $handle]] "\n"]
    close $handle
    file delete $listing
    return [lsearch -all -inline -not $cells {}]
}

# read
yosys read_liberty -lib $liberty
yosys read_slang rtl/$top.sv --top $top

# generic synthesis
yosys synth -top $top -flatten

# technology mapping
# lpflow cells belong to the power-gating flow, and the multi-output adders
# can leave an output pin off the instance, which the SPICE netlister rejects
set dont_use {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__fa* sky130_fd_sc_hd__ha_*} {
    lappend dont_use -dont_use $pattern
}
yosys dfflibmap {*}$dont_use -liberty $liberty
yosys abc {*}$dont_use -liberty $liberty

# tie cells
# hilomap connects only the used output of conb_1, so the spare output gets
# a dangling wire of its own to give every instance its full pin list
yosys hilomap -singleton -hicell $tie HI
yosys setattr -set spare_pin {"LO"} t:$tie
yosys hilomap -singleton -locell $tie LO
yosys setattr -set spare_pin {"HI"} t:$tie a:spare_pin %d
yosys cd $top
set index 0
foreach pin {LO HI} {
    foreach cell [selected_cells "t:$tie a:spare_pin=$pin %i"] {
        set wire tie_spare_$index
        incr index
        yosys add -wire $wire 1
        yosys connect -port [lindex [split $cell /] end] $pin $wire
    }
}
yosys cd
yosys setattr -unset spare_pin t:$tie
yosys opt_clean -purge

# report and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $output_dir/$top.v
