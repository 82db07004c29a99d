* netlists of a bench, as signoff lists them
.include "cell_storage.spice"
