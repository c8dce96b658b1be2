[library]
layout = "build/gds/{cell}.gds"
lef    = ["views/lef/{cell}.lef"]
