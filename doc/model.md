# Error-and-noise model

The model is a complex-envelope simulation of the chain at one corner, built from block runs at
that corner. It follows the signal as the transistors carry it: 4-bit codes at 32 MS/s, the
mirror's DC transfer, each path's filter, the mixer's conversion into the 2.4 GHz line at the
driver input, and the driver with its balun into 100 ohm. It gives the figures that the chain
bench cannot reach in CI time (image rejection per mismatch sample, LO leakage, O-QPSK EVM) and
the CW output power that is compared with the transistors. The code is in model/, and its tests
run with `make test`.

## Equations

The baseband currents at the quads are

    iI(t) = hI(t) * I_I[cI(t)],   iQ(t) = hQ(t) * I_Q[cQ(t)]

where cI and cQ are the codes held for one 31.25 ns period each, I_I and I_Q are the differential
quad currents of the 16 codes at the top gain setting (offset and DAC unit mismatch included), and
hI and hQ are the filters, each normalised to a DC gain of 1 so that the DC gain stays in I_I and
I_Q. The complex envelope at the driver input, against the carrier at fLO/2, is

    v(t) = C_I iI(t) + C_Q iQ(t) + F

with the conversions C_I and C_Q (V peak per A) and the LO feedthrough F (V peak). For exact
quadrature C_Q = +j C_I, and the wanted line is the upper sideband. Every phasor P is taken with
out(t) = Re(P exp(j w t)). The envelope at the load is

    y(t) = G(|v(t)|) v(t)

where G is the driver and balun's complex gain against the input amplitude, interpolated in
magnitude and in unwrapped phase. A line of peak phasor Y at the load gives |Y|^2 / (2 x 100 ohm).

Each filter is fitted from its AC response by vector fitting (scikit-rf), with up to eight poles.
The fit with the fewest poles whose error stays within 0.003 of the DC gain at every point is
kept, and a response that no stable fit reaches fails. The fitted poles are a state space that is
discretised with a zero-order hold on a grid of 32 points a code (0.98 ns), which is exact for
held codes.

## Figures

| Figure | Definition |
|---|---|
| pout_dbm | wanted line at +4 MHz from the carrier |
| irr_dbc | image rejection of the modulator, from its I/Q gain and phase error at 4 MHz |
| tone_image_dbc | wanted line over the image at -4 MHz, with the code table's own image in it |
| lo_leakage_dbc | wanted line over the line at the carrier |
| cim3_dbc | wanted line over the counter-IM3 line at -12 MHz |
| tone_ua | the tone's line in iI + j iQ at +4 MHz, the per-path peak of the filtered tone |
| CW output power | the carrier line for two static codes |
| evm_pct | O-QPSK EVM, simulated error and noise estimate added in rms |

The image rejection is the textbook one, (1 + g^2 + 2 g cos p) / (1 + g^2 - 2 g cos p), where
g and p are the magnitude and the departure from +90 degrees of G_Q / G_I. Each path's gain G is
the slope of its code transfer (a least-squares line over its codes), times its fitted filter at
4 MHz, times its conversion C. The code table's tone has an image of its own at -47.2 dBc from the
4-bit quantisation, which is a property of the test signal and not of the chain. It is left out of
irr_dbc and kept in tone_image_dbc, which is what the chain bench's sideband figure sees.

The tone figures use the joint code table of the chain bench, in its periodic steady state over
one coherent 250 ns window. The state at the start of the window is solved exactly, so slow
poles need no settling time. LO leakage is therefore referred to the filtered tone, with the
filter's loss at 4 MHz in it.

For EVM the codes carry an IEEE 802.15.4 O-QPSK frame (2450 MHz PHY): the preamble, the SFD and
26 random symbols from a fixed seed, 1152 chips in all. The chips are half-sine pulses at
2 Mchip/s with Q one chip behind I, at 7 codes peak around mid-scale, and each code holds the
value at the middle of its sample period. The envelope y(t) is compared with the ideal envelope
at every chip's peak (I chips at 2n + 1 chips, Q chips at 2n + 2) after the delay (in 0.98 ns
steps) and one complex gain are removed. Nothing else is taken out, so the LO line, the image and
the filter's ISI all count.

