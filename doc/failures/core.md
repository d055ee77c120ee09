# Drawn core failures

The core is drawn by layout/bbcore.tcl from the PDK's Magic device generators and checked with
`make core`. Every failure below was a DRC finding of the first drawings. LVS matched from the
first drawing on.

## Gate strap too close to the drain stripes

With `viagate` left at its default, the generator put a Metal2 strap over the joined gate contacts
of each array half unit, 0.105 um above the Metal2 of the source and drain stripes (M2.b, 0.21 um).
The deck reported it 336 times. We draw every device with `viagate 0`,
so the gate strap stays on Metal1, and land our own Via1 0.4 um above the gate contact. The Metal1
under that via is drawn at the via's full width, because a narrower neck left a 0.12 um notch
against the strap (M1.b).

## Tap strip contacts on the diffusion edge

The substrate and well tap strips were first painted as contact type over their whole 1 um height.
Magic then put cuts on the left end of the array strips, flush with the diffusion edge (Cnt.c
and Cnt.g2, 24 each). We paint the strip as diffusion and the contact type 0.2 um
inside it.

## Stubs 5 nm too narrow

Coordinates were first snapped to 10 nm. A 0.2 um stub centred on a stripe at an odd 5 nm came out
0.19 um wide (M2.a). Coordinates are now snapped to the 5 nm grid.

## TopVia1 enclosure at the trunks

The capacitor top plates drop from TopMetal1 to Metal4 through TopVia1. The first TopMetal1 strap
was 2 um wide and ended at the centre of a 1.8 um TopVia1 region, well short of the 0.42 um
enclosure (TV1.d). Every TopVia1 now sits in 3 um squares of TopMetal1 and Metal5.

## One output loaded more than the others

The drain channels first stacked their tracks in name order, which put OUT_QP beside the VSS
track that runs the full width of every array row. The extraction gave OQP 104 fF to VSS against
36 to 41 fF for the other three outputs, and put the two Q outputs side by side. The outputs are
the mixer quads' common sources, where an unequal load can unbalance the paths at the LO rate. The
array's drain channels now give each output track an empty slot after it, then hold the inputs,
one more empty slot and VSS. The four outputs then read 146 to 151 fF in all and 44 to 53 fF to VSS.
