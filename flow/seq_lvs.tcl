set kit $::env(KIT)/spice/sky130_fd_sc_hd.spice
set seq $::env(SEQ)
set log $seq/netgen.log

# Both sides take the kit's own cells. netgen reads a file once, so the Verilog side reads it through a
# link of another name.
file delete $log $seq/kit_cells.spice
file link -symbolic $seq/kit_cells.spice $kit

set spice [readnet spice $kit]
readnet spice $seq/ludpulse_seq.sp $spice
set verilog [readnet spice $seq/kit_cells.spice]
readnet verilog $seq/ludpulse_seq_powered.v $verilog

lvs "$spice ludpulse_seq" "$verilog ludpulse_seq" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $log

# VERDICT
set file [open $log]
set text [read $file]
close $file
if {![regexp {Final result: Circuits match uniquely\.} $text]} {
  puts stderr "netgen: ludpulse_seq.sp does not match the Verilog netlist uniquely, see $log"
  exit 1
}
puts "netgen: ludpulse_seq.sp matches the Verilog netlist uniquely"
