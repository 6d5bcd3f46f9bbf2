# Ladder layout top vias

The first drawn ladder failed the kit's DRC deck with about 25,000 TopVia1 spacing errors and 1,800 TopVia2 spacing errors, all on the summing buses. Magic cuts a via area tile by tile, so where a bus strip met a main bus the cut arrays of two tiles landed closer than 0.42 um (TopVia1) and 1.06 um (TopVia2).

The bus metals are now painted whole, and the top vias are drawn as separate 2 um blocks on a 3 um grid, which DRC accepts. The same run found about 4,000 Metal2 to Metal4 via pads under the minimum area of 0.144 um2, now drawn 0.5 um long, and one TM2.bR error between neighbouring strips, because top metal 2 wider than 2.5 um needs 5 um of space along a run of 50 um. The strips now carry top metal 2 only 2.4 um wide, which raised the worst bus resistance of that layout from 0.200 to 0.241 Ohm.
