# Put the do-not-touch mark back after the PDN step (see cells_all_keep.tcl).
set_dont_touch [get_cells *]
