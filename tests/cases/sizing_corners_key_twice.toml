# Corner file that gives temp twice in one corner

[[corner]]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
temp    = 125
temp    = 27
