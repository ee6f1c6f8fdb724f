# sine.toml with a second harmonic at -33 dBc and a third at -24 dBc at RFOUT.
base = "sine.toml"

[vector]
# 1.8 * 10^(-33/20) and 1.8 * 10^(-24/20)
"v(rfout)" = {h = [[1, 1.8, 0], [2, 0.0402970, 40], [3, 0.1135723, 110]]}

[expect]
pout_dbm = [15.10545, 0.01]         # the fundamental alone
hd2_dbc = [-33.0, 0.01]
hd3_dbc = [-24.0, 0.01]
