# VDDPA's current left out of the raw file.
base = "sine.toml"
drop = ["i(vvpa)"]

[expect]
error = "i(vvpa)"
