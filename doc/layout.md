# Layout of the OTA core

Only the OTA is drawn. The trim DAC, the feedback network and the bias stay schematic, and every bench of the whole circuit simulates the OTA's extraction beside them. `make layout` runs layout/elba_ota.tcl in Magic, which places the kit's own device generators and joins them with straight wires, and writes build/layout/elba_ota.gds. The GDS and the extraction are never committed.

![OTA core](plots/ota_layout.png)

The picture is made from the built GDS by `make layout-plot` (elba/plot_layout.py with KLayout's Python module, the kit's layer colours). The cell is 242 by 199 um (48032 um2).

## Floorplan

The script draws three cells and joins them in the top cell elba_ota.

| Cell | Place | Contents |
|---|---|---|
| elba_ota_pair | lower left | M1, M2, MA1, MA2 as one common-centroid array in a p+ guard ring, the tails M5 and MA5 below it |
| elba_ota_load | upper left | MB1, MB2, M3, M4, MC3, MC4 in one N-well inside an n+ guard ring |
| elba_ota_out | right | M6 in its own N-well, M7, the four Cc units, Rz, the Miller switch and the park switches |

The load sits 10 um above the pair, and X1, MIR, S3 and S4 cross that gap on one metal3 track each. X1 goes on along its track straight into M6's gate bus. NBIAS runs from the pair's left edge over the pair on metal3 and up to M7 on metal4. The supplies join in the channel between the columns on metal2. Every port is labelled on metal2 in the top cell.

## Matching

- Pair. Every unit of M1, M2, MA1 and MA2 is one finger of W = 13.5 um and L = 3 um, placed with the same orientation in four rows of 22 slots. M1 and M2 form a checkerboard of 36 units each, point-symmetric about the array's centre. MA1 and MA2 sit crossed in the centre 2 by 2, with dummies above and below them. A dummy ends every row. X1 and MIR swap tracks from row to row, and so do INP and INN, so each net of a pair sees the same neighbours and length.
- Load. MB1 and MB2 are a 2 by 2 cross of 20-finger units. M3, M4, MC3 and MC4 share one row as D M3 M4 MC3 MC4 MC4 MC3 M4 M3 D. X1 and MIR leave the row through mirrored gaps.
- Tails. M5 and MA5 are two rows of eight 2-finger units with one centroid in x. MA5 sits at opposite corners next to the side taps, because its 26.25 um finger would otherwise be more than 15 um from a tap.
- Second stage. M6 is three 100-finger devices and M7 three 15-finger devices. Cc is four 24.5 by 24.5 um MIM units with the top plate on CC. Rz is one res_high_po body.

We widened M1 and M2 from 480 to 486 um so that both pairs share the 13.5 um finger. Rz is drawn at L = 0.51 um, because at 0.5 um the kit's generator leaves a 0.34 um body that Magic's poly rule refuses. The schematic carries both changes and the finger splits as drawn (MB1 and MB2 at nf = 40, M3 and M4 at nf = 8), and it lost its estimated wire loads.

## Checks and extraction

`signoff run signoff/elba_ota.toml` finds no DRC error in either of the kit's decks and matches the layout to the schematic. Its planted fault wires the drain of one unit of M1 to the MIR track, which LVS catches. The extraction (capacitance only) carries 5.29 pF of wiring. The largest parts are on OTAO (1.73 pF), X1 (0.93 pF, of which 0.28 pF couples to OTAO inside M6) and TAIL (0.41 pF). MIR carries 0.26 pF, about as much as S3 and S4.

Magic's extraction lists every finger as its own transistor, about 600 of them. A system run on that netlist took about 95 core-seconds (667 for the seven runs of `signoff sim signoff/elba.toml system --corner tt --samples 0 -j 1`), against about 18 on the schematic. The benches therefore simulate build/layout/elba_ota.spice, which elba/extracted_netlist.py writes from signoff's own extraction by merging the parallel fingers of each device into one instance with m = n. Their junction areas and perimeters are summed, n is passed to the kit's models as mult too (they draw mismatch from the square root of l·w·mult), and each group takes the name of its schematic device. The system bench at tt gave the same code and the same offsets on both netlists (-104.05 uV at gain 8 and a 0.8 V rail on each), and a system run now takes about 15 core-seconds (106 for the same seven runs with `-j 7` at commit 4931909).
