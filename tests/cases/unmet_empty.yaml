# an empty list of unmet figures: make release would tag
rows: []
