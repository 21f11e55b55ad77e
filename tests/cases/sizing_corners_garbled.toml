# Corner file whose vdd carries a unit

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6V
temp    = 125
