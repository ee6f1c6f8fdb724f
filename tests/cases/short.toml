# A transient of 0.8 of a cycle: less than one whole cycle.
base = "sine.toml"
start_cycles = 0.2
end_cycles = 1.0

[expect]
error = "less than one whole cycle"
