# pinaccess_nocells.toml : sign-off configuration without a cells array
[library]
layout = "build/gds/{cell}.gds"
lef    = ["views/lef/{cell}.lef"]
