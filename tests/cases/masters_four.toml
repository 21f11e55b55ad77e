# The central cells without conb_1

[library]
cells = ["caloxa__tap_1", "caloxa__inv_1", "caloxa__buf_2", "caloxa__clkbuf_4"]
