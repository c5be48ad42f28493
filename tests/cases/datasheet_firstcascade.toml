# ------------------------------------------------------------------------------
# datasheet_firstcascade.toml    configuration for the table tests
# ------------------------------------------------------------------------------

include = "tests/cases/datasheet_firstcascade.limits.toml"

[[spec]]
name   = "interstage_gain"
figure = "mod_h.interstage_gain"
min    = 0.97
max    = 1.03
unit   = ""
about  = "Stage-2 Y1 weight over its Y2 weight"

[[spec]]
name    = "logic_setup"
figure  = "logic_flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "timed by the flow script"
about   = "Worst setup slack"

[[spec]]
name      = "comp_offset"
figure    = "comparator_offset.offset_mv"
max       = 30
unit      = "mV"
samples   = 30
statistic = "3sigma"
about     = "Comparator offset"

[[spec]]
name   = "gain_ota1"
figure = "ota1_ac.dc_gain_db"
min    = 70
unit   = "dB"
about  = "OTA1 DC gain"

[[spec]]
name   = "pm_ota1_l"
figure = "ota1_ac.pm_deg"
min    = 55
unit   = "deg"
at     = { modeh = 0 }
about  = "OTA1 phase margin, mode L"

# in the configuration but in no table group
[[spec]]
name   = "spare_margin"
figure = "ota1_ac.spare"
min    = 1
unit   = "V"
about  = "Spare margin"
