# pinaccess_unquoted.toml : sign-off configuration with a bare cell name
[library]
cells = ["ogsp_pg_1", ogsp_cm2_1]
lef   = ["views/lef/{cell}.lef"]
