# pinaccess_empty.toml : sign-off configuration with an empty cells array
[library]
cells = []
lef   = ["views/lef/{cell}.lef"]
