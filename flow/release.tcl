# Release of the hand-placed cells

# Free the kept cells while the grid is built, because global_connect skips
# a dont_touch instance and would leave its supply pins open. keep.tcl marks
# them again after the grid.
unset_dont_touch [get_cells {clock_gate busy_gate bias_gate}]
