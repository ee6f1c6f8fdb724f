# An output coil named on the command line that the raw file lacks.
base = "sine.toml"
drop = ["@r.x1.xlb.rdc[p]"]

[expect]
error = "@r.x1.xlb.rdc[p]"
