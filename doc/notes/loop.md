# Closing the loop

The loop was first closed with every block a behavioural stand-in (model/standin.spice), then one block at a time was replaced by its transistors and the loop relocked. Each stage is a bench of benches/long.toml and runs with `signoff sim benches/long.toml swapK --corner tt`. Every stage starts from the preset band and pump code that the tuning scan inside benches/loop.py picks, vctrl preset to the fitted lock voltage and a 1 ns initial phase error, and runs 2.5 µs. The oscillator stays a stand-in in these runs, fitted to the transistor ring's tuning curve at the same corner, and so does the divider except in swap6. The transistor divider at 1 GHz took most of swap6's CPU time, so the later stages take swap5's blocks with the TDC and then the amplifier added and leave the divider to the transistor runs. The CPU column is the settling run's ngspice time.

| stage | transistors | locked | inside ±100 ps from (ns) | final error (ps) | settling CPU (s) |
|---|---|---|---|---|---|
| swap0 | none | 1 | 214 | −1.19 | 14 |
| swap1 | filter | 1 | 214 | −3.36 | 46 |
| swap2 | filter, bias | 1 | 214 | −1.49 | 74 |
| swap3 | the above and the pump | 1 | 454 | −3.56 | 206 |
| swap4 | the above and the PFD | 1 | 434 | −0.24 | 290 |
| swap5 | the above and the output buffer | 1 | 434 | −6.69 | 325 |
| swap6 | the above and the divider | 1 | 264 | 0.35 | 2107 |
| swap7 | swap5 and the TDC | 1 | 434 | 4.98 | 1497 |

## Failures

### Bias off at the operating point

The first runs of the loop bench with the amplifier on transistors did not lock within 1.5 µs at any corner. The phase error stayed between 860 and 1100 ps for some 50 reference cycles at tt although every cycle carried an up pulse of about 3.6 ns, and the ten transistor cycles drifted from 97 to 310 ps with the pump charge of the wrong sign. A 340 ns copy of the settling run with the detector, pump and amplifier nodes saved showed the cause. ibias started at 0.085 V instead of 0.59 V, the pump's source and sink gates were far from their bias, and vctrl rose by about 0.4 mV a nanosecond during an up pulse against 2.4 mV a nanosecond in swap7. With the larger circuit the operating point solver fell back to gmin stepping and found the beta multiplier's zero-current state. Its start-up circuit raises ibias only slowly against the 4.5 pF of gates on the net (0.085 to 0.13 V in 74 ns), so the pump ran starved for about a microsecond. A nodeset on ibias did not change the solution. The fix in the bench is an initial condition of 0.59 V on ibias, which holds the bias on through the operating point and then leaves it free. A chip starts its loop only after the bias has come up, so the preset is part of the loop bench's preset state like vctrl. The slow start-up itself stays on the open list.

### PFD closed the loop in the wrong state

With the PFD on transistors (swap4, first attempt) the loop did not lock in 2.5 µs and ended 112 ps off. The operating point left the dn flip-flop set, so the first reference edge reset the detector instead of starting an up pulse, and the detector paired each reference edge with the wrong divided edge for many cycles. The cause is that the kit flip-flops have no defined state at the operating point. The fix is a clear input on the PFD, which holds both reset pins low through the last reset gate while the sequencer's clear is high. The loop bench holds clear for the first nanosecond. With it swap4 locked in 434 ns.

### The monitor TDC dominated the simulation time

The first TDC sampled its taps with 50 kit flip-flops, 1200 of its 1342 devices. A 24 ns window of the loop took 53 s of CPU with it and 12.6 s with a capacitive stand-in in its place, so a settling run with the amplifier and TDC on transistors ran out of its 30 minute limit. The fix is the TDC's own true single-phase-clock samplers (doc/notes/pfdtdc.md).

### The divider's first cycle outran the edge search

The first run with the TDC and the transistor divider stopped before the loop closed, with one divided edge at 21.25 ns in a search window that ended at 34 ns. The transistor divider's first cycle depends on its operating point and can be long, and the bench looked for two divided edges within 1.6 reference periods. The search now runs 2.6 periods and takes the first two edges after its start.

### Solver settings

ngspice caps the time step at the print step unless a maximum is given, so the transistor runs were held at 20 ps. A 40 ns window of the loop with the TDC and divider on transistors took 127 s with that cap and device bypass off, 108 s with bypass on, and 82 s with bypass on and a 100 ps cap (2146 and 1362 time points). The runs from swap7 on use bypass and a cap of 100 ps when the oscillator is on transistors, 50 ps otherwise.

### Tuning scan too short at the slow corner

The loop bench stopped at the slow corner in its band scan, with three ring edges in a segment. At slow the lowest band runs at 0.544 GHz at 0.85 V, and the 10 ns segments left 7 ns after settling, too few for the four edges the scan needs. The segments are now 16 ns.

### Pump bias still settling in the transistor run

With ibias preset the settling run locks at tt, but the ten transistor cycles do not correct their error (loop bench at tt: 100 ps at the start, 249 ps after ten cycles, two cycles with charge against the error), and at the slow corner the divided period before the reference starts is 21.07 ns at the preset vctrl, so the bench stops. A 40 ns copy of the settling run with ibias preset shows the pump's source gate at 0.760 V and sink gate at 0.951 V at the operating point, 0.768 V and 0.542 V after 20 ns, against 0.787 V and 0.540 V in swap7, whose operating point had the bias on. The ibias preset therefore does not bring the pump's mirrors and cascode diodes to their running state, and the source and sink currents differ while they settle. This is not fixed yet. The next step is an operating point of the bias, pump and filter alone at the preset codes, whose node voltages then seed the whole loop's operating point, and a stronger bias start-up.
