# The five central cells, with conb_1 kept out of the rows

[library]
cells = ["caloxa__tap_1", "caloxa__inv_1", "caloxa__buf_2", "caloxa__clkbuf_4", "caloxa__conb_1"]

[[cell]]
name = "caloxa__tap_1"
row  = true

[[cell]]
name = "caloxa__conb_1"
row  = false
