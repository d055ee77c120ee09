# Crossings

The sign-off corners pair slow transistors with high R and C at the low supply, slow transistors
with low R and C at 85 C and the low supply, and fast transistors with low R and C at the high
supply and -40 C. The specification's ranges allow other combinations, so before the corners count
as closed we run each block's shortest bench once at the crossings, outside CI. `make crossings`
runs them through bench/crossings.toml, which adds them to the sign-off configuration. The core is
the extracted layout in every run.

The table below is from the run made when ss_hot_bcs was still a crossing. It has since become a
sign-off corner, so the chain and every locked row now run there in CI, and `make crossings` leaves
it out.

| Crossing | Transistors | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | -40 C | wcs |
| ff_hot_lv | ff | 1.14 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.26 V | -40 C | wcs |

The blocks and their benches are dac4 and bbcore (bbdc, no mismatch), div2 (divstart, and
divphase at 4.7 and 5.0 GHz), the driver (drvcw) and the whole chain at every gain setting (gain).

## Results

All figures are from one run of `make crossings`. Its first line stops with a non-zero status on
the row missed at ff_cold_wcs (below), so its second line (divphase) was run on its own.

| Crossing | Gain span | Smallest step | Step error | Top step (nominal 2 dB) | div_start | Divider phase, 4.7 / 5.0 GHz | drvcw at 0.15 V |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 27.55 dB | 1.95 dB | 0.32 dB | 1.95 dB | 0.42 ns | 0.000 / 0.000 deg | 0.18 dBm |
| ff_hot_lv | 27.67 dB | 1.81 dB | 0.35 dB | 1.90 dB | 0.83 ns | 0.000 / 0.000 deg | -1.23 dBm |
| ss_hot_bcs | 27.74 dB | 1.94 dB | 0.56 dB | 2.56 dB | 0.83 ns | 0.000 / 0.000 deg | -1.35 dBm |
| ff_cold_wcs | 25.69 dB | 0.08 dB | 1.92 dB | 0.08 dB | 0.42 ns | 0.000 / 0.000 deg | 0.05 dBm |

bbdc reads the expected currents with no mismatch at every crossing (1.43 to 1.63 mA and 0.48 to
0.55 mA into the quads for codes 14 and 1), so the DACs and the core work there. The driver's band
tilt stays within 0.11 dB from 2405 to 2480 MHz.

## Failure at ff_cold_wcs

The gain table's top step, from setting 9 (RL = 1) to setting 10 (RL = 0), gives 0.08 dB at fast
transistors with high R and C, against its nominal 2 dB, so the step error row would fail there
(1.92 dB against 1 dB) and the table is only just monotonic. The span still holds (25.69 dB), and
the top setting still gives -7.85 dBV at the load, about -0.9 dBm. At the top setting the mixer's
DC level falls to 0.80 V there, the lowest of all crossings and corners, because the high-R load
drops more with the fast array's current. The quads then run close to triode at the output
trough and the last load step adds swing that they cannot carry. This is not mended. It is listed
in signoff/pending (gain_top_step_crossing) and noted in Mixer and chain design failures.

## Chain at the crossings

The chain ran once at ff, 85 C, 1.14 V with low R and C (the ff_hot_lv crossing), on the schematic
core: `signoff sim signoff/elmtx.toml chain --corner ff_cold --at temp=85 --at vdd=1.14`. It read
-2.39 dBm of output power, 53.4 dBc of counter-IM3 and 48.1 dBc of sideband suppression, so the
output power row holds there with 0.61 dB to spare.

At the same transistors, temperature and supply with high R and C, output power fails: it misses
-3 dBm, while counter-IM3 holds. With typical R and C there it has almost no margin. These come
from a run of the chain outside the project's targets, at the top gain setting with the
specification's 4 MHz tone from the code table at 32 MS/s, the LO at 0 dBm a side through 50 ohm,
the balun into 100 ohm, the extracted core and a 50 uA reference; its figures are not quoted here.
The driver's tail current is lowest at this point, because half of it is set across a replica
rppd, and the high-R mixer load leaves the quads the least headroom at 1.14 V. The miss is not
mended. The specification lets a miss at a crossing be listed, and signoff/pending lists it
(chain_crossings).

The chain was not run at slow transistors, -40 C and 1.26 V; the gain bench's CW run at setting 10
is the nearest figure for output power there.
