# Magic 8.3 extraction script of shiver.magic_pex (a template: extract() fills in the
# @-delimited fields and runs it with the kit's magicrc; see that module's docstring).
# It reads the GDS, flattens the top cell into a copy (a hierarchical ext2spice splits
# nets the metal joins: C's block gave two VSS nets), extracts devices and capacitance
# (ground and coupling) and writes one flat SPICE subcircuit.  The last line it prints,
# "shiver-magic: done", tells extract() the whole script ran.
gds read {@GDS@}
if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} {
    error "shiver-magic: no cell @TOP@ in @GDS@"
}
load {@TOP@}
select top cell
flatten {@TOP@_flat}
load {@TOP@_flat}
select top cell
extract path {@DIR@}
extract all
@RES@
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {@OUT@}
puts "shiver-magic: done"
quit -noprompt
