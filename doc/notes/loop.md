# Closing the loop

The loop was first closed with every block a behavioural stand-in (model/standin.spice), then one block at a time was replaced by its transistors and the loop relocked. Each stage is a bench of benches/long.toml and runs with `signoff sim benches/long.toml swapK --corner tt`. Every stage starts from the preset band and pump code that the tuning scan inside benches/loop.py picks, vctrl preset to the fitted lock voltage and a 1 ns initial phase error, and runs 2.5 µs. The oscillator and divider stay stand-ins in these runs, fitted to the transistor ring's tuning curve at the same corner.

| stage | transistors | locked | inside ±100 ps from (ns) | final error (ps) | settling CPU (s) |
|---|---|---|---|---|---|
| swap0 | none | 1 | 214 | −1.19 | 14 |
| swap1 | filter | 1 | 214 | −3.36 | 46 |
| swap2 | filter, bias | 1 | 214 | −1.49 | 74 |
| swap3 | the above and the pump | 1 | 454 | −3.56 | 206 |
| swap4 | the above and the PFD | 1 | 434 | −0.24 | 290 |
| swap5 | the above and the output buffer | 1 | 434 | −6.69 | 325 |

## Failures

### PFD closed the loop in the wrong state

With the PFD on transistors (swap4, first attempt) the loop did not lock in 2.5 µs and ended 112 ps off. The operating point left the dn flip-flop set, so the first reference edge reset the detector instead of starting an up pulse, and the detector paired each reference edge with the wrong divided edge for many cycles. The cause is that the kit flip-flops have no defined state at the operating point. The fix is a clear input on the PFD, which holds both reset pins low through the last reset gate while the sequencer's clear is high. The loop bench holds clear for the first nanosecond. With it swap4 locked in 434 ns.

### The monitor TDC dominated the simulation time

The first TDC sampled its taps with 50 kit flip-flops, 1200 of its 1342 devices. A 24 ns window of the loop took 53 s of CPU with it and 12.6 s with a capacitive stand-in in its place, so a settling run with the amplifier and TDC on transistors ran out of its 30 minute limit. The fix is the TDC's own true single-phase-clock samplers (doc/notes/pfdtdc.md).
