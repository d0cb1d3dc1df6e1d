# VCO layout

The ring VCO of blocks/vco.sp is drawn by one gdstk script, layout/vco.py. The kit's devices come from the KLayout PCells of SG13_dev, which layout/pcells.py writes into build/gds/vco_devices.gds. Placement, every wire, the well and substrate ties and the labels are written out in the script. You build the cell with `make gds`, which writes build/gds/vco.gds, and you draw plots/vco_layout.png from it with `make layout-plot`. $PYTHON_EXE must point at a Python with the klayout module, because the device step runs in it.

Every device size comes from the table `SIZES` at the head of the script, one line for each group of equal devices. A size change in blocks/vco.sp is therefore a change of one line there. Two layout choices sit under the table: the mirror devices are drawn in halves, and the filter resistor in 25 segments.

![Layout](../../plots/vco_layout.png)

## Floorplan

The cell is about 106 by 142 µm and holds three bands.

The ring band is at the top. Each ring stage has a tile of its own, 18.4 µm wide, and the three tiles are identical. A tile holds the stage inverter with its PMOS at the bottom and its NMOS above, the three node tracks between them, and the node's four cap_cmim capacitors stacked above the NMOS, with the fixed 25 fF one at the bottom and the bit 2 capacitor on top. To the right of the capacitors is the switch column: the vss tie, then for each bit the switch NMOS and its plate hold NMOS beside it. The three ring PMOS share one n-well on vr, with the vr tie row along its bottom edge. The band-bit inverters form a fourth column at the right, with their PMOS in a vdd well. The output inverter sits after the third stage in a vdd well of its own, and the 0.9 pF vr capacitor (xcvr) is placed to the right of the ring.

The mirror band is below the ring. The xph row lies directly under the ring's vr tie row, and the xpd row below it. Each device is drawn as two halves of 36 fingers, 10 µm each. One poly gate line runs between the rows, and the xpd drains reach up to it on Metal1, which makes xpd the diode. Both rows sit in one vdd well with a tie row along each long side.

The floor band is at the bottom. Its upper row holds xnvi, xnmi, xnib and xnfollow, with the drains of xnvi and xnmi taken up to the vpd line under the mirror. Below it are xrv, the 2 pF filter capacitor xcf, the filter resistor xrf, and xrfloor and xrvgs.

The vdd port is a Metal3 spine on the left edge, which joins the two tie rows of the mirror. The vdd wells of the ring band reach the mirror's upper tie row on Metal4. The vss port is a Metal3 spine on the right edge, which joins the ring's tie row, the floor's tie row, the resistors' feet and the bottom plate of xcvr.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal3 | left spine |
| vss | Metal3 | right spine |
| vctrl | Metal2 | left edge, at the xnvi gate line |
| b0, b1, b2 | Metal3 | right edge, on the bit lines |
| ib | Metal2 | on the ib line beside the filter resistor |
| out | Metal2 | on the output inverter's drain line, reachable from above |

The inner nets n1, n2, n3, vr, vpd, ibf, vgs and floor carry text labels on metal (datatype 25), which name them in the extracted netlist without making them ports. The loop's and the ring-noise decks probe them as xvco.n1 and so on.

## Ring nodes

Each stage joins its gates by an M1 spine on its left and its drains by an M2 line. Three Metal3 tracks, one for each node, run at a pitch of 2 µm between the PMOS and NMOS rows across all three tiles and on to the output inverter, so every track has the same length. A node's output is stacked from its M2 drain line to its own track and on up to a TopMetal1 strap, which runs over the node's capacitors and joins their top plates. Its input spine drops to the track of the stage before it. Each of n1, n2 and n3 therefore has one output stack, one input stack, one track and one strap, all drawn alike. n3 also carries the output inverter's gate spine, which is the schematic's extra load on that node.

Each plate hold NMOS sits beside its switch, with its source on the switch drain (the bottom plate) and its drain reached from the node's TopMetal1 strap by a short branch and a via stack. Its gate is on the bit line, a Metal3 line per bit that runs from the band column across every bank, above the switches' drive lines on Metal2.

