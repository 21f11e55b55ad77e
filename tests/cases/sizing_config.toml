# Sign-off configuration with a [spice] table among others

include = "signoff/central.limits.toml"

[library]
cells   = ["caloxa__tap_1", "caloxa__inv_1"]
options = "not the spice options"

[spice]
options = "gmin=1e-18 reltol=1e-4"

[[spec]]
cell = "caloxa__inv_1"
