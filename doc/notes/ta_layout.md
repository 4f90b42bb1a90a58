# Time amplifier layout

layout/ta.py draws the amplifier with klayout.db and writes build/layout/ta.gds (`make layout`). It draws the chain cell, the load cell, the resistor and the paths itself. The other parts come from layout/ta_input.py (receiver, latch, edge flag), layout/ta_buffer.py (switch buffers) and layout/ta_output.py (clear stage, selector and end loads). All of them take the layers, the cell and row classes and the rail frame from layout/draw.py, which imports none of them, so imports run one way. layout/plot.py renders doc/ta_layout.png (`make layout-plot`). Every device is drawn from rectangles on the kit's layers. No kit cell or generator is used.

## Floorplan

Every part is a row cell 5.48 um high. The vss rail with its substrate tap runs along the bottom and the vdd rail with its well tap along the top, so parts abut in rows and rows abut mirrored on shared rails. nfets lie below the well edge at 2.87 um and pfets above it. Only li, poly and met1 are used inside a part. Wiring between parts uses met2 vertically and met3 horizontally on named tracks.

| rows, top down | contents |
|---|---|
| load_ref_outer | 24 load cells of the third copy's loads |
| load_ref | 24 load cells of the third copy's loads, then the copy's chain cell |
| ref_true | true reference chain, then its end cell, end load, copy buffer and the reference selector |
| (resistors) | 46 averaging resistors, two per cell pair from the second on |
| ref_complement | edge flag, complement reference chain, end cell, end load and complement copy buffer |
| centre_ref | receiver, the mode gate that joins both sides and the reference side's mode gate, switch buffers under the middle of the reference chain with their dummy cells, the complement copy's chain cell |
| centre_div | receiver, mode latch and the divided side's mode gate, the complement replica's next cell |
| div_complement | edge flag, replica of the complement switch buffer, complement divided chain, end cell, end load, clear stage |
| (resistors) | 46 averaging resistors |
| div_true | replica of the switch buffer, true divided chain, end cell, end load and the divided selector |
| load_div | the replica's next cell, then 24 load cells of the replicas' loads |
| load_div_outer | 24 load cells of the replicas' loads |

The reference and divided paths are mirrored about the boundary of the two centre rows. In each path the true and complement chains face each other across the resistors. Each resistor is vertical. The true resistor of pair k reaches its true cell's output from above and the previous complement output below through a short met1 foot. The complement resistor reaches the previous true output and, through a met2 jog, its own complement output. The divided path carries the replicas of the switch buffers in a 19.08 um gap after its start cells. The reference path has the same gap with a plain met1 wire, so that the chains line up. The switch buffers sit in the centre row under the reference chain's twelfth cell and drop met2 straight onto the divided chain's slow rails. The two replicas share 48 load cells, and so do the two copy buffers, as described under equal loads.

## Chain cell

ta_cell is one row of twelve gates on a continuous diffusion. The nfet row reads vss, enable, stack, input, output, input, stack, enable, vss, ... and ends with the unit stack, input, unit node, the always-on gate, vss. The pfet row is the same. Input gates of both rows join on a poly bar between the rows, contacted once at the cell's left, where the previous cell's output met1 ends. Enable gates join on a poly bar under the nfet row (slow_b) and over the pfet row (slow), each contacted at the five stack columns into its met1 rail. The rails stop 0.07 um short of the cell edges, so a path can split them between the held-fast and held-slow halves. Every stack node is contacted and joined in met1, because the schematic has one stack node a device.

## Load cell and equal loads

The offset cancels only if the switch buffer, its replica and the third copy of each polarity drive the same load. The device loads were always equal, because ta_load and ta_load_b are the 48 cells' enables. The wiring was not. On the first floorplan the switch nets carried the 48 cells' rails and the replicas and copies a compact load device, and the extraction gave these sums.

ta_load_cell is the chain cell's switched stacks alone. It has the chain cell's rows, the five enable gates of each row with their poly bars, contacts and met1 rails, the source strips and the stack node straps, drawn by the same function as in ta_cell, and no input, output or always-on gate. Every diffusion lies on its rail, so each cell adds 5 fingers of 1 um to ta_load on the pfet rail and 5 fingers of 0.5 um to ta_load_b on the nfet rail, and 48 cells make the schematic's 240 fingers of each. The replicas' loads fill the two bottom rows and the third copy's loads the two top rows, 24 cells a row, each pair of rows abutting on its vss rail as a chain pair faces its resistors. The rails join cell to cell along each row as in the chains. Each buffer output drops met2 onto its rails. The copies' feeds pass through the rails of both their rows. The replicas' pfet rails join at the far end of their rows, as the divided chain's rows join, so that the nfet spur along the shared vss rail crosses no join.

