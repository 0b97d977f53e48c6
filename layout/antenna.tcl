#------------------------------------------------------------------------------
# antenna.tcl    Magic antenna check of the comparator layout
#------------------------------------------------------------------------------
load comparator
select top cell

# Magic loads an unreadable file as a new empty cell, which would pass
if {[llength [cellname list children comparator]] == 0} {
    puts "comparator holds no devices"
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
