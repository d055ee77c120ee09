Design review of the elmtx plan
===============================

The plan went through one design review before design work, which worked concrete cases through
it, and the plan was fixed afterwards. A second set of cases came later from another reading of the
plan and the specification. Each finding keeps the run that covers it. "Sign-off run" below means
``signoff run signoff/elmtx.toml`` at the sign-off corners, and the figures are from that run unless
another command is named. The rows below R12 were answered with five corners (tt, ss_hot,
ss_hot_bcs, ss_cold, ff_cold) and the drawn core extracted in every bench; the earlier rows keep the
four corners and the netlists of their own run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Result
   * - R1
     - Driver power taken as i^2 R / 2; with a differential load, 4 mA into 170 ohm gives -6.1 dBm
     - fatal, pout
     - Tail about 9.1 mA at DT = 3, 576 ohm balun ratio, steering at most 65%
     - chain pout at every corner; drvcw at every corner (``make runs``)
     - pout met: -2.91 dBm at ss_hot to -0.09 dBm at ff_cold. drvcw at 0.15 V: -1.29 dBm (ss_hot), -0.03 dBm (ss_cold)
   * - R2
     - I and Q quads add in the wanted sideband, so the mixer line is twice the plan's and drove the driver into its tail limit
     - fatal, cim3 and pout
     - Level chain redone; load 185 ohm a side; the driver's 0.32 pF input sets the mixer pole near 2.1 GHz
     - chain prints driver_input_vpk and mixer_drop_max_v
     - Driver input 0.166 V peak at tt and 0.168 V at ss_cold; largest load drop 0.476 V (tt) and 0.479 V (ss_cold), above the plan's 0.4 V, with the quads still switching
   * - R3
     - PMOS bleed across the load went to triode as the mirror units scaled; a 6 dB step became 18 dB
     - fatal, gain_step_error, cim3
     - No bleed; the load steps are rppd legs switched to VDD
     - gain bench at every corner, printing each setting's mixer DC level (mixer_dcN_v)
     - No collapse: every step lies between 1.65 and 3.41 dB, and the mixer's DC level moves from 1.19 V (lowest setting) to 0.81 V (top) at tt and from 1.13 V to 0.75 V at ss_cold (``signoff sim signoff/elmtx.toml gain --corner tt`` and ``--corner ss_cold``). The row is missed (next line)
   * - R4
     - Switching only the load resistor moves the output pole, giving a 1.78 dB step
     - serious, gain_step_error
     - Leg capacitors were tried and removed (an off leg still loads the output); legs sized from transient CW runs instead
     - gain bench at every corner
     - First attempt missed (span 22.96 to 24.42 dB, step error up to 1.35 dB). The second attempt (D2) meets both at every corner. At the crossing of fast transistors with high R and C the top step fails (D8)
   * - R5
     - Counter-IM3 contributors summed in phase miss 35 dBc
     - serious, cim3
     - Budget summed in amplitude; baseband filter and code table kept low in -3fBB
     - chain cim3 at every corner and at ff, 85 C, 1.14 V
     - Met: 38.6 dBc (ff_cold) to 41.7 dBc (ss_hot). At ff, 85 C, 1.14 V (``signoff sim signoff/elmtx.toml chain --corner ff_cold --at temp=85 --at vdd=1.14``): 41.7 dBc, with -2.72 dBm of output power
   * - R6
     - I_DC of 20 uA puts the diode near weak inversion; -44.6 dBc at ff_cold
     - serious, cim3
     - I_DC 50 uA (five 10 uA units); filter RC floor checked at ff_cold
     - bbline at tt and ff_cold (``make runs``)
     - -3fBB line 54.3 dBc (tt) and 53.6 dBc (ff_cold) below the tone, against the table's own 51.5 dBc; 43.8 dBc at ss_hot
   * - R7
     - Driver at 73% steering with 3fLO-fBB 16 dB down gives -39.5 dBc alone
     - serious, cim3
     - Steering near 60%; tail at DT = 3 in every gain setting
     - drvtwotone at tt and ss_cold; chain cim3
     - 46.9 dBc (tt) and 46.4 dBc (ss_cold) at DT = 3 with the input line 20 dB down, against the -46 dBc share; chain met
   * - R8
     - Driver stack rule forced the pair's Vdsat under 0.113 V
     - serious, cim3 and pout at ss_cold
     - Input AC-coupled with a replica gate bias; tail at Vdsat plus 0.05 V
     - drvstack at every corner; the chain's stack margins
     - Open (D3): the cascode is under its Vdsat at the trough at every corner. The chain's cim3 still reads 46.1 dBc or more
   * - R9
     - 3-sigma rows on long-tailed per-sample figures fail 32% of seed sets at the planned spreads
     - serious, irr and bb_dc_error
     - Budgets set on each row's own statistic
     - bbdc (30 samples) and divphase (16 samples, 2 frequencies) at the five sign-off corners, the core's own bbdc (30 samples) at tt, ss_hot, ss_cold and ff_cold, iqgain and mixmc in ``make mc``, irr (model, 16 samples at the five corners)
     - First run, four corners on the schematic core: bb_dc_error within -1.55% / +1.50% at 3 sigma against 3% (ff_cold worst); div_phase within 0.82 degrees at 3 sigma against 2, sigma 0.24 to 0.26 degrees; I/Q gain sigma at most 0.23% (D4). The figures at five corners are under E3 and in the datasheet
   * - R10
     - A fault planted in the mirror moves nothing that the model sees
     - serious, faults
     - A Q-only slip outside the drawn core, in a block that the model's runs simulate: the Q buffer's route estimate in div2 entered as 100 fF a side instead of 10 fF (tests/faults/div2_q_route_load.patch), caught on irr
     - signoff's faults check on irr (16 samples at every corner, model bench); irr in the sign-off run without the fault
     - Without the fault, irr at 3 sigma over 16 samples is 31.6 dBc (ss_cold) to 37.0 dBc (ss_hot) against 28, in the sign-off run of ``bash .ci/run`` (commit 8b22fa4). With it, signoff's faults check reran irr at every corner and the row failed: 12.4 dBc at 3 sigma over 16 samples at ss_hot, every sample 12.4 to 16.4 dBc. The slip turns the mixer's I/Q phase error to about -20 degrees and more, which the model sees through its mixer runs
   * - R11
     - CPU budget summed wrong and left out faults and layout
     - minor, CI time
     - Each bench states its minutes. The chain and gain benches run the trapezoidal rule at a set step and reltol, chosen by ``make convergence``; the drawn core is simulated with its fingers merged; the model's decks run as separate processes, three at a time, on shorter converged mixer cases (``make model-convergence``); the two sign-off configurations run side by side
     - one sign-off run with its faults on 8 cores, in a fresh clone
     - ``bash .ci/run`` in a fresh clone with an empty HOME on 8 cores (commit bac5d22): 21.9 min of wall time and 150 CPU minutes, against 30 min and 180. elmtx's spec group took 926 s, with the chain at 9 to 11 min a corner under the full load, and its faults 359 s, of which the irr fault's 80 model samples took 11 min of run time. bbcore's sign-off ran beside it in 19 min of run time. The bench table is in CI time of the chain and gain benches. The first run on the extracted core took 111 min (commit 8b22fa4)
   * - R12
     - LO leakage referred to full scale instead of the filtered tone
     - minor, lo_leakage
     - DC error referred to the tone; filter loss carried in the level chain
     - model lo_leakage at its 16 samples and four corners; the model's tone current at the quads (tone_ua) and filter loss at 4 MHz at each corner, from its core and filter runs
     - In the sign-off run (``bash .ci/run``, model bench) the model's tone current at the quads is 883 uA (ss_hot) to 1081 uA (ff_cold), after a filter loss at 4 MHz of 0.38 dB (ff_cold) to 1.03 dB (ss_hot) at the top width, and LO leakage is referred to that tone. With no mismatch the LO line is 54.6 to 59.4 dBc below the wanted line. At 3 sigma over 16 samples a corner it is 20.6 dBc (ss_cold) to 23.8 dBc (ss_hot), short of the stretch row's 27 dBc before trim, because the DACs' and mirrors' DC offsets set it. Listed, with the start-up trim that the specification puts later

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - S1
     - pout and cim3 are binding on the extracted core, but the chain runs the schematic bbcore, so a drawn core whose wiring loads the filter could ship at 34 dBc
     - serious, pout and cim3
     - bbcore is drawn (Core layout), and signoff/elmtx.toml gives it its layout, so every elmtx bench, the chain at every corner included, simulates the extracted core. The drawn gate buses add 0.2 pF to ground on each path's F2 node and lower the filter corner from 10.9 to 10.2 MHz at tt (bbac)
     - chain at every corner in the sign-off run, on the extracted core; ``make core``

