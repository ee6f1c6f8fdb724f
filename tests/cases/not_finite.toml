# One sample of RFOUT not a number, halfway through the raw file.
base = "sine.toml"
nan = ["v(rfout)"]

[expect]
error = "not finite"
