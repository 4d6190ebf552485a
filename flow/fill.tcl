# fill ahead of the router, so that it routes around the fillers' metal
filler_placement $::env(FILL_CELLS)
