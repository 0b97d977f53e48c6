#------------------------------------------------------------------------------
# antenna.tcl    Magic antenna check of one drawn cell
#------------------------------------------------------------------------------
# The cell's name comes from ANTENNA_CELL, its .mag files from the folder that
# Magic starts in
set cell $::env(ANTENNA_CELL)
load $cell
select top cell

# Magic loads an unreadable file as a new empty cell, which would pass
if {[llength [cellname list children $cell]] == 0} {
    puts "$cell holds no devices"
    quit -noprompt
}

extract do local
extract all

# Extraction warnings land in the same feedback list; they are cleared so that
# the count holds antenna errors alone (LVS judges the extraction).
feedback clear

# debug writes each violation's gate, layer and ratio to the log
antennacheck debug
antennacheck
puts "antenna violations = [feedback count]"

quit -noprompt
