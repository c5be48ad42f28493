# ------------------------------------------------------------------------------
# datasheet_integrator1.toml    first-integrator configuration for the table tests
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 70
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = 0
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[spec]]
name   = "settle_h"
figure = "int1_settle.settle_pct"
max    = 0.1
unit   = "%"
cell   = "fc_integrator1"
about  = "Settling error, extracted layout"
