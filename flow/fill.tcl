#-------------------------------------------------------------------------------
# fill.tcl  Filler cells ahead of detailed routing
#-------------------------------------------------------------------------------
# Placed before the detailed router, the fillers are in its view and come
# out clean. The flow's own fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
