* the spacing bench follows includes
.include "spacing_cells.spice"