With the tracks at a 1 µm pitch, the middle track's node carried more coupling than the outer ones (17.3, 18.6 and 18.4 fF on n1, n2 and n3 from the first `signoff extract`, at 16:22 UTC). At 2 µm the coupling between tracks fell to 0.6 to 2.0 fF, and the slow corner's fmax rose by 1.6 % on the schematic of that time.

## Filter resistor

The 985 µm rppd (w = 0.5 µm) is drawn as 25 straight segments of 39.4 µm at a 1.5 µm pitch, joined in series by Metal1 at alternate ends. ibf leaves at the foot of the first segment and ib at the top of the last. Because signoff's LVS merges series resistors before it compares sizes, blocks/vco.sp keeps its single `xrf` line. xrfloor and xrvgs are single straight devices beside it.

## Sign-off

signoff/vco.toml is of kind analog. It includes the locked signoff/vco.limits.toml, lists the vco with its layout build/gds/vco.gds and capacitance-only extraction, and runs benches/vco.sp on the extracted netlist, whose deck includes the extracted cell (cells.spice in each run folder) in place of blocks/vco.sp. The schematic is blocks/vco.sp, which carries no estimated wire loads now that the layout gives them, because LVS refuses ideal elements.

The whole `signoff run -j 3 signoff/vco.toml` started at 18:16 UTC, on blocks/vco.sp as it stands, then checked against a copy without its estimated wire loads, ended SIGNOFF PASS after 26 minutes of wall time (76 CPU-minutes).

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules are not run) |
| lvs | 56 devices and 8 ports match |
| pex | 714.7 fF of wiring (vco.wiring_fF) |
| area | 15004 µm² (vco.area_um2) |
| faults | the layout fault caught by lvs |

| Figure of the vco bench, extracted | typ | slow | fast |
|---|---|---|---|
| fmax_mhz (band 7 at 0.8 V), ≥ 1000 | 2012 | 1659 | 2425 |
| fmin_mhz (band 0 at 0.3 V) | 345 | 274 | 440 |
| overlap_pct | 19.4 | 15.6 | 23.0 |
| band_1g, vctrl_1g_v | 5, 0.491 | 6, 0.540 | 4, 0.454 |
| kv_per_v | 1.16 | 1.04 | 1.25 |
| power_1g_mw | 1.26 | 1.10 | 1.44 |

## Extraction

`signoff extract signoff/vco.toml` writes build/extracted/vco.spice in a few seconds. At 18:18 UTC it gave the wiring capacitance below, summed over every capacitor on the node. Device capacitances are in the transistor and capacitor models and are not included.

| Node | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| n1 | 19.7 | vss 10.4, vr 3.2, n2 2.0, its three plates 3.3 |
| n2 | 19.9 | vss 9.6, vr 2.5, n3 2.0, n1 2.0, its three plates 3.3 |
| n3 | 21.1 | vss 11.9, vr 2.5, n2 2.0, its three plates 3.3 |
| vr | 72.5 | vdd 29.9, vpd 24.8, vss 9.8 |
| out | 1.7 | vss 1.1, vdd 0.4 |


## Layout fault

faults/vco_layout_input_track.patch moves each stage's input via onto the track of its own output, as an index off by one would leave it. The GDS stays clean in DRC, and in the faults check of the run at 18:16 UTC LVS caught it: the ring devices are wired differently in the layout.

## Design failures met

- The out port, first taken 55 µm to the right edge under xcvr, put 6.4 fF on out (extraction of 16:22 UTC), and at fast in band 7 at 0.3 V out stayed above 0.6 V (whole run of 16:49 UTC, xno at 2 µm). The port now sits on the drain line (1.7 fF), and the edge came back once the schematic's output NMOS was widened to 4 µm (1387 MHz there in the whole run of 17:42 UTC).
- An odd count of resistor segments puts the two ends of xrf on opposite sides, so the ib end is taken from the top of the last segment.
- The pSD of the two mirror rows left a 0.3 µm gap (pSD.b), which is now filled over the gate line.
- Where a vertical tie met a tie row, the contact rows overlapped into a contact bar (CntB). The vertical ties start above the row.
- The holds' M1 gate line came within 0.16 µm of their short dogbone strips (M1.b). The gate line now keeps its spacing from the strips' ends.

