# Sign-off configuration whose [spice] options string is not quoted

[spice]
options = gmin=1e-18
