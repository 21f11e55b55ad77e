# Corner file with a misspelt temperature key

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
temp    = 125
tmep    = 27
