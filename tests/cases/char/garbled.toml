# A cell TOML that is not TOML: the characteriser must name this file.
name = "elINV_1
kind = logic
[function
Y = !A
