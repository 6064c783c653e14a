# Small configuration for tests/test_config_tables.tcl: an include array across lines, a
# comment between array elements, an inline table, an escaped string, and an include after
# a table header, which is not followed (not_followed.toml does not exist).
include = ["part.toml",
  # the second part
  "second.toml"]

[[corner]]
name = "typ"
vdd = 1.2
params = {vddd = 1.2}

[[spec]]
id = "gain"
max = 0.5   # percent
about = "gain \"error\" at typ"
fails = [
  "a",
  # between elements
  "b"
]

[block]
include = "not_followed.toml"

[[corner]]
name = "slow"
