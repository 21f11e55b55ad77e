# One HVI stub and one entry of another kind
box 924 5614 951 5782
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 100 200 300 400
feedback add "CIF error in cell caloxa_spine, layer NSDM: parent and child disagree on CIF" pale
