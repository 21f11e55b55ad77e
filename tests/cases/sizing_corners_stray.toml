# Corner file with a line that is neither header nor key

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
temp    = 125
leakage corner
