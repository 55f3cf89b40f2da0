# Bridge capacitors re-centred for the drawn core

The first drawn core kept the bridge capacitors at 2.41 pF (four 17.2 um units each). The modulator bench on the extracted core at tt then read a model mean of 0.713 against 0.569 with the schematic's block runs, a layout shift of +0.144, and a transistor mean of 0.711. Two parasitics cause it. The poly bodies, now computed from the drawn sections with the tech file's figures for plain poly, are 102 fF a section where the schematic's estimate was 60 fF. The node between the series and the parallel capacitor (xp, xn) carries about 345 fF in the extraction against 51 fF in the schematic, mostly the series capacitor's bottom plate and the metal 4 and metal 5 tracks that cross the capacitor array. Both add phase lag, so the mean rises.

With that shift the model's mean over the operating range would have run from about 0.39 to above 1. The capacitors were cut to four 15.15 um units (1.85 pF) in the schematic and the layout together. The `mean_range` bench of signoff/crossed.toml (model only, extracted core's block runs) then gives about 0.16 at ff_cold and 0.84 at ss_hot, the two extremes, so the range fits 0.15 to 0.85 with less than 0.01 to spare at each end. The span itself (0.68) is set by the passives' spread and the temperature range. More margin needs the references at 45 and 135 degrees, which lowers the phase slope, and that has not been done.
