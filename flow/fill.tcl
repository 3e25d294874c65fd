# Fillers (no decaps) before detailed routing, so that routes are drawn around them
filler_placement $::env(FILL_CELLS)
check_placement
