# The five central cells, with conb_1 kept out of the rows by an included file

include = ["tests/cases/masters_tie_off_cell.toml"]

[library]
cells = ["caloxa__tap_1", "caloxa__inv_1", "caloxa__buf_2", "caloxa__clkbuf_4", "caloxa__conb_1"]
