# An entry with no box before it
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
