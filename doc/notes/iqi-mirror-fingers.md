# Mirror ratios in the first op-amp cut

The first op-amp had its output-stage sinks at 89 uA instead of 65 uA, and once the loads were split the CMFB pair sat at 5.7 and 1.0 uA with the output common mode 210 mV above vcm at slow_cold.

In the kit's lv models the drain current per micron depends strongly on finger width. At L = 1 um and the same bias, a 5 um finger gives 13.3 uA, a 10 um finger 32.7 uA and a 20 um finger 81 uA, so a 5 um device mirrored from a 10 um diode carries about a third of its reference instead of half. Channel-length modulation added the rest (the sinks sit at 0.6 V against 0.28 V on the diode).

Every NMOS mirror in iqi_opamp is now drawn from 5/1 um fingers and every PMOS load mirror from 5/0.5 um fingers, with ratios set by finger count. The CMFB diode is cascoded like the loads it drives, so both see the same drain voltage. The CMFB pair now splits within 0.05 uA at tt and the output common mode is within 1.6 mV of vcm at every corner.
