# cut-down limits for the datasheet tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "not a cell library"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vref = 1.2 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"
params = { vref = 1.2 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"
params = { vref = 1.2 }

[[spec]]
name = "range_low"
figure = "trim.f_low_ghz"
max = 2.82
unit = "GHz"
about = "Lowest frequency of bands 0 and 15"

[[spec]]
name = "overlap_78_mismatch"
figure = "step78.overlap_pct"
min = 20
unit = "%"
samples = 5
about = "Overlap of bands 7 and 8, mismatch samples"

[[spec]]
name = "kvco_ratio_untrimmed"
figure = "trim.kvco_ratio_untrimmed"
stretch = true
about = "Untrimmed KVCO ratio, printed"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 9
unit = "mA"
corners = ["tt"]
reason = "stated at typical"
about = "Supply current"

[[spec]]
name = "main_tt"
figure = "supply.f_ghz"
min = 2.77
max = 2.97
unit = "GHz"
corners = ["tt"]  # typical alone
about = "Frequency at band 8"

[[spec]]
name = "model_error"
figure = "model.error_max_pct"
max = 0.5
unit = "%"
about = "Model against transistors"
