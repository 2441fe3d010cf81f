# Column slice layout

drc off
set layout_folder [file dirname [info script]]
source [file join $layout_folder cell.tcl]
source [file join $layout_folder slice.tcl]

# Size the sense amplifier input pair, one variable per device
set latch_width_left 2.0
set latch_width_right 2.0

# Draw the slice
slice_draw

# Write the layout
load column_slice
select top cell
gds write build/layout/column_slice.gds
quit -noprompt
