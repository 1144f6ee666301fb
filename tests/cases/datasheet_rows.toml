# A tiny sign-off configuration for the datasheet generator's parsing test (tests/test_datasheet.py):
# two corners and four rows of the four kinds the generator reads (a plain row at every corner, a row
# with both limits, a sampled row at the typical corner, a row at one corner with its own parameters).

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "gain"
figure = "zt.zt_db"
min = 106
unit = "dBOhm"
about = "Transimpedance at 149.3 MHz"

[[spec]]
name = "phase"
figure = "zt.zt_phase_deg"
min = -20
max = 20
unit = "deg"
about = "Transimpedance phase at 149.3 MHz"

[[spec]]
name = "gain_mismatch"
figure = "zt.zt_db"
min = 106
samples = 3
unit = "dBOhm"
about = "Transimpedance, every sample of a fixed-seed mismatch run"

[[spec]]
name = "headroom_hot_low"
figure = "headroom.vds_margin_mv"
min = 50
unit = "mV"
corners = ["ss_hot"]
at = {temp = 85, vdd = 1.08}
about = "Least Vds - Vdsat at 85 C and 1.08 V"
