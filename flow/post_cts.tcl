# Clock tree leaves
# CTS makes every leaf a buf_16 like the root. A buf_4 leaf is 0.02 ns slower into seven
# flip-flops, but it loads the root a quarter as much, so the insertion delay stays the same
# for half the clock power. The leaves are resized here and kept out of later repairs, because
# the repairs upsize them one path at a time.
foreach leaf [get_cells clkbuf_*_f_*] {
  replace_cell $leaf sg13g2_buf_4
  set_dont_touch $leaf
}

estimate_parasitics -placement
repair_timing -setup_margin 0 -hold_margin $::env(HOLD_SLACK_MARGIN)
detailed_placement
