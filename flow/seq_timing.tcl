# LIBRARIES AND LAYOUT
define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)

# CONSTRAINTS
# The SPEF is read again after the SDC, because a load set after it is otherwise timed wrongly.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

# WORST SLACK OVER BOTH CORNERS
foreach {side name} {max setup min hold} {
  set worst {}
  foreach corner {slow fast} {
    set slack [worst_slack -corner $corner -$side]
    if {abs($slack) > 1e3} { error "no constrained $name path at the $corner corner" }
    puts "${name}_${corner}_ns = [format %.4f $slack]"
    if {$worst eq {} || $slack < $worst} { set worst $slack }
  }
  puts "${name}_slack_ns = [format %.4f $worst]"
}
