# The five central cells in another order, with a trailing comma

[library]
cells = ["caloxa__conb_1", "caloxa__clkbuf_4", "caloxa__tap_1", "caloxa__buf_2", "caloxa__inv_1",]
