# fill_1: rails, NWell and pSD only, to close gaps in a row
Omtic.cell('fill_1', 1, &:frame)
