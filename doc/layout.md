# Layout

The comparator and its trim array are drawn by `layout/comparator.tcl`, a Magic script that
`make layout` runs into `build/gds/comparator.gds` and `build/gds/trim_array.gds`. It places
the kit's own device cells and draws every wire as a box, and it writes no GDS when wires
of different nets come too close. `make picture` draws the picture below from the GDS
through KLayout.

![The drawn comparator (left) and trim array (right)](comparator_layout.png)

- The input pair is one row of fingers: a dummy, M1a, M2a, the tail M0, M2b, M1b and a
  dummy, so that both sides have their centroid on the tail. A p-tap ring surrounds it.
- The rest of the comparator is mirrored about the axis through M0, with equal dip and din
  tracks in every channel.
- In the trim array the dip units fill the row below the Di channel and the din units the
  row above. Along the rows the bits are interleaved and split evenly about the axis. Dip
  and din units are not interleaved within a row, because the first array did so and its
  gate stubs coupled dip to din by 8.5 fF.
- Each cell has a p-tap rail along its bottom and an n-well tap rail along its pfet row,
  and every pin is labelled on metal in the cell's top level.

`signoff/comparator.toml` judges both cells as drawn: DRC in KLayout and Magic, LVS,
extraction, and the decision bench on the extracted netlists. `signoff/demitra.toml` names
both layouts, so every bench of the converter simulates the extracted cells. Each Di node
carries about 21 fF of extracted wiring (7.3 fF in the comparator, 13.5 fF in the trim
array). The trim unit is a native nfet_03v3_nvt of 0.42 µm by 0.5 µm, the kit's smallest,
and the units sit 1.4 µm apart along the rows. Its size and the decode sizes are set once,
in `cells/trim_sizes.tcl`, which both the schematic's script and the layout script read.

One side's capacitor array is drawn by `layout/cdac_array.tcl` for its top-plate
parasitic only. `make cdac-array`, part of `make all`, runs it into `build/cdac_array`.

- The 511 units stand in rows of 16, and each half-group has rows of its own, so that the
  units of one bottom-plate node share one metal3 plate at a 3.84 µm pitch. Capm keeps
  1.34 µm from another node's metal3 (capm.11), so the plates of different nodes are
  0.4 µm apart and their rows 5.28 µm. The array is 69.4 µm by 139.0 µm.
- A 0.6 µm metal4 strap runs along each row over a capm contact strip, inside the plate,
  and a 0.8 µm spine over the first column joins the rows. The route on to the switch and
  the comparator is not drawn.
- The script stops on a Magic DRC error, or when the extraction does not join all 511
  units to the top plate and the 17 bottom plates. It prints the top plate's capacitance to the
  substrate (10.60 fF a side), which `spice/cdac.tcl` types in, and the target fails when
  the two differ. The array has no LVS and is not simulated as extracted.

