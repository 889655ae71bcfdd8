# yosys -c scripts/seq_spice.tcl -- NETLIST CELLS SPICE TOP PORT...
yosys -import
lassign $argv netlist cells spice top
set ports [lrange $argv 4 end]
file delete -force $spice

read_verilog -lib $cells
read_verilog $netlist
hierarchy -check -top $top

# the kit's spice models lack the tie cell's resistor
select -assert-none t:sky130_fd_sc_hd__conb_1
select -assert-none t:$* p:*

# aliases merged, buses split, so the nodes read as in seq.v
splitnets -ports
opt_clean -purge

# bus bits become plain names (TRIM[0] is TRIM0), so that no bracket reaches the decks
set listed {}
foreach line [split [yosys tee -q -s result.string portlist $top] "\n"] {
    if {[llength $line] != 3} { continue }
    set name [lindex $line 2]
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> bus bit]} {
        yosys cd $top
        yosys rename "\\$name" $bus$bit
        yosys cd ..
        set name $bus$bit
    }
    lappend listed $name
}
if {$listed ne $ports} {
    error "ports of $top ($listed) differ from $ports"
}

# every cell on the two rails
yosys cd $top
add -inout VDDD 1
add -inout VSS 1
foreach cell [yosys tee -q -s result.string select -list t:*] {
    set name [lindex [split $cell /] end]
    connect -port $name VGND VSS
    connect -port $name VNB VSS
    connect -port $name VPB VDDD
    connect -port $name VPWR VDDD
}
yosys cd ..

# write_spice puts a module marked top at the top level, with no .subckt around it
setattr -mod -unset top $top
write_spice -pos VDDD -neg VSS $spice

# write_spice names a pin left open _NC0, _NC1 and so on
set handle [open $spice]
set written [read $handle]
close $handle
foreach line [split $written "\n"] {
    if {[regexp {\m_NC\d+\M} $line]} {
        file delete $spice
        error "unconnected pin: $line"
    }
    if {[string match V* $line]} {
        file delete $spice
        error "ports joined by a jumper: $line"
    }
}