## Open items

- blocks/vco.sp still carries its `cw` lines, so LVS against it fails until they are removed.
- CI runs signoff on every configuration without building the GDS, so `make gds` must run before it.
- signoff/fvcpll.toml does not yet give the vco its layout, so the loop's benches still simulate the schematic.
- Density and antenna rules were not run.

## Extracted netlist for the benches

Magic extracts every finger of a kit MOS as a device of its own, 233 devices for this cell. `make extract` writes Magic's netlist to build/extracted/vco.spice and then merges the fingers that lie in parallel (the same nets either way round, the same model, length and finger width) into one device with ng, as the schematic writes them (`python -m fvcpll.fingers`), in build/extracted/vco.merged.spice. That netlist holds the schematic's 38 devices and every capacitor of Magic's. signoff/fvcpll.toml names it as the vco's extracted netlist, so the vco, model and loop benches simulate it, and `python -m fvcpll.bench DECK --extracted vco` does the same by hand. signoff/vco.toml signs off on Magic's own netlist and runs the top band alone (benches/vco_top.sp), because fvcpll.toml's vco bench sweeps every band of the same extraction. The unmerged netlist made every run of the ring about three times slower. The merge is not exact: at typ the vco bench on the merged netlist read fmin 348.3 MHz, fmax 2093.5 MHz and 18.2 % overlap (`signoff sim signoff/fvcpll.toml vco --corner typ`, 20:10 UTC) against 345.5 MHz, 2011.8 MHz and 19.4 % on Magic's netlist in the CI run of d2d11ab, so the merged ring runs up to 4.1 % faster at the top of band 7. The cause, most likely the kit model's treatment of a multi-finger device against single fingers with Magic's diffusion areas, is not traced.

## Crossings on the extracted ring

The vco bench ran on the merged extracted netlist at the four crossings with `build/venv/bin/python -m fvcpll.bench benches/vco.sp --corner CORNER --extracted vco`, on the working tree of 6bffb19, started at 21:58 UTC, one run each. Every row holds at every crossing. Band 0 at 0.3 V runs at 445 MHz at fast_hot and 387 MHz at slow_rbcs, within the 500 MHz that the bank's floor change was made for.

| Figure, extracted | slow_cold | fast_hot | slow_rbcs | fast_rwcs |
|---|---|---|---|---|
| ib_vco_ua (floor reference) | 6.29 | 16.83 | 15.62 | 7.04 |
| fmin_mhz (band 0 at 0.3 V), ≤ 500 | 285.0 | 445.5 | 386.5 | 311.7 |
| fmax_mhz (band 7 at 0.8 V), ≥ 1000 | 1761 | 2482 | 2062 | 2042 |
| band_ratio_min | 1.66 | 1.70 | 1.62 | 1.78 |
| overlap_pct, ≥ 5 | 12.7 | 19.1 | 13.0 | 20.8 |
| band_1g, vctrl_1g_v | 6, 0.502 | 4, 0.433 | 4, 0.589 | 5, 0.523 |
| kv_per_v | 1.11 | 1.23 | 0.91 | 1.17 |
| power_1g_mw | 1.15 | 1.13 | 1.42 | 1.15 |

The smallest overlap, 12.7 % at slow_cold, lies between bands 3 and 4, the step of bit 2, as on the schematic. At fast_hot the 1 GHz point of band 4 falls to 0.433 V, below the band plan's 0.45 V but inside the loop's 0.3 to 0.8 V window, and K_V there is 1.23 /V, above the plan's 1.2 /V.
