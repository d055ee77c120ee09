Design review of the elmtx plan
===============================

The plan went through one design review before design work, which worked concrete cases through
it, and the plan was fixed afterwards. A second set of cases came later from another reading of the
plan and the specification. Each finding keeps the run that covers it. "Sign-off run" below means
``signoff run signoff/elmtx.toml`` on the schematic netlists at the four corners (tt, ss_hot,
ss_cold, ff_cold), and the figures are from that run unless another command is named.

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
     - Missed: step error 1.06 dB (tt) to 1.35 dB (ff_cold), span 22.96 to 24.42 dB; listed open. The resistor-against-transistor crossings were not run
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
     - drvstack at ss_cold at the trough of drvcw's 0.15 V run
     - Open: with the 576 ohm balun the trough is 0.511 V, the tail keeps 0.057 V but the pair (-0.008 V) and cascode (-0.091 V) leave saturation. The chain's cim3 at ss_cold still reads 39.3 dBc. Listed open
   * - R9
     - 3-sigma rows on long-tailed per-sample figures fail 32% of seed sets at the planned spreads
     - serious, irr and bb_dc_error
     - Budgets set on each row's own statistic
     - bbdc (30 samples, tt), divphase (16 samples, 2 frequencies, 4 corners), irr (model)
     - bb_dc_error -1.19% / +1.14% at 3 sigma against 3%; div_phase within 0.80 degrees at 3 sigma against 2; irr not built (model)
   * - R10
     - A fault planted in the mirror moves nothing that the model sees
     - serious, faults
     - A Q-only slip outside the drawn core, caught on irr
     - signoff's faults check
     - Not built yet: needs the model. The div_start fault (slave latch on the master's phase) is built and caught
   * - R11
     - CPU budget summed wrong and left out faults and layout
     - minor, CI time
     - Each bench states its minutes; chain time step set to 10 ps
     - one sign-off run with its fault on 8 cores
     - 25 min wall and 149 CPU min (29.5 min and 173 CPU min in a fresh clone through the CI script, with other runs on the machine). Chain accepted time points: 69185 (tt, 1256 s), 63520 (ss_hot, 1181 s), 71172 (ss_cold, 1347 s), 81579 (ff_cold, 1493 s). Gain about 15 CPU min a corner
   * - R12
     - LO leakage referred to full scale instead of the filtered tone
     - minor, lo_leakage
     - DC error referred to the tone; filter loss carried in the level chain
     - model lo_leakage; bbline tone current per corner
     - Model not built. bbline tone 888 uA (ss_hot) to 1082 uA (ff_cold); chain LO line 53.4 to 60.3 dBc below the wanted line with no mismatch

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
     - Not fixed yet, because the core is not drawn. Once bbcore gets its layout, signoff simulates its extracted netlist inside the chain at every corner; until then both rows stay open on the project's list, and the chain's CPU time (about 25 min a corner) is budgeted for the extracted run
     - chain at every corner with the extracted core

Runs not done
-------------

- The gain bench was not run at any crossing, and the chain only at ff, 85 C, 1.14 V. Neither ran
  with resistors and capacitors against the transistor corner.
- The mixer and driver were not run with mismatch.
