# Drawn core

The core `kisbal_core` (M1 to the followers) is drawn by `kisbal_core.py` with the klayout.db module, from the kit's layers only, because the kit's KLayout PCells need gdsfactory. `make layout` writes `build/layout/kisbal_core.gds` and `build/layout/kisbal_core_merged.spice`, the capacitance extraction with each set of identical parallel fingers written as one instance of the finger (m = N, mult = N, by `scripts/merge_fingers.py`), which `signoff/kisbal.toml` simulates. `signoff/kisbal_core.toml` checks the GDS with Magic and KLayout DRC, Netgen LVS and a capacitance extraction, then runs the ac bench on the extracted core at every corner. `signoff/kisbal_core_rc.toml` extracts the core with the resistance of its wiring as well and runs the ac and noise benches on it at every corner. `make layout-plot` renders the GDS to `doc/plots/kisbal_core_layout.png`.

## Floor plan

| Region | Contents |
|---|---|
| bottom | Cc2 and Cc3 as two rows of MIM units (20.785 um square). Cc3 takes the middle of the upper row, so its met3 plate lies under M3; Cc2 surrounds it. The top plates are joined on met4 and rise to M1 at the left edge. |
| middle left | M1 beside the rf_in label, and its cascode M1C in the row above. Both rows have a dummy finger at each end and gates contacted at both ends. Their d1 straps are joined by met3 ties. The clamp on d1 sits below M1, level with the clamp on cx, and reaches the middle d1 tie through a met2 stub. |
| middle | M3, then five rows of M2, MC and M2 in 2 um fingers that share their cx columns, with a dummy finger at each row end. M2 and MC gates are contacted at both ends. The clamp on cx sits at the end of M3. |
| top left | R1 and R2, one row of res_high_po units interdigitated about a common centroid, with a dummy at each end tied to vdd at both heads. |
| right | After the end of the resistor row, one column per output: the tail in three rows and its clamp, the follower in an isolated p-well whose p-tap ring is tied to the source, with its gates contacted at both ends, and the drain switch in an n-well joined to the well's ring. |
| top | The VDD bus, from met1 to met5, under a 3 um met5 strap. |

A p-tap ring on vss surrounds the core, and a p-tap strip runs below the rows from one side of the ring to the other. Every vss tap must reach the ring through metal, because signoff fails a device whose net is joined only through the substrate.

The load row reads R2 R1 R2 R2 R2 R1 R2 R2 R2 R1 R2 R2 R2 R1 R2 between its dummies. Both resistors have their centroid in the middle of the row, so a linear gradient cancels in the ratio of R1 to R2, while a parabolic gradient leaves a small residue.

The 21 tail fingers (l = 0.65 um) are split 7, 7 and 7 over three rows, with the clamp beside the bottom row.

## Layers

| Layer | Use |
|---|---|
| li, met1 | source and drain columns, gate bars, taps |
| met2 | one strap per net along each transistor row, gate bars, vdd |
| met3 | vertical ties between rows, g2 strap over the MIM array, MIM bottom plates |
| met4 | dp and dn lines in a channel below the resistors, pd and vbf lines, the vcas link from M1C to the MC ties, the rf_in strap over M1, a second layer of the g2 strap, MIM top plates, supply pads |
| met5 | the VSS plate over the rows and tails, the VDD strap across the top and the strips down to the drain switches |

The pd line starts at the gate of the d1 clamp and runs over M3 to the cx clamp and on to both output columns, so the two clamps below the rows must stay at one height.

The dp and dn lines are drawn equally long and side by side. With R2 at 11 units the pole at dn lies above the one at dp, which sets most of the phase imbalance at 2.4 GHz (design failures).

## Supply and DC paths

VSS and VDD are straps on met5. Every M2 run, M3 and every tail row rises from its met2 source strap through met3 and met4 pads with via arrays to the VSS plate, and each drain switch rises from its source strap to the VDD strap. The VSS port is labelled on the plate among the M2 runs, so the M2 replica in the bias cell, which returns to the VSS port, sees M2's source potential. The VDD port is labelled on the strap over the resistor row.

The script records the width or the cut count of each DC path as it draws it, with the share of its branch current that the path carries, and refuses to write the GDS when one falls short of its share at 105 C (`tests/test_layout_currents.py`). The limits are those of the kit's technology LEF at 90 C, halved for 105 C (mcon 0.36, via1 0.29, via2 and via3 0.48, via4 2.49 mA a cut; met1 and met2 2.8, met3 and met4 6.8, met5 10.17 mA per um of width). The branch currents are the highest DC currents of the ac bench's operating point at ff_cold and ff_hot, about 10% added.

| Branch | Path | Current (mA) |
|---|---|---|
| r1 | VDD, R1, M1C, M1, RF_IN | 2.3 |
| r2 | VDD, R2, MC, M2 and M3 at the top trim code, VSS | 8.6 |
| m2 | the cx straps from each M2 run into MC | 7.9 |
| m3 | M3 to VSS | 0.6 |
| follower | each output's switch, follower and tail | 2.0 |
| vdd | the VDD bus and strap | 14.4 |
| vss | the VSS plate | 12.0 |

## Ports

| Port | Layer | Label on |
|---|---|---|
| rf_in | met4 | the strap over the M1 sources |
| vg1 | met3 | the tie of the M1 gate bars |
| g2 | met3 | the strap over the MIM array |
| g3 | met2 | the riser from the Cc3 plate |
| vcas | met3 | a tie of the MC gate bars |
| vbf | met4 | the line over both tails |
| pd | met4 | the line over the clamps |
| outp, outn | met3 | a tie of the follower sources |
| vdd | met5 | the strap across the top, over the resistor row |
| vss | met5 | the plate over the rows, among the M2 runs |

