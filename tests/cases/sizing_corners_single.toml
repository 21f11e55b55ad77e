# Corner file with a plain [corner] table instead of [[corner]]

[corner]
name    = "ff_125C_3v60"
process = "ff"
vdd     = 3.6
temp    = 125
