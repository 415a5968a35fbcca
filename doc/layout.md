# The drawn stage-1 core

The stage-1 core mdac1 is drawn, and so are the cells it holds: ota1 (its own cell, so that its loop can be
signed off extracted) and bootsw (four copies in mdac1, three in ota1). `make layout` runs
`python3 -m layout.mdac1`, which has Magic's sky130 generators draw every transistor and capacitor once
(layout/grid.py writes the `magic::gencell` calls), reads them back with gdstk, places them and wires them
on a fixed grid, and writes build/layout/bootsw.gds, ota1.gds and mdac1.gds. No GDS is committed.
doc/mdac1_layout.png is drawn from mdac1.gds by layout/plot.py (`make layout-png`).

![stage-1 core](mdac1_layout.png)

## Floorplan

mdac1 is 199.3 x 121.8 um (mdac1.area_um2 = 24,279 um2, from signoff's drc). The DAC row runs along the
bottom: six DAC slices of 20.9 um, each with one comparator's gating, its four DAC switches and the input
switches of its two half units in three stacked banks, so that the gate nets stay inside the slice, and a
flip slice in the middle with the four Cf halves' input and flip switches. The slices follow the array's
columns (units 2, 4, 0, the flip slice, then 5, 1, 3 from the left), so that each channel drops straight on
to its slice. Above it a fan-out band brings
the 16 bottom plates from the array's channels to the slices. The MIM array (55.7 x 37.2 um) sits over the
row's left part and ota1 to its right, mirrored about its diagonal so that INP and INN face the array. The
two top-plate reset switches sit between them, mirrored about the array's centre line. Three generators are
stacked past the row's right end, the fourth over the array.

ota1 is 63.7 x 111.9 um (7,127 um2) in five bands, each pair of halves mirrored about the cell's axis: the
core (NMOS row on a VSS rail with the Miller capacitors beside it, a channel, the PMOS row under a VDD
rail), the CMFB capacitors, the CMFB switch bank with the phase inverters, wake timer and power-down pulls,
a band of met4 lines, and the three generators turned so that their ports face down. The input pair is one
10-finger device in one n-well on T, fingers DAABBBBAAD (common centroid): the two end fingers are dummies
with gate, source and drain on T, so that both halves sit the same distance from the diffusion's ends and
the well's edge. LVS drops the dummies as shorted devices, and the schematic does not hold them. INP/INN, V1P/V1N and OUTP/OUTN are
mirror images of each other. bootsw is 35.7 x 14.5 um (518 um2).

## Capacitor array

Sixteen half units of 50 fF in a 4 x 4 core inside a ring of dummy units tied to VSS. Names are the
bottom-plate nets of spice/mdac1.sp (BP for the P side, BN for the N side; 6 and 7 are the Cf halves):

|    | c0  | c1  | c2  | c3  |
|----|-----|-----|-----|-----|
| r0 | BP2 | BP6 | BP5 | BP1 |
| r1 | BP4 | BP0 | BP7 | BP3 |
| r2 | BN4 | BN0 | BN7 | BN3 |
| r3 | BN2 | BN6 | BN5 | BN1 |

Each side's Cs and Cf halves share a centroid, and the N side is the P side mirrored about the horizontal
centre line. The thermometer units 0 to 5 sit in columns 1, 3, 0, 3, 0, 2, and units k and 5 - k are
point-symmetric about the side's centre. A DAC level with n units switched is off, under a horizontal
gradient, by the sum of those units' column offsets from the centre (1.5): for n = 1 to 5 this is -0.5, 1,
-0.5, 1, -0.5 column steps of one unit. In columns 0, 0, 1, 2, 3, 3 (the first drawing) it was -1.5, -3,
-3.5, -3, -1.5, a bow across the range. No order does better than 1, because single units in columns 0 and
3 are 1.5 columns off the centre. Under a vertical gradient the levels are off by at most half a row step. Each side's top plates join along the gap between its own two rows, which every unit of that
side borders alike. A cross-coupled quad was drawn first; its crossing of the two sides' top plates gave the
Cf halves 0.6 fF more top-to-bottom-plate coupling than the Cs halves, a 1 % Cs/Cf error, and it was
dropped. Extracted, Cs/Cf is 2.9998 (P) and 3.0001 (N). The unit order only renames the plates: the extracted
netlists of the two orders hold the same devices and the same 1,689 wiring capacitances. The top plates leave on met5 for about 12 um to
the OTA and carry 40.6 fF (TPP) and 41.3 fF (TPN) of extracted capacitance, 23.9 fF of it each plate's
coupling to its own bottom plates; no clock or gate line runs beside them.

## Sign-off

| check | result | run |
|---|---|---|
| KLayout and Magic DRC | zero errors on bootsw, ota1 and mdac1 | `signoff run signoff/mdac1.toml`, `signoff/ota1.toml` |
| LVS (Magic, netgen) | match on all three cells | same |
| extraction | C only, the netlist every bench of mdac1 and ota1 simulates | same; armet.toml uses it too |
| planted fault | a flip switch drawn on the wrong Cf half fails LVS | mdac1.toml's [[fault]] |

Extracted figures (the three locked corners) are in the README, each with its run.
