# Time amplifier layout

layout/ta.py draws the amplifier with klayout.db and writes build/layout/ta.gds (`make layout`). The parts come from layout/ta_input.py (receiver, latch, edge flag), layout/ta_buffer.py (switch buffers and their loads) and layout/ta_output.py (clear stage, selector and end loads). layout/plot.py renders doc/ta_layout.png (`make layout-plot`). Every device is drawn from rectangles on the kit's layers. No kit cell or generator is used.

## Floorplan

Every part is a row cell 5.48 um high. The vss rail with its substrate tap runs along the bottom and the vdd rail with its well tap along the top, so parts abut in rows and rows abut mirrored on shared rails. nfets lie below the well edge at 2.87 um and pfets above it. Only li, poly and met1 are used inside a part. Wiring between parts uses met2 vertically and met3 horizontally on named tracks.

| rows, top down | contents |
|---|---|
| load_ref | the reference copy's load (240 um pfet) and its chain cell |
| ref_true | true reference chain, then its end cell, end load, copy buffer and the reference selector |
| (resistors) | 46 averaging resistors, two per cell pair from the second on |
| ref_complement | edge flag, complement reference chain, end cell, end load and complement copy buffer |
| centre_ref | receiver and mode latch, switch buffers under the middle of the reference chain with their dummy cells, the complement copy's load |
| centre_div | receiver and dummy latch, replica loads of the complement path |
| div_complement | edge flag, replica of the complement switch buffer, complement divided chain, end cell, end load, clear stage |
| (resistors) | 46 averaging resistors |
| div_true | replica of the switch buffer, true divided chain, end cell, end load and the divided selector |
| load_div | the replica's load (240 um pfet) and the replica's next cell |

The reference and divided paths are mirrored about the boundary of the two centre rows. In each path the true and complement chains face each other across the resistors. Each resistor is vertical. The true resistor of pair k reaches its true cell's output from above and the previous complement output below through a short met1 foot. The complement resistor reaches the previous true output and, through a met2 jog, its own complement output. The divided path carries the replicas of the switch buffers in a 19.08 um gap after its start cells. The reference path has the same gap with a plain met1 wire, so that the chains line up. The switch buffers sit in the centre row under the reference chain's twelfth cell and drop met2 straight onto the divided chain's slow rails. The replicas and the copy buffers drive loads of the same device (one 240 um pfet or 120 um nfet) as the 48 enables that the switch buffers drive.

## Chain cell

ta_cell is one row of twelve gates on a continuous diffusion. The nfet row reads vss, enable, stack, input, output, input, stack, enable, vss, ... and ends with the unit stack, input, unit node, the always-on gate, vss. The pfet row is the same. Input gates of both rows join on a poly bar between the rows, contacted once at the cell's left, where the previous cell's output met1 ends. Enable gates join on a poly bar under the nfet row (slow_b) and over the pfet row (slow), each contacted at the five stack columns into its met1 rail. The rails stop 0.07 um short of the cell edges, so a path can split them between the held-fast and held-slow halves. Every stack node is contacted and joined in met1, because the schematic has one stack node a device.

## Extracted netlist

Magic gives each finger as a device, 3576 transistors against the schematic's 1048, which made the drawn bench 3.2 times slower than the schematic. layout/merge.py joins fingers that share model, gate, body, length and both diffusion nets into one device with summed width, areas and perimeters and nf fingers, and keeps all 4029 capacitors. On the drawn bench at tt the merged netlist gave 3.920 against 3.923 from Magic's own, in 10.2 against 27.4 minutes, so signoff/ta.toml simulates build/layout/ta_merged.spice (`make layout`). The sign-off tool checks that it matches the schematic and holds Magic's capacitance.

## Checks

`signoff run build/dev/layout_ta.toml --only drc,lvs` on the whole amplifier reported no DRC violation in KLayout's deck and Magic's full rules, and an LVS match of 1140 devices and 7 ports (ta.area_um2 17219). The layout fault tests/faults/layout_resistor_via.patch leaves out one resistor head's via and is caught by LVS.

## Failures and fixes

| failure | cause | fix |
|---|---|---|
| met1 area on the chain cell's input pad, ntap enclosure and licon.7 on the first DRC of ta_cell | a lone 0.29 by 0.29 pad was drawn as 0.23 by 0.29, the tap reached the cell edge where the well did not, and the first tap contact sat 0.115 um from the tap end | the pad is 0.29 square, taps stop 0.2 um inside the edges, and tap contacts start 0.45 um in |
| difftap.3 and li.3 wherever rows meet mirrored | the taps and their li stood 0.07 um inside each row, so two abutting rows left 0.14 um between them | taps and their li reach the row edge and the well reaches 0.18 um past it, and the amplifier draws every row's taps along its whole width |
| nsdm.2 where a 1.08 um end load meets a copy buffer, and where a copy buffer meets the selector | the parts' n implants overlap by only 0.24 um in height at the joint | an nsdm patch spans each such joint |
| LVS short of through with the flags, and of clear_b with ref_edge | the flags' met2 wires to the centre tracks ran through the latch's input pins | receivers and latches moved left of the flags |
| LVS short of ref_flag with div_flag | both flag wires left the chain starts at the same x, one down and one up, and met where their tracks crossed | the reference flag takes the higher track, so the two wires no longer overlap |
| the drawn bench gave a gain of 3.92 at tt on the first extraction, against 5.50 on the schematic (`signoff sim` of the drawn bench at tt, Magic's netlist and the merged one alike) | the reference and divided flag wires ran on neighbouring met3 tracks across the whole block and coupled 21.7 fF. Near zero input both flags switch together, so each edge's delay depended on the other's timing and the input difference was compressed before the chains. Cell delays were not the cause: a run that saved the chain nodes gave 58.5 ps fast and 338 ps slow a cell on the extraction against 43.1 and 247 ps on the schematic, the same ratio of 5.8 | the two flags take the two ends of the track band with the static mode and clear wires between them. The gain is 5.471 at tt (drawn bench, merged netlist) |
| the first clean-clone CI run stopped in `make layout` | `signoff extract signoff/ta.toml ta` refused, because that configuration names the merged netlist as its extraction and a clean clone has none yet | make layout extracts through layout/extract.toml, which leaves that key out |
| part labels in the whole amplifier | the part modules import the script as module ta, a second copy of the class that kept its labels on | the script runs as module ta |
