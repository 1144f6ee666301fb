# A sign-off configuration for the datasheet generator's reading of the amplitude loop
# (tests/test_datasheet.py): the five corners, the model and alc benches, and the rows that
# ALC_FIGURES names (at Rx 140 kOhm, and with the suffix _400k at 400 kOhm) beside the model's
# start-state row at 400 kOhm. The corners' conditions are placeholders; only their names are read.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot_lowrc"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ss_cold_highrc"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_cold_highrc"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "ff_cold_lowrc"
process = "ff"
vdd = 1.32
temp = -40

[[bench]]
name = "model"
command = "python3 -m model.bench"

[[bench]]
name = "alc"
command = "python3 -m model.alc_bench"

[[spec]]
name = "startup_margin_400k_all"
figure = "alc.startup_margin_400k_all"
min = 1.3
about = "Model: start-up margin of the start state with Rx = 400 kOhm, at every corner"

[[spec]]
name = "alc_compression"
figure = "alc.compression_db"
min = -1
max = 1
unit = "dB"
about = "Amplitude loop, Rx 140 kOhm: fundamental gain at the set amplitude over the small-signal gain"

[[spec]]
name = "alc_compression_400k"
figure = "alc.compression_db_400k"
min = -1
max = 1
unit = "dB"
about = "Amplitude loop, Rx 400 kOhm: fundamental gain at the set amplitude over the small-signal gain"

[[spec]]
name = "alc_pm"
figure = "alc.pm_deg"
min = 45
unit = "deg"
about = "Amplitude loop, Rx 140 kOhm: phase margin of the envelope loop"

[[spec]]
name = "alc_pm_400k"
figure = "alc.pm_deg_400k"
min = 45
unit = "deg"
about = "Amplitude loop, Rx 400 kOhm: phase margin of the envelope loop"

[[spec]]
name = "alc_fc"
figure = "alc.fc_khz"
min = 1
max = 5
unit = "kHz"
about = "Amplitude loop, Rx 140 kOhm: crossover of the envelope loop"

[[spec]]
name = "alc_fc_400k"
figure = "alc.fc_khz_400k"
min = 1
max = 5
unit = "kHz"
about = "Amplitude loop, Rx 400 kOhm: crossover of the envelope loop"

[[spec]]
name = "alc_ripple"
figure = "alc.ripple_pct"
max = 0.1
unit = "%"
about = "Amplitude loop, Rx 140 kOhm: |Z_T| moved by the 2 f0 ripple on VCTL"

[[spec]]
name = "alc_ripple_400k"
figure = "alc.ripple_pct_400k"
max = 0.1
unit = "%"
about = "Amplitude loop, Rx 400 kOhm: |Z_T| moved by the 2 f0 ripple on VCTL"

[[spec]]
name = "alc_overshoot"
figure = "alc.overshoot_pct"
max = 20
unit = "%"
about = "Amplitude loop, Rx 140 kOhm: overshoot of the amplitude from a resonator at rest"

[[spec]]
name = "alc_overshoot_400k"
figure = "alc.overshoot_pct_400k"
max = 20
unit = "%"
about = "Amplitude loop, Rx 400 kOhm: overshoot of the amplitude from a resonator at rest"

[[spec]]
name = "alc_settle_400k"
figure = "alc.settle_us_400k"
max = 1000
unit = "us"
about = "Amplitude loop, Rx 400 kOhm: settling of the amplitude within +-5 % from a resonator at rest"

[[spec]]
name = "alc_settle"
figure = "alc.settle_us"
max = 1000
unit = "us"
about = "Amplitude loop, Rx 140 kOhm: settling of the amplitude within 5 % from a resonator at rest"
