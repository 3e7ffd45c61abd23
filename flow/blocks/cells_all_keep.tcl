# cells_all exists to place and route every cell: no repair step may resize or remove one of them.
# (cells_all_pdn_pre.tcl lifts the mark around the PDN's global connection, which skips marked instances.)
set_dont_touch [get_cells *]
