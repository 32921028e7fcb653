# EXTRACTION
# Reads the driver's GDS back, flattens it and extracts its devices and wiring capacitance, as the sign-off does.
set dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $dir
drc off
crashbackups stop
gds read tx_driver.gds
load tx_driver
select top cell
expand
flatten tx_driver_flat
load tx_driver_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tx_driver_magic.spice
quit -noprompt
