* an include of a missing file
.include "nokit_cells.spice"
