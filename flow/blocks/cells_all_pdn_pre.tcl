# Global connection skips instances marked do-not-touch: lift the mark for the PDN step.
unset_dont_touch [get_cells *]
