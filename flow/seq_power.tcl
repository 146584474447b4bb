# The synthesised netlist leaves every cell's supply pins implicit. They are tied here by name from the
# kit's LEF, VPWR and VPB to vdd and VGND and VNB to vss, so that netgen compares the supplies too.
set kit $::env(KIT)
set seq $::env(SEQ)

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_verilog $seq/ludpulse_seq_synth.v
link_design ludpulse_seq

# SUPPLY PORTS AND PINS
set block [ord::get_db_block]
foreach {name type} {vdd POWER vss GROUND} {
  set net [odb::dbNet_create $block $name]
  $net setSpecial
  $net setSigType $type
  set port [odb::dbBTerm_create $net $name]
  $port setIoType INOUT
  $port setSigType $type
}
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$} -power
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$} -ground
global_connect

set open 0
foreach inst [$block getInsts] {
  foreach pin [$inst getITerms] {
    if {[[$pin getMTerm] getSigType] in {POWER GROUND} && [$pin getNet] eq "NULL"} {
      puts stderr "supply pin [[$pin getMTerm] getName] of [$inst getName] is left unconnected"
      incr open
    }
  }
}
if {$open > 0} {
  exit 1
}

write_verilog -include_pwr_gnd $seq/ludpulse_seq_powered.v
