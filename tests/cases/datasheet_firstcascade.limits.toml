# ------------------------------------------------------------------------------
# datasheet_firstcascade.limits.toml    corners and rows for the table tests
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

# ==============================================================================
# Corners
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = 0
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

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

# ==============================================================================
# Rows
# ==============================================================================

[[spec]]
name   = "sndr_h"
figure = "model.sndr_h_db"
min    = 78
unit   = "dB"
about  = "SNDR, mode H, model"

[[spec]]
name   = "noise_h"
figure = "noise_h.noise_uv"
max    = 16
unit   = "uV"
at     = { temp = 70 }
about  = "Input-referred noise, mode H"

[[spec]]
name    = "power_h"
figure  = "mod_h.power_uw"
max     = 500
unit    = "uW"
corners = ["tt"]
reason  = "typical corner only"
about   = "Power, mode H"

[[spec]]
name    = "sndr_h_mismatch"
figure  = "model.sndr_h_db"
min     = 78
unit    = "dB"
samples = 8
about   = "SNDR, mode H, model, mismatch samples"

[[spec]]
name    = "sndr_h_stretch"
figure  = "model.sndr_h_db"
min     = 84
unit    = "dB"
stretch = true
about   = "SNDR, mode H, model, stretch"
