# Made-up amplifier for the datasheet table tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "Open-loop gain at 1 Hz"

[[spec]]
name = "gain_stretch"
figure = "ac.gain_db"
min = 60
unit = "dB"
stretch = true
about = "Open-loop gain, stretch goal"

[[spec]]
name = "swing"
figure = "ac.swing_mv"
min = 200
max = 400
unit = "mV"
about = "Output swing for |x| <= 0.1 V"

[[spec]]
name = "model_agreement"
figure = "model.error_delta_pct"
max = 1.5
unit = "% FS"
about = "Python model against the transistors"
