# The floorplan step repairs setup before any later step reads the list of unused cells, so the
# list is applied here as well.
set_dont_use $::env(DONT_USE_CELLS)
