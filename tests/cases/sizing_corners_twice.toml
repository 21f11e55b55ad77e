# Corner file that names ff_125C_3v60 twice with unequal values

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
temp    = 125

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.3
temp    = 25
