# Start-up trim and wake with the logic in the loop

The bench cosim (bench/cosim.spice) runs one whole start-up of elmtx at tt: the IP as transistors
(the drawn core extracted, the other blocks as schematics) and the logic top elmtx_ctl running in
Icarus through ngspice's d_cosim. elmtx_ctl is wrapped by bench/cosim_top.sv, which only packs
its pins into vectors. The logic searches the trim codes on the comparator's real decisions, then
starts the LO path, and the output is followed through the balun into 100 ohm until it settles.
The run is outside CI and no row reads it. `make cosim` runs it on mismatch samples 1 and 2 (seeds
1 and 2 as signoff numbers them), runs the search deck trimsearch on the same samples, and
compares the codes (tools/cosim_codes.py).

## Set-up

| Signal | Drive |
|---|---|
| CK | 32 MHz, 100 ps edges, 50 ohm, first rising edge at 15.625 ns |
| RESET_N | released at 50 ns |
| GAIN, LOAD | GAIN = 10 (top setting), LOAD high from 90 to 125 ns, across the fourth CK edge |
| DI_IN, DQ_IN | constant 14 and 8, as in the gain bench |
| EN | rises at 200 ns, 100 ps edge, 1 kOhm |
| Logic outputs | change 0.5 ns after the CK edge, dac bridges with 100 ps edges, 1 kOhm to each pin |
| CMP | into the logic through an adc bridge at VDD/2 |
| LO | 4.8 GHz, 0.632 V from each 50 ohm side, as in the chain bench |
| Output | balun into 100 ohm |

The divider and the driver are held off until LOEN rises, at the 239th CK edge after EN (7.44 us).
The LO therefore starts only 100 ns before that edge. An earlier LO would change nothing in the
trim and would cost RF time steps over the whole search. The divider gets the chain's start-up
kick 5 ns after LOEN rises.

## Measurement

- The codes are read on the TI and TQ pins when DONE rises and printed as sign and magnitude
  (code_i, code_q).
- The output power is the mean square of v(out) over windows of 2.5 ns (six carrier periods). The
  final level is the mean of the last 20 windows, and the run ends 600 ns after LOEN rises.
- wake_us runs from EN to the end of the last window outside 0.5 dB of the final level, and done_us
  from EN to DONE.
- Codes agree when the two trim levels, (m + 1/2) LSB with the sign, differ by at most one LSB.

## Results

Every figure below was simulated before the divider and the driver took EN for their standby
switches, and none has been repeated on the design since.

| Sample | code_i cosim | code_i search | code_q cosim | code_q search | done_us | wake_us | Final level |
|---|---|---|---|---|---|---|---|
| 1 | -1 | +1 | -0 | +1 | 7.941 | 7.635 | -0.81 dBm |
| 2 | -2 | -0 | -3 | -0 | 7.941 | 7.652 | -0.67 dBm |

The wake meets its limit of 10 us with about 2.3 us to spare. The level is still 26 to 31 dB low
100 ns after LOEN rises, 1.4 to 2.1 dB low over the 50 ns before 200 ns, and within 0.5 dB from
190 to 210 ns on. These wake figures come from runs that ended 500 ns after LOEN rose, so their
final level is the mean from 450 to 500 ns. The wake therefore ends some 300 ns before DONE. We have not traced which node
sets the 190 ns.

The codes do not agree. In both samples and both paths the run with the logic ends 2 to 3 LSB
more negative than the search deck (about 1 uA at the diode), so the difference is systematic
rather than noise. The search takes each decision from two operating points with the clock
stopped, while this run takes it from the comparator with the DAC clocked, the 8/7 code pattern
and the chop running. The same trim at a ten times tighter reltol (1e-4) gave exactly the same
codes on both samples, so the difference is not the tolerance. We suspect an offset that only the
clocked DAC makes (clock feedthrough that differs between codes 8 and 7, for example), which the
search's operating points cannot see, but we have not shown it. Until that is settled the static
search and the trim as built are not known to agree, and `make cosim` fails on the comparison.

## Time step

ngspice holds one maximum step for a whole transient, so the deck cannot switch from the trim's
step to the chain's 10 ps at the LO's start. The trim runs with a 2 ns maximum step and reltol
1e-3, where the clock edges set the step. From the LO's start, a sine at four times the LO
frequency on a 1 uF capacitor paces the step by its truncation error (every step under 9 ps, mean
7 ps on a test circuit). The method is trap with KLU and reltol 1e-3, as in the chain, and
xtrtol=7 keeps the chain's trtol, which XSPICE would otherwise lower to 1.

We checked the RF step on sample 1 by rerunning its deck with the pacer at eight times the LO
frequency (half the step) up to 300 ns after LOEN rises, the part of the run that costs most. The
levels agree within 0.005 dB:

| Figure | Chosen (4 x LO) | Half step (8 x LO) | Difference |
|---|---|---|---|
| Output power, 50 ns before 100 ns after LOEN | -26.539 dBm | -26.534 dBm | +0.005 dB |
| Output power, 50 ns before 200 ns | -2.1588 dBm | -2.1595 dBm | -0.0007 dB |
| Output power, 50 ns before 300 ns | -0.7378 dBm | -0.7383 dBm | -0.0005 dB |
| wake_us | 7.6349 | 7.6374 | one window |

The half-step run takes its final level from 250 to 300 ns, not from the end of the run, which
moves the wake by one window. The trim's settings were checked by the codes, which do not change at
reltol 1e-4 (above).

## Run time

A run of sample 1 took 1790 s of CPU (136,674 time points, 39,061 of them rejected), within the
aim of 40 CPU minutes a run. The trim up to the LO's start took about 225 s and the 600 ns of RF
the rest, at a mean step of 7.2 ps. The pacer's steps are rejected about once in three, which a
fixed maximum step would not cost. The half-step check took 2246 s. With the run now ending
600 ns after LOEN, we expect about 1950 s a sample.

## Commands

`make cosim` holds the whole sequence: it compiles the wrapper and the RTL, writes the private
configuration build/cosim/elmtx.toml (signoff/elmtx.toml with the bench cosim added), runs the
search and the bench on samples 1 and 2, and prints the comparison. It has not yet been run end to
end with the deck as it now stands. The figures above come from these runs of its steps:

- Search codes: `signoff sim signoff/elmtx.toml trimsearch --corner tt --samples 2 -j 2 --out build/cosim/search`.
- wake_us, the final level and the run time: `signoff sim build/cosim/elmtx.toml cosim --corner tt
  --samples 2 -j 2 --out build/cosim/run`, with the deck ending 500 ns after LOEN rises. That run
  ended at the edge that raises DONE, so it printed no codes.
- Codes and done_us: `signoff sim build/cosim/elmtx.toml cosim --corner tt --samples 2 -j 1 --at
  lo_lead=-1e-6 --out build/cosim/codes`, where the LO never starts, which leaves the trim as it is
  and makes the run short (225 s of CPU a sample). `--at rel_tol=1e-4` added gives the tight run.
- Comparison: `python3 tools/cosim_codes.py build/cosim/search build/cosim/codes`.
- Half-step check: the run.sp of sample 1 from build/cosim/run with `.param pace_ratio=8
  after_release=300n` added before `.end`, run by ngspice in build/cosim/half_step, since signoff
  runs no single sample and cannot set after_release.
