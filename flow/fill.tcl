# Fill is placed before detailed routing, so the router's check covers it.
filler_placement $::env(FILL_CELLS)
check_placement
