# ----------------------------------------------------------------------
# dont_touch.tcl          Freezes the cells and nets of ctrl
# ----------------------------------------------------------------------

set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "ctrl: [llength [get_cells *]] cells and [llength [get_nets *]] nets are dont_touch"
