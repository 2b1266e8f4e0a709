# fill_2: rails, NWell and pSD only, to close gaps in a row
Omtic.cell('fill_2', 2, &:frame)
