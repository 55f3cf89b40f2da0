# ota_telescopic: load mirror drawn with fingers

The first cut drew each NMOS load as one device of 16 fingers (W = 8.96, nf = 16) and its bias diode as one finger of the same width (W = 0.56, nf = 1). In simulation the loads sank 17.6 µA each instead of 16 µA, because the kit's model bins on the drawn W and not on W/nf, so the two devices are not the same unit. The loads alone then balanced the tail, the common-mode feedback sat at the end of its range with its trim devices off, and the output common mode fell 180 mV below vcm.

The loads are now 16 copies (m = 16) of the diode's own device, so the ratio holds at every corner. Any ratio that must hold, including the match between the input pair and the bias cell's beta-multiplier device, should be made from identical units in the same way.

The currents in this note come from the `ota1` bench on the schematic at tt.
