# Fillers before detailed routing
#
# Placed before the router runs, the fillers are routed around and come out
# clean; the stock step after routing then finds no gap left.

filler_placement $::env(FILL_CELLS)
check_placement
