# Clock tree inverters
# CTS builds the tree from buffers, a buf_16 root and eight leaves of six or seven flip-flops.
# Each is swapped in place for an inverter, an inv_16 root and inv_4 leaves, so the tree keeps
# its polarity with half the stages. The buffer tree's insertion delay (0.31 ns at the slow
# Liberty) left no room for the outputs. An inv_8 root with inv_2 leaves still missed the fast
# corner's 0.25 ns clock-to-output by 18 ps, and the larger inverters bring it within 0.25 ns for
# 0.04 mW more. The root puts 43.5 fF on CK, which the clock receiver drives. The inverters are kept
# out of later repairs, because the repairs upsize leaves one path at a time.
set block [ord::get_db_block]
foreach buffer [get_cells clkbuf_*] {
  set name [get_name $buffer]
  set old [$block findInst $name]
  set input [[$old findITerm A] getNet]
  set output [[$old findITerm X] getNet]
  set location [$old getLocation]
  set size [expr { $name == "clkbuf_0_CK" ? 16 : 4 }]
  odb::dbInst_destroy $old
  set new [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_inv_$size] $name]
  [$new findITerm A] connect $input
  [$new findITerm Y] connect $output
  $new setLocation {*}$location
  $new setPlacementStatus PLACED
  set_dont_touch [get_cells $name]
}

estimate_parasitics -placement
repair_timing -setup_margin 0 -hold_margin $::env(HOLD_SLACK_MARGIN)
detailed_placement
