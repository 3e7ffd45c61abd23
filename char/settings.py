"""Every setting that shapes a characterised number, in one file.

char/bench.py, char/characterise.py and char/liberty.py read these and nothing else: no environment
variable changes a number. Every value here is an input of every cell group's key (char/keys.py): a
corner's entry of CORNERS enters the keys of that corner (and, for the limit corner, of every corner),
every other upper-case name the keys of all. Editing a value makes `make` re-characterise what it
reaches; a comment changes nothing. docs/characterisation.md says what each value is and how it was
chosen.
"""

# name: (cornerMOSlv.lib section, VDD in V, temperature in C)
CORNERS = {
    "typ_1p20V_25C": ("mos_tt", 1.20, 25),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125),
    "fast_1p32V_m40C": ("mos_ff", 1.32, -40),
}
# The corner every output's max_capacitance is read at (the slowest); the same number in every file.
LIMIT_CORNER = "slow_1p08V_125C"

# Table indices: the kit Liberty's 7x7 (input slew 20-80 % in ns, output load in pF).
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
T0 = 0.5e-9     # first input edge starts here (s)
HALF = 25e-9    # second input edge starts at T0 + HALF; simulation ends at T0 + 2 * HALF

# Reference mode: the benches before the speed-up of docs/characterisation.md ("Run time and accuracy") (7 copies a deck, trtol 7, reltol 1e-4, 200 ps
# maximum step, PWL breakpoints around each ramp, .meas integ charges), about 3.5x slower; kept to
# re-check accuracy. Set True here (every key changes) for such a measurement.
REFERENCE = False
# Tolerances of the characterisation decks (bench.timing_options(); the header keeps reltol 1e-4 for the
# functional check). reltol is the Newton tolerance and, times trtol, the truncation-error bound that
# sets the time step; reltol 1e-3 with trtol 0.05 (product 5e-5) needs fewer Newton iterations per step
# than reltol 1e-4 with trtol 0.3 at the same accuracy (docs/characterisation.md). abstol (1 pA) and
# vntol (1 uV) stay at ngspice's defaults.
RELTOL = 1e-4 if REFERENCE else 1e-3
TRTOL = 7 if REFERENCE else 0.05   # reference mode writes no trtol line: ngspice's 7 applies
TSTEP = 200e-12 if REFERENCE else 1e-9  # .tran step = maximum step (s)
# Reference mode only: PWL breakpoints hold the step to RAMP_DT during the ramps (or ramp/RAMP_PTS on
# slower ramps) and to 1-5 ps for 200 ps after them.
RAMP_PTS = 100 if REFERENCE else 1
RAMP_DT = 2.5e-12 if REFERENCE else 1
POST_BREAKS = REFERENCE
EXTRA_OPTIONS = ""   # further .option words for measurements (e.g. "acct": step statistics in the logs)
QGAIN = 1e3          # gain of the charge meters (v(q) = QGAIN * charge)
# Slew rows per deck: 7 (one deck per arc and side state) for the sequential decks; 1 in reference mode.
ROWS_PER_DECK = 1 if REFERENCE else 7
LEAK_PER_DECK = 16   # input states per leakage deck (AND8_X1 has 256: its leakage is split over the cores)
LEAK_FLOOR_PW = 1e-3  # least leakage of a cell with devices (1 fW): below it, it is not connected as it should be

# Liberty: measured numbers with SIG significant digits, trailing zeros kept.
SIG = 4
