# Corner file whose corner has no temperature

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
