# filler cells are placed before detailed routing, so the router works around them,
# and the flow's own fill step after routing finds no empty site
filler_placement $::env(FILL_CELLS)
