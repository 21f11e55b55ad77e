# A [library] table with a tap but no cells

[library]
tap = "caloxa__tap_1"
