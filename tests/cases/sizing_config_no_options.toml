# Sign-off configuration with a [spice] table but no options key

[library]
cells = ["caloxa__inv_1"]

[spice]
simulator = "ngspice"