Load cells do not repeat everything that a switch net sees. A switch net also carries the chain cells' inputs and outputs beside its enables (0.11 fF a cell on the pfet rail and 0.14 fF on the nfet rail, from a Magic extraction of three chain cells against three load cells), the resistor wires that cross the nfet rails, its drop from the centre row, the join of its two rows across the resistors and, for slow_b, a met3 track to its dummy cell. Each load net therefore carries a met2 spur over a supply rail of its load rows (SPURS in layout/ta.py, 74 um for div_chain and 64 um for ref_out over the outer vdd rail, 140 um for div_chain_b and 101 um for ref_out_b over the shared vss rail). The lengths were set from a first extraction without spurs and one with trial spurs (0.128 fF/um over the vdd rail, 0.167 fF/um over the shared vss rail). A change to the chain cell's enables or to the switch nets' wiring changes the sums, and the check below then fails until the spurs are set again.

| net | first floorplan | with load cells, no spurs | with spurs |
|---|---|---|---|
| slow | 141.0 fF | 141.1 fF | 141.1 fF |
| div_chain | 37.7 fF | 131.6 fF | 141.1 fF |
| ref_out | 45.6 fF | 132.9 fF | 141.1 fF |
| slow_b | 152.1 fF | 152.1 fF | 152.1 fF |
| div_chain_b | 22.8 fF | 130.4 fF | 152.0 fF |
| ref_out_b | 32.1 fF | 136.4 fF | 152.0 fF |
| spread, pfet enables | 73.3% | 6.7% | 0.0% |
| spread, nfet enables | 85.0% | 14.3% | 0.1% |

The sums are every C card that touches the net in build/layout/ta_merged.spice, from `make layout` (layout/loads.py). Coupling between two of the nets counts in both. The first column is the merged extraction of commit c3e51aa's layout. The two load rows add 10.96 um of height, and ta.area_um2 grows from 17219 to 20125.

The feeds differ in where they meet the rails. The switch buffer drops onto the middle of its chain row, while the replicas drive their load rows from the start and the copies from the end. Each rail row has about 64 Ω of met1 end to end at 0.125 Ω a square, an RC of a few picoseconds against the row's capacitance. This estimate was not simulated, and the check compares capacitance only.

The drawn bench ran once a corner on the merged extraction with the load cells (`signoff sim signoff/ta.toml drawn --corner C`, build/layout of the working tree on commit c3e51aa, development runs). The bench deck then carried the full-period cycles after the gain sweep. The post takes gain and offset from the waveforms of the first eleven cycles, the sweep of the earlier runs. The first floorplan's figures are those of the sign-off run of commit fd26145 in the amplifier's design note (section "Drawn amplifier").

| figure | tt | slow | fast |
|---|---|---|---|
| gain, load cells | 5.486 | 5.857 | 5.217 |
| gain, first floorplan | 5.479 | 5.850 | 5.240 |
| output offset, load cells | −117.5 ps | −215.0 ps | −25.3 ps |
| output offset, first floorplan | −288.2 ps | −451.1 ps | −152.9 ps |
| input offset (−offset / gain), load cells | 21.4 ps | 36.7 ps | 4.8 ps |
| input offset, first floorplan | 52.6 ps | 77.1 ps | 29.2 ps |
| input offset, amplifier bench on the schematic | 18.9 ps | 30.9 ps | 3.4 ps |
| delay at zero input, load cells | 5.14 ns | 6.87 ns | 3.98 ns |
| delay at zero input, first floorplan | 5.04 ns | 6.73 ns | 3.91 ns |
| CPU time, one thread, shared machine | 8.9 min | 8.5 min | 8.0 min |

Equal loads bring the input offset to within 3 ps of the schematic's at tt, 6 ps at slow and 2 ps at fast. The gain moves by 0.1% at tt and slow and by 0.4% at fast. The same runs printed full_period_ok = 1 at fast and 0 at tt and slow, with two reference and two divided output edges missing at tt and four and six at slow. That row belongs to the full-period sweep and is not judged here.

## Load check

layout/loads.py reads the merged extraction, sums the capacitance of every C card on each of the six nets and prints the sums. The spread of a polarity is (max − min) / max over its three nets (slow, div_chain and ref_out for the pfet enables, slow_b, div_chain_b and ref_out_b for the nfet enables). It exits non-zero when either spread exceeds 5%, when a net has no C card, when a C card does not have exactly a name, two nets and a readable value, or when the file is missing. `make layout` merges into build/layout/ta_merged.spice.new, runs the check on it and only then renames it, so a failed check leaves no merged netlist and CI (`make test`, through signoff and all to layout) stops there. tests/test_loads.py runs it on the hand-written netlists in tests/cases/loads_*.spice.

