set cell biquad3
if {[info exists env(LAYOUT_CELL)]} { set cell $env(LAYOUT_CELL) }
set ports [dict get {
    biquad3 {inp inn outp outn otap otan code0 code1 code2 code3 code4 vcm ibias vdd vss}
    ota {inp inn outp outn senp senn vcm ibias vdd vss}
} $cell]

# run from an empty folder: with extract path elsewhere ext2spice writes nothing
drc off
crashbackups stop
gds read ../$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${cell}_flat.spice

# rename the flattened subcircuit and check its ports against the schematic's
set in [open ${cell}_flat.spice]
set lines [split [read $in] \n]
close $in
set first [lsearch -regexp $lines {^\.subckt }]
set last $first
while {[string match "+*" [lindex $lines $last+1]]} { incr last }
set found [lrange [regexp -all -inline {[^\s+]+} [join [lrange $lines $first $last]]] 2 end]
if {[lsort $found] ne [lsort $ports]} {
    puts stderr "extract: ${cell}_flat has the ports $found"
    exit 1
}
set lines [lreplace $lines $first $last ".subckt $cell $ports"]
set text [regsub -line {^\.ends.*$} [join $lines \n] ".ends $cell"]
set out [open ../$cell.spice w]
puts -nonewline $out $text
close $out
quit -noprompt
