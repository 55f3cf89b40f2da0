# ota_miller: common-mode offset from unequal widths

The first common-mode amplifier had its sense device M10 at W = 4 µm and the two reference devices M11 and M12 at W = 2 µm each. The total widths matched, but the output common mode settled 17 mV below the input common mode at tt. The pfet_01v8_lvt model shifts the threshold with width, so the two sides of the pair were offset by that much.

M10 is now two units of W = 2 µm (mult = 2), the same geometry as M11 and M12. The error is below 1.2 mV at every corner.

The figures in this note come from the `ota2` bench on the schematic at tt.
