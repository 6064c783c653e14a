# Test input of tests/test_signoff_standin.tcl: the rows, one of them out of reach in
# sentences as the locked limits give them, and one with a | in its text.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27
params = {vddd = 1.2}

[[spec]]
name = "gain"
figure = "step.gain_error_pct"
max = 1.0
unit = "%"
about = "gain error |G - 1|, every corner"

[[spec]]
name = "model_match"
figure = "step.model_error_db"
max = 3
unit = "dB"
about = "model against transistors"
out_of_reach = [
  "first attempt, a sentence",
  "second attempt"
]

[[spec]]
name = "range"
figure = "step.range_v"
min = 1.0
unit = "V"
stretch = true
