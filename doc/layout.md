# Layout

The comparator and its trim array are drawn by `layout/comparator.tcl`, a Magic script that
`make layout` runs into `build/gds/comparator.gds` and `build/gds/trim_array.gds`. It places
the kit's own device cells and draws every wire as a box, and it writes no GDS when wires
of different nets come too close. `make picture` draws the picture below from the GDS
through KLayout.

![The drawn comparator (left), trim array (middle) and bootstrapped switch (right)](core_layout.png)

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

## Bootstrapped switch

The bootstrapped switch is drawn by `layout/bootstrap_switch.tcl` with the same procedures
(`layout/painting.tcl`) into `build/gds/bootstrap_switch.gds`, 2608 µm² (`signoff run signoff/bootstrap_switch.toml` on
590ecb1).

- The phase logic stands on the left, the thick-oxide pfets MP3, MPx and MP8 on their own
  n-well on ct in the middle, and the deep n-well on the right. The ct well keeps 2 µm
  from the logic's well (nwell.8) and 4.5 µm from the deep n-well (nwell.7), and the
  substrate nfets MN1, MNw and MNs fill that gap.
- MN9, MN10, MN11, MNd and MNws stand in the isolated p-well, inside a p-tap ring on the
  well node and the deep n-well's own n-well ring, which the vdd well above reaches.
- MN10 is four fingers in|g|out|g|in with out on the two inner strips. Its in and out
  straps run on metal2 across its strips and carry the in and out pins, so the top plate's
  wiring ends at the device.
- C1, Ccb and Cd stand in a row above the core, Cw and Ck in a column to its right. Every
  plate is reached from below or beside on metal3 and metal4, 1.34 µm clear of any other
  capm (capm.11).

Magic extracts the deep n-well's junctions as plain capacitance, with no device, so the
sign-off's LVS cannot match the schematic's pw2dn and ps2dn diodes. `make layout` therefore
also writes `build/gds/bootstrap_switch.spice`: Magic's flat extraction with both diodes
added at their drawn sizes. `signoff/bootstrap_switch.toml` names it as the switch's
extracted netlist, which the sign-off matches against the whole schematic before any bench
simulates it, and the layout script checks that the transistors on the well node are the
schematic's and that the well is no port. Every inner net is labelled once, so benches can
probe the extracted cell by its schematic names.

`signoff run signoff/bootstrap_switch.toml` on dd5800c passed DRC (KLayout and Magic) and
pex, with 232.9 fF of extracted wiring, and caught the planted fault. Its sampling row read
0.373, 0.388 and 0.374 LSB at tt, ss_cold and ff_hot on the extracted switch (nominal
devices), and its LVS item fails on the two diodes alone. On 590ecb1 (Ck at 11 µm) the layout
script printed this wiring per net:

| Net | out | in | g | x | ct | cb | well |
|---|---|---|---|---|---|---|---|
| Extracted wiring (fF) | 2.38 | 4.61 | 13.40 | 24.86 | 54.35 | 113.30 | 24.48 |

Of out's 2.38 fF, 1.9 fF couples to in across MN10's own strips. ct and cb include the
MIMs' fringe (43 fF between ct and cb), and x's include 10 fF to kd, Ck's fringe.

## Capacitor array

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

