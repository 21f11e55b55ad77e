# A line that is neither a box nor an entry
box 924 5614 951 5782
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
feedback count
