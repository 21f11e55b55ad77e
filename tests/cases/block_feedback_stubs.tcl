# Feedback that Magic saved after writing block A's GDS at commit 88f7d61
box 924 5614 951 5782
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 5193 5614 5220 5782
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 924 3986 951 4154
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 5193 3986 5220 4154
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 924 2358 951 2526
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 5193 2358 5220 2526
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 924 730 951 898
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
box 5193 730 5220 898
feedback add "CIF error in cell caloxa_spine, layer HVI: parent and child disagree on CIF" pale
