# cml_buf design failures

## Gain of 1.7 with the LA pair density

With the pair at the LA current density (gm/Id near 12) and three load units in parallel (250 ohm), the gain read 1.73 at tt in `benches/blocks/cml_buf.sp`. A gain of 0.9 with a drop of at least 0.2 V would need gm/Id near 2.4 and a V_GS that the LA output common mode cannot give at ss_cold.

We split the load. Six units in parallel (125 ohm) set the differential gain, and a shared resistor of three units in parallel from vdd carries the whole tail current and sets the output common mode. The gain is now 0.79 to 0.92 and the output common mode sits 0.23 to 0.42 V below vdd.
