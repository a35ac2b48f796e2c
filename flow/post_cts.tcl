# ==================================================================================================
# post_cts.tcl: plain names for the clock tree of a bus port
# ==================================================================================================
# The tree builder names its buffers and nets after the clock net (clkbuf_0_hit[0]). Such names
# come back from 6_final.spef escaped and miss their instances in OpenSTA, which leaves the hit
# trees without parasitics, so their brackets become underscores here.
set block   [ord::get_db_block]
set renamed 0

foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regexp {^clk.*[][]} $name]} {
    $inst rename [string map {[ _ ] _} $name]
    incr renamed
  }
}

foreach net [$block getNets] {
  set name [$net getName]
  if {[regexp {^clk.*[][]} $name] && [llength [$net getBTerms]] == 0} {
    $net rename [string map {[ _ ] _} $name]
    incr renamed
  }
}

puts "post_cts: $renamed clock tree names without brackets"
