# The five central cells in the order of signoff/central.toml

[library]
cells = ["caloxa__tap_1", "caloxa__inv_1", "caloxa__buf_2", "caloxa__clkbuf_4", "caloxa__conb_1"]