## Extracted netlist

Magic gives each finger as a device, 3576 transistors against the schematic's 1048, which made the drawn bench 3.2 times slower than the schematic. layout/merge.py joins fingers that share model, gate, body, length and both diffusion nets into one device with summed width, areas and perimeters and nf fingers, and keeps every capacitor (4126 with the load cells). On the drawn bench at tt the merged netlist gave 3.920 against 3.923 from Magic's own, in 10.2 against 27.4 minutes, so signoff/ta.toml simulates build/layout/ta_merged.spice (`make layout`). The sign-off tool checks that it matches the schematic and holds Magic's capacitance.

## Checks

`signoff run signoff/ta.toml --only drc,lvs,pex` on the amplifier with its load cells reported no DRC violation in KLayout's deck and Magic's full rules, an LVS match (netgen, 1147 devices and 638 nets on each side), 2999.4 fF of wiring (2325.5 fF on the first floorplan) and ta.area_um2 20125. The merged netlist holds 1140 devices, as before. `signoff run signoff/ta.toml --only faults` passed, so LVS still catches the layout fault tests/faults/layout_resistor_via.patch, which leaves out one resistor head's via.

Moving the shared helpers into layout/draw.py left the drawing unchanged. KLayout's LayoutDiff found the GDS written before and after identical, and a flat XOR of every layer between the two top cells was empty. The twelve parts written alone by the part modules compared identical the same way.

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
| part labels in the whole amplifier | the part modules import the script as module ta, a second copy of the class that kept its labels on | the script ran as module ta. Now the script and the parts take the class from layout/draw.py, so there is one class |
| via.2 on the first DRC with load cells, at (228.18, 60.902) | the third copy's feed put a via on the met3 track 0.195 um from the via on the rail below it | the feed's met2 starts on the rail, and the track reaches it through a via2 alone |

## Always-on gates of 0.21 um

Each chain cell's always-on gates are 0.21 um long to centre the gain on 6, with the pitch and floorplan unchanged. The first drawing of them, with one clear for both flags, gave a gain of 6.018, 6.500 and 5.576 at tt, slow and fast on the drawn bench (development runs, one corner a run), and a copy at half the step gave 6.491 at slow. The amplifier bench at slow on that extraction then lost the reference edge after its +2 ns input, because the slow cells ran 12% slower and the divided chain held slow ended after the next reference edge. They went in with the clear for each side below.

## A clear for each side

The first drawing of a clear for each side, in a copy of the layout, passed DRC and LVS (1174 devices) and let every edge through, but left the reference flag partly armed at slow and moved the gain there (the amplifier's design note, section "Full period"). That drawing laid the four clear tracks side by side and coupled clear_div_b to clear_ref by 23.4 fF, and later copies put the mode pair between the two sides' clears.

The drawing in the block follows attempt 4 of that section. The copy's dummy cell moved five pitches left in the centre_ref row, and the five wait cells held slow and the reference clear stage follow it. The wait's last output reaches the stage's first input through a short met2 jog, widened to the via's height so that no notch is left under it (m2.2 on the first DRC). ref_out_b runs on its met3 track from the copy to the dummy cell and on to the stage's second input, and its drop no longer runs down to the old stage. The old stage clears the divided flag alone, with its reference input on the vss rail. The two hold cells sit under the reference chain's 19th and 20th cells, and their outputs rise in met2 to the second half's rails in the complement row, which the path cell now labels hold and hold_b and joins to the true row's at the chain's end, as in the divided path. The extra wiring on ref_out_b was taken off its spur (82 against 101 um), which brought the three nfet enable nets back to 152.2, 152.0 and 152.1 fF.

`signoff run signoff/ta.toml --only drc,lvs` passed on the first build after the jog's fix, with the area unchanged. The four clear tracks lie side by side again, clear_div, clear_div_b, clear_ref and clear_ref_b from the bottom, and the extraction couples clear_div_b to clear_ref by 21.2 fF and clear_ref_b to ref_flag by 10.1 fF. The model bench's fit at slow on this layout (development configuration, the model bench's slow run) gave the reference clear's fall 14.19 ns after the reference edge at the latest, 5.8 ns before the next one, and the drawn and amplifier benches agree on the gain at slow (6.465 both, development runs in the amplifier's design note), so the coupling has not shown in any figure. A later revision can still put a quiet pair between the two sides' clears.
