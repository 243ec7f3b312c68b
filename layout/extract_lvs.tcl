# ---- Magic extraction of the core's GDS for LVS: flat, ports in the top cell ---------------------
gds read $env(GDS)
load fratail_core
select top cell
extract path $env(EXTDIR)
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p $env(EXTDIR) -o $env(EXTDIR)/fratail_core.spice
quit -noprompt
