# A [[cell]] table alone, which keeps conb_1 out of the rows

[[cell]]
name = "caloxa__conb_1"
row  = false
