# ota_telescopic: common-mode loop margin with the poly bodies

With the core extracted and the poly bodies added, `stability_int1` read a common-mode phase margin of 39.3 deg at ff_cold and 39.8 deg at ff_hot (pm_cm1 needs 45), against 58 deg on the schematic. Taking the bodies out of the extracted netlist brought ff_cold back to 53 deg, so the bodies were the cause. The sense resistors (2 Mohm of res_high_po each, drawn as 20 segments) carry about 0.3 pF of distributed body capacitance, which outweighed the 0.2 pF bypass capacitors across them and delayed the sensed common mode.

Each bypass capacitor is now four 10 um MIM units (0.8 pF), in a 2 x 4 common-centroid array with a ring of dummies. The same bench on the extracted core read 54.6 deg at ff_cold and 58.6 to 63.3 deg at the other corners, and after the bridge capacitors were re-centred the clean-clone CI run of 2026-12-20 reads 52.0 deg at ff_cold and up to 60.5 deg elsewhere. The differential margin stays above 80 deg.