Findings of the review of the first cut
---------------------------------------

The first whole-chain cut was read as at a design review (netlists, benches, docs, the sign-off run
and waveforms of the quad common source at ss_hot). Each finding has its run below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 18 18

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Result
   * - D1
     - Chain and gain benches drove a 4.88 GHz LO and the gain bench measured at a fixed 2.44 GHz; the tank peaked at 2.44 to 2.49 GHz
     - serious, pout, cim3, gain
     - Every bench runs at the 4.8 GHz LO, the gain bench measures at flo/2 from its own parameter, and the chain's waveform file carries the LO for the spectrum script. The tank trim went to 8 um and the balun lattice to 2.4425 GHz, the band centre
     - chain and gain at every corner; drvcw band sweep; balunac
     - drvcw: gain within 0.11 dB from 2405 to 2480 MHz at every corner and crossing. balunac: 0.67 to 0.69 dB of loss across the band
   * - D2
     - Output array 0.009 V above Vdsat at ss_hot under a 116 mV 2fLO ripple at the quad source; pout 0.09 dB above its limit; gain span and step error missed
     - serious, pout, gain_span, gain_step_error
     - arraycw separated the causes: the array's output conductance costs 0.12 dB of a unit doubling, a larger LO does nothing, and the array's own 0.15 pF is too little to hold the source through the LO crossings. 1 pF of cap_cmim on each quad source and a quad gate bias of 0.95 VDD fix the dip. The rest of the top-step compression is in the quads' output swing, so the gain table now has eleven settings with nominal steps from the tt run rounded to 0.5 dB (2 dB for the two top steps) and DT = 1 at the lowest setting
     - arraycw at every corner (``make runs``); chain and gain at every corner
     - Array 0.098 V (ss_hot) to 0.368 V above Vdsat in the chain on the schematic core. Gain span 26.84 to 28.30 dB and step error at most 0.46 dB at every corner (second recorded attempt, met). pout margin short of the 1 dB aim at ss_hot (listed). cim3 46.1 dBc or more
   * - D3
     - Driver pair and cascode out of saturation at the ss_cold trough with the 576 ohm balun
     - serious, cim3
     - drvstack is now a transient at the carrier that prints every stack device's margin at each corner's own trough, and the chain prints them over its window. Not fixed: the cascode's gate sits at VDD, so it needs 1.1 to 2.3 dB less drain swing, which the output power at ss_hot does not leave
     - drvstack at every corner; chain
     - Open (listed). In the chain the cascode is 0.10 to 0.22 V under its Vdsat at the trough at every corner and the pair 0.040 V under at ss_cold. drvtwotone still reads 46.97 dBc at tt and 46.47 dBc at ss_cold
   * - D4
     - No I/Q gain mismatch bench
     - serious, irr
     - iqgain: two DACs, the core and the mixer as load, codes 15 and 0 in both paths, Q swing against I
     - iqgain with 30 samples at every corner (``make mc``)
     - Sigma 0.14% (ss_hot) to 0.23% (ss_cold, ff_cold) against the 0.33% budget, means under 0.06% (Mismatch runs)
   * - D5
     - Mixer and LO path never run with mismatch
     - moderate, irr, lo_leakage
     - mixmc: div2 at 4.8 GHz, the core at mid-scale, the mixer into the driver and balun; three runs give the LO line and the I and Q lines at the mixer output
     - mixmc with 16 samples at every corner (``make mc``)
     - LO feedthrough of the quads and divider 1.3 to 2.8 uA mean (46.7 to 53.8 dBc below a 70 uA tone); mixer and divider gain error sigma 0.14 to 0.19%; I/Q phase at the mixer output sigma 0.28 to 0.34 degrees, at or just over the 0.33 degrees that the plan gave the divider alone
   * - D6
     - div2 carried a 0.2% longer load in the product to leave its balanced operating point in simulation
     - moderate, product
     - div2 is symmetric. The divider benches, the chain and the gain bench inject 2 uA for 200 ps into the master latch output at the start
     - divstart at every corner; the div_start fault
     - div_start 0.82 ns (tt, ss_hot, ss_cold) and 0.41 ns (ff_cold); 2.04 ns at tt without the kick. The planted fault still stalls the divider (30 ns, row missed)
   * - D7
     - Doc tables came from scratch decks that were not committed
     - moderate, records
     - The operating point, filter, balun and driver input tables now come from committed benches (bbop, bbac, balunac, drvin). Figures from scratch runs of earlier designs were dropped from the notes, and what they showed is kept in words
     - review of every file in doc/ for figures without a committed deck
     - Every figure in doc/ names a committed deck, make target or commit
   * - D8
     - Gain bench and the passive-against-transistor crossings never run
     - moderate, corners
     - ``make crossings`` runs bbdc, divstart, divphase, drvcw and gain at four crossings (slow and cold at 1.26 V, fast and hot at 1.14 V, and the passives crossed against the transistors)
     - ``make crossings``, results in Crossings
     - Every block works at every crossing. The top gain step fails at ff, -40 C, 1.26 V with high R and C (0.08 dB against its nominal 2 dB), because the quads reach triode under the top setting's load drop. Not mended, listed

