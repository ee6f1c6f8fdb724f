# sine.toml with the first switch's gate held under VGB: no turn-on, so no vd_on_v and an
# error line; the other figures still print.
base = "sine.toml"

[vector]
"v(x1.g1)" = {dc = 0.4}

[expect]
pout_dbm = [15.10545, 0.01]
error = "0 and 10 gate turn-ons in 10 cycles: no vd_on_v"