The internal net d1 has no label.

## Device counts

The counts at the top of the script follow `circuits/kisbal_core.spice`. M2 and MC must fill the `CASCODE_ROWS` rows evenly, so that each row holds an odd M2 run at each end and an MC run between them. M3 must be even and the followers a multiple of 4. The tail fingers are shared out over `TAIL_ROWS` rows, the bottom row taking the fewest. The MIM unit and the unit counts of Cc2 and Cc3 keep each capacitor's area within 1% of the schematic's.

## Unit devices

`make layout-units` draws each unit device alone (`--units build/layout/units`) and runs DRC, LVS and extraction on them against `units/units.spice` through `units/units.toml`. The configuration's corners are there only because the kind requires them, since nothing is simulated.

| Cell | Contents |
|---|---|
| unit_nfet | two nfet fingers (w 4, l 0.15) with both gate bars and a dummy at each end |
| unit_tail | two tail fingers (w 4, l 0.65) |
| unit_input | M1 and M1C at full size, as drawn in the core, with their d1 ties and the d1 clamp |
| unit_cascode | a short M2, MC, M2 row of 2 um fingers that shares cx |
| unit_clamp | the single nfet (w 1, l 0.15) of the clamps |
| unit_pfet | two pfet fingers (w 4, l 0.18) in an n-well |
| unit_follower | two nfet fingers in an isolated p-well, body on the source |
| unit_resistor | a res_high_po unit (w 2.85, l 5.6) between two dummies |
| unit_mim | two MIM units on one plate, matched to one capacitor of equal area |

Every unit passes Magic and KLayout DRC and matches its schematic. Magic extracts the resistor unit as res_high_po_2p85 with l = 5.6 and the tail fingers with l = 0.65.

## Results

Each cell gives two figures at trim code 0, both from the `.ci/run` on a clean clone on 2026-12-24: first the core extracted with capacitance only, from the ac and noise benches of its `signoff run signoff/kisbal.toml`, then the core extracted with the resistance of its wiring as well, from its `signoff run signoff/kisbal_core_rc.toml`. DRC is clean in Magic and KLayout, and LVS matches (`signoff run signoff/kisbal_core.toml` in the same run). The supply current is that of the analog macro (core, bias and trim cells) from VDD at the operating point of the ac bench.

| Corner | Gain (dB) | S11 (dB) | NF (dB) | Gain imbalance (dB) | Phase imbalance (deg) | Saturation margin (V) | Supply current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 16.98 / 16.05 | -7.70 / -8.17 | 3.98 / 4.28 | 0.72 / 0.55 | 9.9 / 9.3 | 0.279 / 0.276 | 11.95 / 11.53 |
| ss_cold | 17.99 / 16.90 | -7.61 / -8.14 | 3.23 / 3.49 | 0.88 / 0.73 | 11.9 / 10.9 | 0.187 / 0.197 | 10.96 / 10.56 |
| ss_hot | 15.59 / 14.56 | -7.56 / -8.02 | 4.84 / 5.18 | 1.04 / 0.88 | 11.6 / 9.7 | 0.109 / 0.117 | 11.40 / 11.06 |
| ff_cold | 17.69 / 16.79 | -7.73 / -8.27 | 3.28 / 3.54 | 0.80 / 0.55 | 6.4 / 6.4 | 0.276 / 0.273 | 12.67 / 12.14 |
| ff_hot | 15.44 / 14.54 | -7.69 / -8.09 | 4.90 / 5.27 | 0.33 / 0.30 | 8.5 / 7.9 | 0.264 / 0.260 | 13.05 / 12.61 |

The configuration with wire resistance also runs the eight crossings of process with the other resistor corner. Its noise figure reads 5.92 dB at ss, 1.62 V, 105 C with low resistors and 5.62 dB at 1.98 V, over the limit of 5.5 dB, and 4.84 dB at worst at the crossings with fast transistors and high resistors (the datasheet gives every crossing). The design aims at 0.3 dB of margin under the limit with wire resistance. It is met at tt, the cold corners and ss_hot (5.18 dB) and missed at ff_hot (5.27 dB). Wire resistance adds 0.26 to 0.37 dB to the noise figure at the five corners.

The wiring of the core gives 6.3% of the circuit's output noise at ss, 1.62 V, 105 C with low resistors (`make noise-budget`, run on 2026-12-24 on the core extracted with wire resistance). By net it is G2 1.6%, VSS 1.0%, DP 0.8%, DN 0.7%, VBF 0.7%, RF_IN 0.6% and every other net 0.2% or less. Most of it is the poly of the gate fingers (the extraction splits every finger's gate into resistors several hundred ohms long). With M2 and MC in 4 um fingers the wiring had given 10.6% of the output noise at ff_hot, 5.1% of it on G2, so M2 and MC are drawn in 2 um fingers, which quarters M2's gate resistance (design failures). Wider met4 bands between the top plates of the MIM units, a wider spine at the left of the array and wider G2 ties over the rows took 0.016 dB off the noise figure at that crossing.

The core covers 10,957 um2.

## Planted faults

| Patch | Change | Caught by |
|---|---|---|
| `tests/faults/r2_unit_on_dp.patch` | one R2 unit's lower head on dp, so R1 has five units and R2 ten | LVS in `signoff/kisbal_core.toml` |
| `tests/faults/r1_unit_missing.patch` | one R1 unit gone from the schematic and from the layout | the gain imbalance row in `signoff/kisbal.toml`, which simulates the extracted core |