Findings of the review of the extracted sign-off
------------------------------------------------

The signed-off chain was read again as at a design review, with short CW, divider and model runs.
Each finding has its run below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 18 18

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Result
   * - E1
     - Slow transistors at 85 C and 1.14 V with low R and C: rppd 18% lower lowers the mixer's 185 ohm load and the divider's swing, and the chain read -2.92 dBm, 0.08 dB from the limit. The sign-off corners paired slow transistors with high R and C only
     - serious, pout
     - ss_hot_bcs is a sign-off corner. poutcw split the loss about equally between the mixer load and the divider swing. The bias block now sets the divider current, and half of the driver current, from the reference diode's VGS across a replica rppd, so the divider's swing holds and the driver's gain makes up the mixer load where rppd is low (Output power at slow transistors with low R and C, second recorded attempt)
     - chain and gain at the five corners in the sign-off run; poutcw, biasop and biaskick at the five corners
     - In the sign-off run of ``bash .ci/run`` (commit bac5d22, extracted core): pout -2.01 dBm at ss_hot_bcs (was -2.92), -2.29 at ss_hot, -0.80 at tt, -0.10 at ss_cold and 0.17 at ff_cold, so at least 0.71 dB of margin at every corner. The 1 dB aim is still missed at ss_hot (listed). cim3 47.2 to 56.2 dBc, ssb 40.8 to 48.6 dBc, pdc 22.84 mW at tt, gain span 26.80 to 28.29 dB with step error at most 0.47 dB. At ss_hot_bcs the driver pair is 0.025 V under its Vdsat at the output trough (listed with D3)
   * - E2
     - Each latch's clock device is driven single-ended, so LO skew moves the slave's clock against the master's: 2 degrees of skew gives -0.65 degrees of I/Q phase at tt
     - serious, margin
     - Not mended. It comes with the divider's next rework
     - divphase with skew and amplitude imbalance, not yet built
     - Open, listed in signoff/pending with its figure
   * - E3
     - bbdc divided by an ideal 1.2 mA, where the full scale at the quads is 1.11 to 1.17 mA, and the row ran at tt only
     - moderate, bb_dc_error
     - bbdc takes each path's full scale from its own codes 14 and 1 in the same run (15/13 of half their difference) and prints the smaller as full_scale_ma. The rows run at their locked corners, the chain's at five and the core's own at four, with the drawn core's fingers merged as multi-finger devices (make extracted)
     - bbdc, 30 samples at each corner, in both sign-off runs
     - Full scale at the quads 1.06 to 1.27 mA over the samples (mean 1.09 mA at ss_cold to 1.24 mA at ff_cold). bb_dc_error at 3 sigma -1.84% / +2.12% (ff_cold worst, tt -1.50% / +1.74%) against 3%, and the core's own row reads the same at its four corners, since both runs simulate the same merged netlist with the same seeds. The merged netlist against Magic's per-finger one at tt (``make merged-check``, 30 samples each): sigma of the larger path 0.541% against 0.486%, and 3 sigma -1.50% / +1.74% against -1.41% / +1.51%. The two draw their mismatch in another order, and the difference lies within the spread of a 30-sample sigma (about 13%)
   * - M1
     - model_agreement compared CW power at static codes with a CW chain run, so the fitted filter, the code hold and the code table never entered it; a filter pole slipped by a factor of 2 left it unchanged
     - serious, model_agreement
     - The figure is now the sum of a tone term and a CW term. The tone deck clocks both DACs through the code table into bbcore, and the model's envelope of the same codes, through its hold and fitted filters, is held against it; the CW term holds the conversion and the driver against a whole-chain run (Error-and-noise model, Agreement with the transistors)
     - the model bench at the five corners; ``make model-slip`` (the planted tests/faults/model_pole_slip.patch on a copy); the pytest cases on the slip
     - model_agreement -0.62 dB (ss_cold) to -0.15 dB (ff_cold) at the five corners in the sign-off run. With the poles at half their frequency, ``make model-slip`` reads tone_error_db -1.42 dB and pout_error_db -1.77 dB at tt, and the row fails. A pole at twice its frequency moves the tone only 0.3 to 0.7 dB, because the filter costs the tone only 0.65 dB at tt, which the model notes state
   * - M2
     - A waveform or AC file cut at a line end was read without error
     - moderate, model input
     - Every AC, noise and tone file that the model reads is checked for the point count and the first and last abscissa that its deck asked for
     - tests/cases/ac_cut_at_line_end.txt in the pytest cases (``make test``)
     - The cut file (11 of 17 points) fails the read, and a mismatch in any file stops the bench with a non-zero exit