The noise part of EVM is an estimate. The output noise densities of the core's paths are taken
as flat over a 2 MHz channel (1 MHz of each path's baseband), converted with C_I and C_Q and the
driver's gain at the signal's rms amplitude, and referred to the same reference.

With the ideal parameters (linear codes, flat filter, exact quadrature, no noise) the EVM is
7.67%, all of it quantisation. A 16-level code has no zero, so every half-sine crossing sits half
a code off, and a real filter recovers part of that at the crossings where the chip changes sign.
The test that checks this value (`make test`) compares the chain with the codes alone.

## Parameters

Every parameter comes from block runs at the corner, and in a mismatch sample from runs of that
sample. Currents are differential, voltages are differential peak. The decks are in model/decks,
and `python3 -m model` runs them through the header and netlist that signoff gives the bench, so
bbcore is its extracted layout there.

| Parameter | Unit | Deck | Measured as |
|---|---|---|---|
| code_current_i, code_current_q | A, 16 each | core | DC current into each path's quads at each code, two DACs, bias and bbcore at the top setting with the mixer as load, offset and DAC unit mismatch included |
| filter_frequency, filter_i, filter_q | Hz, any scale | filter | small-signal quad current over DAC current of each path at mirror widths 0, 1, 3 and 7, 10 kHz to 100 MHz; the model uses width 7 |
| conversion_i, conversion_q, feedthrough | V/A, V | mixer | the 2.4 GHz line at the driver input in each case is conversion_i times the I quad current, plus conversion_q times the Q quad current, plus the feedthrough, solved over the case without a step and the tone-sized steps in I and in Q |
| driver_input_v, driver_gain | V, complex | mixer (nominal) | the lines at the driver input and at the 100 ohm load for the steps in I, output over input |
| noise_i, noise_q | A/sqrt(Hz) | filter | .noise of each path's quad current, rms over 100 kHz to 3 MHz |

The core deck holds the DAC clock low and sets each DAC slave latch for the operating point of
each code pair, so the filters have settled by definition. The nominal run takes all sixteen codes
on both paths. A mismatch sample takes the pairs (1, 14), (7, 8) and (14, 1), and the model uses
each path's least-squares line through its three codes.

The mixer deck feeds bbcore's diodes from DC sources at mid-scale (125 uA each) with a
differential step in one path, and drives the divider, the mixer, the driver, the balun and the
100 ohm load. The step of 140 uA is the tone's peak (6.96 codes of 20 uA). Each case restarts the
divider (with the 2 uA kick of the other benches) and reads the lines and the quad currents over
the last output periods. The nominal run has four cases (no step, 140 and 168 uA in I, 140 uA in
Q) of 11 ns at a 2 ps step, read over eight periods. A mismatch sample has three (no step, 140 uA
in I, 140 uA in Q) of 4.5 ns at a 3 ps step, read over five periods, because it needs only the
ratios (image and LO leakage), and its driver gain is left flat. A case whose divider started in
the other state (its output phase more than 45 degrees from the first case's) fails the run.

The nominal run also simulates the whole chain (deck chaincw) at the top setting with the codes
held at I = 14 and Q = 7, after the same latch set-up, and reads the carrier line at the load over
the last twenty output periods of 16 ns. pout_error_db is the model's CW output power for those
codes less that of the chain.

The model rejects a driver input that goes more than 10% beyond the highest measured amplitude,
because the gain beyond the curve is unknown.

## What the model leaves out

- AM-PM and compression beyond the measured driver curve.
- The mixer's own nonlinearity. C_I and C_Q come from steps as large as the tone's peak and are
  used at every level.
- In a mismatch sample, the DAC's and the mirror's departure from a line through three codes.
- Noise in the time domain. ngspice has no periodic noise analysis, so the noise is an estimate
  from .noise at the operating point, and the LO's switching of that noise is not modelled.
- Frequency dependence of the conversion and of the driver across the 4 MHz offsets. Both are
  taken at the carrier.
- Coupling between the paths, beyond what the block runs put into each path's parameters.
