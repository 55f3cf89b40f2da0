# Resolution: the first OTA's tail-current noise

The first way of reading the tail current's noise took the voltage noise of the pair's common-source
node from a .noise run and multiplied it by the node's admittance (gm + gmbs + gds of the pair and gds
of the tail device). In a run of the noise spectra at tt with both readings side by side (schematic
.noise, outside CI) it gave 190 ppm/sqrt(Hz) of dI/I at 1 Hz from the bias cell, six times the direct
figure. The bias also sets the cascode and common-mode devices of the OTA from the same ib node,
and the output common mode that they move reaches the tail node through the pair's output conductance,
so the node's voltage carried noise that the tail device never delivers.

The noise spectra now read the current itself: the bench builds a run-time copy of the schematic's
ota_telescopic with a 0 V source in the tail device's drain and a current-controlled voltage source
across it, and takes that voltage as the .noise output. The bias cell's share at 1 Hz is
30.7 ppm/sqrt(Hz) at tt (`tail_bias_1hz_ppm`), and its line in the resolution is 1.34 mK (resolution
bench in the clean-clone run, schematic .noise with the extracted core's model). The schematic itself
is not changed.
