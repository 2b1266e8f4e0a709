# fill_4: rails, NWell and pSD only, to close gaps in a row
Omtic.cell('fill_4', 4, &:frame)
