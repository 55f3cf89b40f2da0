# Bridge capacitance re-centred for the parasitics

With the bridge capacitors at 2.65 pF (W = L = 36.4 um), the value for f0 = 500 kHz with 120 kohm and
no parasitics, the first run of the modulator bench at tt (schematic) gave a bitstream mean of 0.60 over the counted 128
decisions. The estimated body capacitance of the poly (60 fF a section) and the series capacitor's bottom
plate add phase lag, and the loading by the virtual ground adds more. The model, at the same values,
moves the mean by about 0.35 per pF of bridge capacitance. The four capacitors were cut to W = L = 34.6 um
(2.41 pF) to bring the mean at tt back near 0.5, which keeps the most range for the corners.
