# Test input of tests/test_signoff_standin.tcl: a configuration in the form of
# signoff/jiahold.toml, with its rows in an included file and two planted faults.
include = "tests/cases/signoff_standin/standin.limits.toml"

[library]
cells = ["amp"]

[[bench]]
name = "step"
deck = "step.sp"

[[spec]]
name = "counter"
figure = "count.failures"
max = 0
corners = ["typ"]
reason = "logic bench with no corner of its own"

[[fault]]
name = "halved_gain"
patch = "halved_gain.patch"
fails = "spec:gain"

[[fault]]
name = "stuck_counter"
patch = "stuck_counter.patch"
build = "make counter"
fails = "spec:counter"
