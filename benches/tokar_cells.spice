.include ../cells/tokar_ptat.spice
.include ../cells/tokar_vbe.spice
.include ../cells/tokar_vrm.spice
.include ../cells/tokar_mirror.spice
.include ../cells/tokar_comparator.spice
.include ../cells/tokar_core.spice
.include ../cells/tokar.spice
.include preamp_load.spice
