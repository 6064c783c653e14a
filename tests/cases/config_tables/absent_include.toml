include = "absent.toml"
