# Start-up trim and standby

The LO line at the output comes mostly from the DC offsets of the DACs and mirrors, which the mixer
commutates up to the carrier. At start-up a signed current at each path's mirror inputs cancels that
offset. It is found with the LO stopped and the quads held in static commutation, so the search is a
DC measurement of six comparator decisions a path. EN low puts the whole IP in standby.

## Sequence

lotrim (rtl/lotrim.sv, in the logic top elmtx_ctl beside txctl) runs the trim when EN rises:

1. Settling, 32 cycles of the 32 MHz clock. TRIM is high and LOEN low, so the divider and the driver
   stay off and the mixer's four quad gate bias nodes follow the hold pins. The gain setting is forced
   to the top (MW = 111, RL = 00), where a trim LSB is about 1.1 mV of chop difference at MOP and MON.
2. Six decisions on I, then six on Q, 17 cycles each. In chop state A (8 cycles) the tested path's
   P side is switched onto MOP, its code is 8 and its trim DAC sits at the trial level. In state B
   (9 cycles) the quad is reversed, the code is 7 and the trim DAC sits one level below the trial.
   The other path holds code 8 with its quad in one state. The comparator zeroes through state A,
   samples at its end and decides at the end of state B.
3. The codes are stored, TRIM falls and LOEN rises. The divider starts, the quad bias returns to
   its divider, and lotrim hands the codes and the gain setting back. DONE follows 16 cycles later,
   about 8 us after EN.

The chop reverses the tested path, so the difference of the two states is twice the path's offset
plus trim. The load mismatch, the held path's current and the comparator's own offset are the same
in both states and cancel. With code 8 in state A and 7 in state B the difference reads the mean of
the two codes, which is the code table's centre. The trim DAC's levels are (m + 1/2) LSB with no
zero code, and state B holds the level one LSB below the trial, so each decision tests the integer
between the two and the kept level ends within half an LSB of the offset.

## Blocks in trim mode and in standby

| Block | Trim mode (TRIM high, LOEN low) | Standby (EN low) |
|---|---|---|
| bias | IBDIV and IBDRV held at VSS | IREF path opened, VBP at VDD, IBDIV and IBDRV at VSS, the loop's FEED and IBP at VDD and SENSE at VSS |
| ckgate | clock passed | clock held low inside the IP |
| dac4 | codes from lotrim | sources off (VBP at VDD) |
| trimdac | levels (m + 1/2) LSB, about 0.4 uA | sources off, mirror inputs clamped to VSS |
| bbcore | top setting | diodes, filters and arrays at VSS through the trim DACs' clamps |
| mixer | each quad gate bias node at VDD or VSS from HIP, HIN, HQP, HQN through 20 kOhm | quad bias divider switched off, gates at VSS |
| comparator | inputs switched onto MOP and MON, zeroing and deciding | inputs open, no current, CMP low |
| div2 | current at zero | current at zero, the loads' PMOS header off |
| driver | current at zero | current at zero, the pair's gates at VSS |

The hold switches sit behind the 20 kOhm gate feeds, off the LO path. In operation the comparator's
8 um input switches are open and add about 6 fF at each mixer output.

## Normal operation

The chain bench at tt, before the trim was added (9667a8b, `signoff sim signoff/elmtx.toml chain
--corner tt`) and with every trim block in place and the trim codes at 0 (the same command on this change, run
by `signoff run signoff/elmtx.toml`). pout moved by 0.03 dB, cim3 by 0.22 dB and ssb by 0.14 dB.

| Figure | Before | With the trim blocks | Allowed move |
|---|---|---|---|
| pout (dBm) | -0.803 | -0.834 | 0.1 dB |
| cim3 (dBc) | 52.30 | 52.52 | 0.5 dB |
| ssb (dBc) | 47.69 | 47.83 | 0.5 dB |

Code 0 of each trim DAC leaves half an LSB (0.2 uA) on its P side, 0.4% of the diode's standing
current, which is part of the run above.

## Results

All from `signoff run signoff/elmtx.toml` on this change in a fresh clone (`bash .ci/run`), with 16
model samples a corner and the block rows' samples as signoff/elmtx.toml gives them.

| Figure | Result | Limit |
|---|---|---|
| LO leakage after trim, 3 sigma (model) | 30.5 dBc (ss_hot) to 40.5 dBc (ss_cold); every sample at 46.9 dBc or above | at least 33 dBc, missed at ss_hot |
| LO leakage before trim, 3 sigma (model) | 24.0 dBc (ss_cold) to 31.1 dBc (ss_hot) | 27 dBc, stretch |
| residual DC error after the search | -0.124% to +0.120% of full scale | +-0.2% |
| trim DAC LSB, range, smallest step | 0.386 to 0.453 uA, at least 12.17 uA, 0.376 uA | 0.3 to 0.5 uA, 11 uA, above 0 |
| trim DAC noise against the baseband's (.noise estimate) | 0.068 to 0.077 | at most 0.1 |
| comparator residual, 3 sigma with a noise estimate | -0.156 / +0.179 mV | +-0.25 mV |
| comparator load on the mixer output | 0.053 to 0.066 dB | at most 0.1 dB |
| decision pair, sampled difference against the states' means | 0.0018 (ff_cold) and 0.0043 LSB (ss_hot) | +-0.25 LSB |
| decision pair, wrong decisions | 0 | 0 |
| O-QPSK EVM of the samples before and after trim | 5.44 to 6.19% before, 5.44 to 6.01% after | 10%, stretch (before) |
| standby current, tt | 0.11 uA | at most 1 uA |
| standby current, ff, 85 C, 1.26 V, low R and C | 4.8 uA | at most 10 uA |

The 3-sigma figure after trim misses at ss_hot although every sample there lies at 46.9 dBc or
above (median 51.2 dBc). The statistic, mean less three sigma of the per-sample dB figure, is pulled
down by the two best samples, at 67.5 and 75.1 dBc, where the residual offset nearly cancels the
mixer's own feedthrough.

The trim is found at eight array units and kept at every setting. Offsets average over the units
rather than scale with the width, so at one unit, which settings 0 to 4 use, the leakage after trim
is 28.1 dBc (ss_hot_bcs) to 29.3 dBc (tt) at 3 sigma, against 21.8 to 31.6 dBc before. At two units
it is 35.0 to 38.1 dBc, at four units 21.0 (tt) to 38.8 dBc, and at eight 30.5 to 40.5 dBc.

## Open

- The wake time is measured only by `make cosim` (Start-up trim and wake with the logic in the
  loop), outside the sign-off: 7.64 us from EN to the output within 0.5 dB at tt, before the standby
  switches of the divider and driver were added.
- In the same runs the trim codes found with the logic in d_cosim are 2 to 3 LSB more negative than
  the search deck's, on both paths of both samples. The cause is not found.
