.include ../cells/tokar.spice
.include preamp_load.spice
