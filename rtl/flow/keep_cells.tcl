# Hold the hand-sized switch drivers and the PGA's delay chain against resizing, buffering and removal
set kept [get_cells {*_drive lead_delay*}]
set_dont_touch $kept
puts "kept [llength $kept] cells as drawn"
