[gain]
range_db = 30
segments = 6  # or «auto»
lin_err_db = 2

# Designer's split of lin_err_db, held to the sum
[gain.lin_err_split]
ripple_db = 0.5
compression_db = 0.3
corner_copy_db = 0.3
mismatch_db = 0.9

[supply]
vdd_v = 1.2
budget_ua = 10
# ngspice gives xhigh_po no temperature coefficient, and resistor-defined
# currents on silicon can run about 15% above the simulated ones, so the
# worst simulated corner is held below the budget.
worst_corner_ua = 8.5

[output]
load_pf = 2  # per output
common_mode_v = 0.70
bandwidth_min_khz = 20

[area]
limit_um2 = 40000

[area.split]
core_um2 = 16000  # with its load resistors
bias_um2 = 6000  # with the string
segments_um2 = 15000  # every segment together
wta_um2 = 3000
