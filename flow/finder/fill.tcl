# Fillers go in before detailed routing, so that the router sees them. The stock fill step
# after routing then finds no free site.
filler_placement $::env(FILL_CELLS)
check_placement
