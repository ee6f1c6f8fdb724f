# An empty waveform: the raw file holds every vector and no time point.
base = "sine.toml"
raw_points = 0

[expect]
error = "empty waveform"
