# Sign-off configuration whose [spice] options set no gmin

[spice]
options = "reltol=1e-4"
