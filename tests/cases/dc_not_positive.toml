# VDDPA's source takes current in (its DC power negative).
base = "sine.toml"

[vector]
"i(vvpa)" = {dc = 0.060}

[expect]
error = "not positive"
