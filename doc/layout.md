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
array), the sum of the capacitors on dip and on din in the netlists that `signoff extract
signoff/comparator.toml comparator trim_array` wrote on 2cff702. The trim unit is a native nfet_03v3_nvt of 0.42 µm by 0.5 µm, the kit's smallest,
and the units sit 1.4 µm apart along the rows. Its size and the decode sizes are set once,
in `cells/trim_sizes.tcl`, which both the schematic's script and the layout script read.

## Bootstrapped switch

The bootstrapped switch is drawn by `layout/bootstrap_switch.tcl` with the same procedures
(`layout/painting.tcl`) into `build/gds/bootstrap_switch.gds`, 2606 µm² in the CI run of
db3e702, whose drawing is that of a97f05d (MP20 4 µm, MPx 3 µm, MNg 1 µm long to cb,
MN11 0.2 µm long, MNws 0.84 µm wide). The figures below that name 55d050d are of the
drawing before those sizes.

- The phase logic stands on the left, the thick-oxide pfets MP3, MPx and MP8 on their own
  n-well on ct next to it, then a row of substrate nfets, and the deep n-well on the
  right. The ct well keeps 2 µm from the logic's well (nwell.8) and at least 4.5 µm from
  the deep n-well (nwell.7).
- The substrate row holds the thick nfets MNx and MNg nearest the ct well, then MN1 and
  MNw. Magic's full rules pass with the kit's generated g5v0d10v5 cells at the usual
  0.8 µm device gap.
- MN9, MN10, MN11, MNd and MNws stand in the isolated p-well, inside a p-tap ring on the
  well node and the deep n-well's own n-well ring. The ring reaches vdd through the n-well
  above it and one n-tap on the vdd rail.
- MN10 is four fingers in|g|out|g|in with out on the two inner strips. Its in and out
  straps run on metal2 across its strips and carry the in and out pins, so the top plate's
  wiring ends at the device.
- sample has the outer level of the middle channel, because it runs from the logic to
  MNx across the span of g.
- C1, Ccb and Cd stand in a row above the core, Cw and Ck in a column to its right. Every
  plate is reached from below or beside on metal3 and metal4, 1.34 µm clear of any other
  capm (capm.11).

Every inner net is labelled once, so benches can probe the extracted cell by its schematic
names. Each layout script writes its GDS first and then runs Magic's full rules through
`drc_clean` (`layout/painting.tcl`), which deletes the GDS again on an error. A check ahead
of `gds write` dropped the hvntm layer from the trim array's nfet_03v3_nvt cells.

### Well junctions

Magic's sky130A tech has no device for the p-well to deep n-well junction or the substrate
to deep n-well junction. It extracts both as capacitance at 120 aF/µm² of area. The
schematic marks the diodes Dpw and Dps `lvs_ignore=open`, and `make netlists` writes an
LVS netlist without them (`build/lvs/bootstrap_switch.spice`, xschem with `set lvs_ignore
1`) beside the simulation netlist, which keeps them.

`make layout` writes `build/gds/bootstrap_switch.spice` from Magic's flat extraction. The
diodes are placed between the nodes that Magic's .ext file gives for the p-well, the deep
n-well and the substrate, with those nodes' areas and perimeters. Magic's own junction
terms, 120 aF/µm² of the p-well's area between well and vdd and of the deep n-well's area
between vdd and vss, are taken off those two capacitors, and the wiring left in them
stays. The script stops when:

- the deep n-well's node is not vdd, or an extracted well differs from the drawn one by
  more than 0.1 %;
- the transistors on the well node are not the schematic's, or the well is a port;
- Magic's DRC finds an error.

The schematic's diode sizes are typed from the figures that the script prints. The
sign-off compares a cell's own extracted netlist with the same schematic as its LVS, so
the two configurations take different views of the switch:

| Configuration | Switch's schematic | Netlist simulated | Well junctions in it |
|---|---|---|---|
| `signoff/bootstrap_switch.toml` | LVS netlist | Magic's extraction by the sign-off | Magic's area capacitance |
| `signoff/demitra.toml` | simulation netlist | `build/gds/bootstrap_switch.spice` | kit diodes pw2dn and ps2dn |

On 55d050d the drawn wells are:

| Junction | Layer | Drawn (µm) | Area (µm²) | Perimeter (µm) | Magic's term taken off (fF) |
|---|---|---|---|---|---|
| Dpw, well to vdd | p-well inside the ring | 11.585 by 5.48 | 63.49 | 34.13 | 7.62 |
| Dps, vss to vdd | deep n-well | 13.645 by 7.54 | 102.9 | 42.37 | 12.35 |

### Sign-off

`signoff run signoff/bootstrap_switch.toml` checks DRC (KLayout and Magic), LVS against the
LVS netlist, extraction and the sampling row on the extracted switch, and plants two
faults that `make layout` must refuse:

| Fault | Change | Message |
|---|---|---|
| `switch_well_tap_on_vss` | the p-well's tap ring stubbed to vss | the well differs from the schematic |
| `switch_deep_well_tap_deleted` | the deep n-well's n-tap deleted | the deep n-well is on dw_..., not vdd |

On 55d050d (the circuit with MNx and MNg, sized) the run ended SIGNOFF PASS: DRC, LVS and
extraction passed (252.8 fF of wiring), both faults were caught, and the sampling row read
0.363, 0.389 and 0.366 LSB at tt, ss_cold and ff_hot (limit 0.5 LSB) on Magic's extraction
of the switch, with nominal devices. The same run ended SIGNOFF PASS on 99aa495 (MNx and
MNg at their first sizes, 0.373, 0.382 and 0.374 LSB) and on 753b8ca (the circuit before
them, 0.374, 0.385 and 0.373 LSB).

On db3e702 the layout script sized the diodes at 62.94 µm² and 33.93 µm (Dpw) and
102.1 µm² and 42.17 µm (Dps), took off 7.55 and 12.26 fF of Magic's junction terms, and
printed this wiring: out 2.38, in 4.73, g 15.11, x 20.97, ct 55.23, cb 114.53 and well
15.88 fF. In the CI run of db3e702 the sign-off ended SIGNOFF PASS with 242.5 fF of
wiring, both faults caught and the sampling row at 0.359, 0.370 and 0.359 LSB.

On 55d050d the layout script printed this wiring per net (well to vdd without Magic's
junction term):

| Net | out | in | g | x | ct | cb | well |
|---|---|---|---|---|---|---|---|
| Extracted wiring (fF) | 2.38 | 4.72 | 16.46 | 23.08 | 58.46 | 114.96 | 15.87 |

Of out's 2.38 fF, 1.9 fF couples to in across MN10's own strips. ct and cb include the
MIMs' fringe (43 fF between ct and cb), and x's include 9.2 fF to kd, Ck's fringe.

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
  substrate (10.60 fF a side, extracted by `make cdac-array` on 2cff702), which
  `spice/cdac.tcl` types in, and the target fails when the two differ. The array has no LVS and is not simulated as extracted.

