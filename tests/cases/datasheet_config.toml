# Corners and rows of the typed run in datasheet_run.txt
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "quiescent_current"
figure = "iq.iq_ua"
max = 50
about = "supply current at zero load, taken from a transient"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
max = -25
about = "supply rejection at 100 kHz and 10 mA, 0 and 100 pF"

[[spec]]
name = "core_area"
figure = "core.area_um2"
stretch = true
