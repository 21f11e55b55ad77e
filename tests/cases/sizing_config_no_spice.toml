# Sign-off configuration whose only options key lies outside [spice]

[library]
cells   = ["caloxa__inv_1"]
options = "gmin=1e-18"