Findings of the review of the trim and standby plan
---------------------------------------------------

The plan's start-up trim and standby were read once more against the specification before they were
built, with cases worked by calculation. The trim was then built as the plan gives it, except where
the results column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 18 18

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Result
   * - T1
     - With the codes at a 7/8 pattern and each chop state 8 cycles long, the chop inverts the tested path's 16 MHz ripple together with its offset, so two synchronous samples hold 8 to 12 LSB of ripple; with two bias nodes the Q quad's inverted LO makes the chop read DI - DQ
     - fatal, trim
     - Four quad gate bias nodes, each taken to VDD or VSS from its own hold pin; the other path's quad and code held static. The 7/8 pattern with its phase inverted with the chop was built first and still left 3.1 LSB in the comparator's difference at tt, because its input network filters the ripple differently while zeroing and while comparing. The tested path now holds code 8 through state A and 7 through state B, which reads the same mean with no ripple (Start-up trim and standby design failures)
     - trimpair (one decision pair as a transient with the LO stopped) at ss_hot and ff_cold, rows trim_pair_ripple and trim_pair_decisions
     - In the sign-off run of this change the sampled difference lies 0.0018 LSB (ff_cold) and 0.0043 LSB (ss_hot) from the states' means, with 1.15 and 1.17 mV a trim LSB, and both decisions are right at both corners. The clock-rate pattern read -3.1 LSB at tt in an earlier version of the same bench, not kept
   * - T2
     - The 40 dBc target cannot close on the row's statistic, because the mixer's own feedthrough alone scales to 38.5 dBc at ss_hot; the trim DAC's range was sized from a misread
     - serious, lo_leakage
     - At least 33 dBc after trim at every corner; trim DAC LSB about 0.4 uA over +-12.6 uA with (m + 1/2) levels, so the search ends within half an LSB; comparator residual 0.25 mV at 3 sigma
     - model bench (lo_leakage_trimmed, 16 samples at five corners); trimdac, trimnoise, comparator and trimsearch rows
     - Sign-off run of this change in a fresh clone: LO leakage after trim 30.5 dBc (ss_hot) to 40.5 dBc (ss_cold) at 3 sigma against 33, missed at ss_hot although every sample there lies at 46.9 dBc or above (listed); before trim 24.0 to 31.1 dBc. Trim DAC LSB 0.386 to 0.453 uA, range at least 12.17 uA, smallest step 0.376 uA; comparator residual -0.156 / +0.179 mV at 3 sigma; search residual within -0.124% / +0.120% of full scale (2 samples a corner)
   * - T3
     - After reset txctl holds setting 0 (one unit, RL = 11), where a trim LSB is 55 uV at the comparator; a trim at eight units keeps 0.88 of the leak at one unit
     - serious, trim
     - lotrim forces the top setting (MW = 111, RL = 00, DT = 11) through the search; the model prints the leak after trim at every array width and the datasheet states it for settings 0 to 4
     - lotrim bench (the forced setting checked on every cycle of every search); the model's lo_leakage_trimmed_w1 to _w8 figures
     - lotrim bench: 0 failures in 93,543 checks. LO leakage after trim at 3 sigma by array width (model, sign-off run of this change): 1 unit 28.1 to 29.3 dBc, 2 units 35.0 to 38.1, 4 units 21.0 (tt) to 38.8, 8 units 30.5 to 40.5; at 1 unit before trim 21.8 to 31.6. The datasheet states the figure at settings 0 to 4
   * - T4
     - The quad gate bias divider stays on in standby (about 40 uA at ff, 85 C, 1.26 V); a running CK costs about 4.6 uA; a shunted IREF keeps 50 uA flowing
     - serious, standby
     - The divider is switched by EN, CK is gated inside the IP (ckgate), the IREF path is opened by a PMOS in its own well and the diode held at VSS. The first standby run also found the bias loop holding itself on at leakage (6.3 uA at tt), so its FEED and IBP go to VDD and SENSE to VSS
     - standby bench from a transient with CK running, at tt (standby_idd) and at ff, 85 C, 1.26 V with low R and C (standby_idd_hot)
     - 0.11 uA at tt against 1 uA and 4.8 uA at ff, 85 C, 1.26 V against 10 uA, both met. The first standby run read 18.7 uA there: the divider and driver tails leaked with the rest of their stacks on, so the divider's loads now hang from a PMOS header and the driver's pair gates go to VSS in standby (pout moved -0.06 dB at ss_hot_bcs)
   * - T5
     - The CPU table counted four corners and a 15 minute fault phase; at the recorded 90 s a model sample the irr fault alone is about 140 CPU minutes, and a 12 minute chain needs more than the levers named
     - serious, CI time
     - Measured times in doc/ci_time.md; the trim's decks set from convergence runs; the search runs operating points with hints so that each converges directly
     - one timed run of ``bash .ci/run`` in a fresh clone, each bench's CPU time from the sign-off folders
     - ``bash .ci/run`` at commit 1872835: 44.5 min and 240 CPU minutes on 8 cores, against 30 min and 180, missed and listed. The trim's own benches take about 27 run-minutes, and the rest of the rise is the trim's devices in every chain point and the model's larger core deck, which the irr fault reruns (doc/ci_time.md)

Runs not done
-------------

- The chain was not run at slow transistors, -40 C and 1.26 V (Crossings).
- The driver was not run with mismatch.
