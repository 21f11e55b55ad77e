# Corner file with a half-closed table header

[[corner]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
temp    = 125
