# extract_merged.tcl CELL: Magic's extraction of a drawn cell, finger sets merged
crashbackups stop
drc off
set cell [lindex $argv end]
set gds build/layout/$cell.gds
if {![file readable build/xschem/$cell.spice]} { puts stderr "extract_merged: no build/xschem/$cell.spice"; quit -noprompt }
set out build/layout/$cell.merged.spice
if {![file readable $gds]} { puts stderr "extract_merged: no $gds"; quit -noprompt }
# the schematic's port order (the labels name the nets)
set f [open build/xschem/$cell.spice]; set sch [read $f]; close $f
if {![regexp -line "^\\.subckt $cell (\[^\n\]*)$" $sch -> ports]} {
    puts stderr "extract_merged: no .subckt $cell in build/xschem/$cell.spice"; quit -noprompt
}
file delete -force $out
file mkdir build/layout/extract-$cell
cd build/layout/extract-$cell
gds read ../[file tail $gds]
if {[cellname list exists $cell] eq 0} { puts stderr "extract_merged: no cell $cell in $gds"; quit -noprompt }
load $cell
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o raw.spice
set f [open raw.spice]; set text [read $f]; close $f
set lines {}
set merged 0; set dropped 0
foreach line [split [string map {"\n+" ""} $text] \n] {
    if {[regexp "^\\.subckt $cell" $line]} { set line ".subckt $cell $ports" }
    # dummies: drain, gate and source on one net
    if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__[np]fet} $line -> d g s] && $d eq $g && $g eq $s} {
        incr dropped; continue
    }
    # The kit draws one mismatch sample an instance and does not scale it by M: M=k becomes
    # W times k with nf=k, the schematic's device, one draw with the sigma of the whole area.
    if {[regexp {^(.*) w=([0-9.]+) l=([0-9.]+) M=([0-9]+)$} $line -> head w l m]} {
        # Magic's M copies each carry the junction areas and perimeters written: their sums
        set words {}
        foreach word $head {
            if {[regexp {^(ad|as|pd|ps)=([0-9.eE+-]+)$} $word -> key value]} {
                set word "$key=[expr {$value * $m}]"
            }
            lappend words $word
        }
        set line "[join $words] w=[expr {$w * $m}] l=$l nf=$m"
        incr merged
    } elseif {[regexp { M=} $line]} {
        puts stderr "extract_merged: a multiplier that is not a whole finger count: $line"
        cd ../../..; quit -noprompt
    }
    lappend lines $line
}
cd ../../..
set f [open $out w]
puts $f "* $cell: extracted from $gds by scripts/extract_merged.tcl ($merged finger sets merged, $dropped shorted dummies dropped)"
puts $f [join $lines \n]
close $f
puts "extract_merged: wrote $out"
quit -noprompt
