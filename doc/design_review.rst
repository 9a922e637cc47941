Design review
=============

The plan, "HUNRX architecture", was reviewed before any circuit by reviewers who had no part in
it, working concrete cases through it (DR1-DR11).  A second review of the plan and the
specification (R2) came later; a review of the change C1, C2 and the layout plan (CR1-CR4) and a
review of the first circuit (R3.1-R3.4) followed, then a review of the drawn core and the model
(R4.1-R4.6) and one of the plan's next changes (CR5-CR9: the LNA drawn for RF with its gm held
over corners, CI within its budget, band calibration, the model made to predict, the gain
modes).  For each finding: the failing case, its severity, the fix (or why none), the run or
test that covers it, and its status now.  Runs are listed in ``runs.rst``; the status figures
of DR1-R3.4 are from run 7 and those of R4.1-CR9 from run 15, in both of which the LNA and the
tank are extracted from their layouts and the mixer, TIAs and bias are schematics with
estimated wiring, unless a figure says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 24 16 18

   * - #
     - sev
     - failing case
     - fix
     - covered by
     - status
   * - DR1
     - blocker
     - Code 0 at ff_cold (MIM -12.7 %) peaks above 1.88 GHz; code 7 at ss (MIM +13.7 %,
       junctions +15 %) below 2.62 GHz.
     - 5.5 nH coil; per-side C ratio of at least 2.6; no fixed MIM; unit off capacitance at most
       0.2 of on.
     - tune at every corner: tank_low (worst ff_cold), tank_high (worst ss_hot, ss_cold)
     - met: code 0 at 1.771 GHz at worst (ss_hot_low), code 7 at 2.746 GHz at ss_hot (run 7)
   * - DR2
     - blocker
     - One fixed code per band detunes 5.5-6 % over corners; off the peak the LNA's gain is capped
       and the band edges fall under 24 dB.
     - R_F/(R_G + Ron) at least 6 (14 k against 1.99 k + 83 ohm at tt, mixer block bench: 6.8);
       band table chosen
       from the tank's response at tt, ss and ff (``spice/bands.spice``).
     - conv, gain_bands: both edges of bands 33, 34, 36-40 at every corner (56 runs)
     - met: worst 26.5 dB (ss_hot_low, band 39 lower edge; run 7)
   * - DR3
     - blocker
     - pfet_01v8 TIA pair at a 0.6 V common mode has no tail headroom at ss_cold.
     - lvt PMOS pairs in the OTA and its CMFB; mixer and TIA common mode 0.5 V.
     - tiastab, startup and conv at ss_cold
     - met at ss_cold (run 7): TIA margins 89/97 deg, common modes within 7.4 mV
   * - DR4
     - serious
     - nfet_01v8 mixer switches at ss_cold: overdrive 0.2 V, conduction 15-17 % of the period.
     - nfet_01v8_lvt switches with the channel at 0.5 V; LO buffer edges of at most 20 ps at
       ss_cold.
     - conv at ss_cold; conv prints the conduction window at the lo0 switch gate
       (lo_window_pct, lo_on_pct)
     - gain met at ss_cold, at least 28.8 dB (run 7); conduction window 20.4 % of the period at
       ss_cold (run 7).  The 20 ps edge target is not met: 35 ps rise, 21 ps fall at ss_cold in the
       mixer's block bench (failures F5)
   * - DR5
     - serious
     - A one-stage LNA CMFB cannot sense 0.45 V and drive M1's gates to 1.3-1.4 V at ss_cold.
     - Two-stage error amplifier (lvt PMOS pair, NMOS common source), lvt cascode M2,
       compensation against the M1 gate pole.
     - lnacm (lna_cm_pm) and startup (startup_bias) at every corner
     - met: 71.1 deg worst (ff_cold), start-up within 7.4 mV at ss_cold (run 7)
   * - DR6
     - serious
     - g measured only with the mixer loading the tank and the source on; with the LO stopped
       ZL rises and g passes 0.7 at ff_cold; a kicked start-up cannot see 1 < g < 1.5.
     - fbloop in both LO states (g_worst); b2-switched MP leg; start-up with the LO stopped and
       the RF input opened after each kick.
     - fb_low, fb_high, fb_stable, fb_stable_mismatch; startup_ring
     - met: g 0.367-0.463 at tt, g_worst 0.610 (ff_cold), ring 0.00005 mV (run 7)
   * - DR7
     - serious
     - .noise at 85 C puts the source at 358 K: the noise figure reads low.
     - The source's noise referred to 290 K in ``benches/nf290.py``; known answers at -40 C and
       85 C.
     - ``tests/test_nf290.py`` (a noiseless gain stage reads 0 dB, a matched 3 dB pad at 290 K
       reads 3.01 dB, both temperatures); lna_nf
     - test passes; lna_nf met at 4.32 dB at ss_hot (run 7)
   * - DR8
     - serious
     - The model cannot read device gm from an extracted netlist.
     - Every model parameter from port measurements.
     - the model bench (``model/bench.py``): 2 gm1, y_p, ZL and gmMP from port runs, the LNA
       extracted
     - met: model_iip3 -12.92 dBm at worst (tt), the model's gain 0.14 dB from gain_tt (runs
       10, 11); its LNA gain equals the transistors' AC (failures F22)
   * - DR9
     - serious
     - TIA phase margin near 52 degrees with the switches open.
     - Output-stage pole well above the crossover; margin measured with one switch on and with
       all off.
     - tiastab: TIA I sees one switch on with lo0 high, TIA Q all off; both see all off with the
       LO low
     - met: 64.4 deg worst differential, 72.7 common mode (ss_hot_low), both mixer states (run 7);
       with C_in 2 x 0.4 pF 69.1 deg differential (ss_cold), 72.7 common mode (run 15, F26)
   * - DR10
     - serious
     - 61 conv runs at 3 CPU-min each would pass the 30-minute CI aim.
     - conv in two halves of 100 LO cycles (at least 70 ns since run 8, F15; 55 ns since run 15,
       F26), step T_LO/20, only baseband and supply saved.
     - CPU time of one typical conv run; CI's wall time (README)
     - met since run 15: a conv run 0.8-1.1 CPU-min (merged fingers, 55 ns halves); CI 26.1 min
       on 8 cores (``runs.rst``; 47 min in run 7)
   * - DR11
     - minor
     - Budget factors (LNA gain, tank and R_G noise, cascade IIP3, S11).
     - Budgets corrected in the plan.
     - tune, lnanoise, model
     - S11 met (-7.49 dB worst, run 7); the noise budget was low for SKY130's short channels
       (failures F9); IIP3 needs the model
   * - R2.1
     - serious
     - At power-up with the LO stopped, each switch-side mixer node is lifted towards vdd through
       its 1 pF; when the LO starts, its charge lifts the four TIA inputs to about 1 V, the PMOS
       pairs starve and both TIAs latch with their outputs at vdd.  No bench ran that sequence.
       The case held for the plan: the mixer's block bench showed the node at 1.76 V after a
       100 ns ramp.
     - A 150 k resistor ties each switch-side node to vcm; each TIA has a restoring path (a
       detector that, only with an input above about 0.75 V, lifts the first-stage outputs so the
       second stage pulls the outputs and, through R_F, the inputs down).  startup now starts the
       LO last and then repeats from all four TIA outputs tied to vdd.
     - startup at every corner: the project's own rows startup_lo_last and startup_latch, and
       startup_bias
     - met at every corner: 7.3 mV worst (run 7)
   * - C1
     - change
     - Made while building, from failures F9: the plan's degenerated NMOS sink for ID1 made
       F - 1 of about 0.7 at ss_hot and its drain loaded the RF pins; the LNA's noise figure was
       5.12 dB at ss_hot against 4.5 dB.
     - ID1 is a poly resistor (about 200 ohm) from each input with an NMOS switch at its ground
       end.  The CMFB holds the input at vxref, a poly replica of the reference current, so the
       sink's current, vxref/R, follows the reference by a ratio of poly resistors at every
       corner.  The bias leaf's ID1 replica became the switch's gate drive (vbn_id1 = vdd with
       en).  CCC 1 to 2 pF, M1 gate feeds 10 to 5 k, CMFB Miller 0.8 to 1.25 pF (F10).
     - lnanoise, tune, lnacm, startup, conv at every corner
     - reviewed (CR1-CR4 below); every transistor row met in runs 5-7 but lna_nf_crossed
   * - C2
     - change
     - Code 7 peaked at 3.06-3.21 GHz, far above the top band: the highest code served no band,
       each step was wide, and lna_nf and the worst S11 were taken at 3.1-3.2 GHz.
     - Array re-centred (failures F13, F18): unit MIMs 1 : 2 : 4, lvt switches, no fixed MIM in
       the end; code 7 at 2.75-2.85 GHz at ss with both leaves extracted; band table re-chosen
       (band 38 on code 7).
     - tune at every corner; tank_high_block in signoff/tank.toml
     - met: code 7 at 2.746 GHz at ss_hot, code 0 at 1.770 GHz at ff_cold (run 7)
   * - C3
     - change
     - Sizes changed while building, architecture unchanged: M1 W 120, MP at L 0.25 (its
       transconductance lagged 30 deg at 3 GHz at L 0.5), CCC 5 pF, vxref 0.5 V at tt, LNA CMFB
       output stage 80 uA and gate feeds 2.5 k, MP bias re-trimmed; the TIA's CMFB carries its
       whole first-stage load (R3.2).
     - F14, F17, F19, F20
     - every bench at every corner
     - every transistor row met but lna_nf_crossed (run 7)
   * - CR1
     - serious
     - C1 ties the noise figure to the poly corner; at ss, 1.62 V, 85 C with low-resistance poly
       the ID1 resistor is smaller and lnanoise read 4.78 dB.
     - The corner kept as ss_hot_low, a corner of every run, with the project's row
       lna_nf_crossed; M1 wider, vxref higher, CCC larger (F14).
     - lnanoise at ss_hot_low (lna_nf_crossed)
     - unmet: 4.59 dB extracted (run 7; 4.39 dB with the LNA a schematic); listed in
       ``signoff/pending`` after the attempts of F14 and F17
   * - CR2
     - serious
     - C2 alone did not buy the noise margin; 0.1 pF more per RF pin costs about 0.1 dB.
     - Sensitivity measured (0.05 dB for each 50 fF a pin, ss_hot) and the input wiring drawn
       within its allowance (about 37 fF a pin); CCC top plate on the RF pin, no metal under the
       CCCs.
     - lnanoise with capacitance added at the pins (``runs.rst``); lna_nf extracted
     - met: lna_nf 4.32 dB at ss_hot with both leaves extracted (run 7)
   * - CR3
     - serious
     - Series resistance in the tank loop was modelled nowhere; 0.5 ohm a side took g at code 0
       under 1/3.
     - 0.3 + 0.2 ohm a side of tank bus in ``spice/wire_loads.spice`` (wl_bus, stays after
       drawing); the array's loop counted by hand in ``layout/tank.tcl`` (0.19 ohm a side at
       most, bit 0); MP's b2 leg raised.
     - fbloop with the bus resistance in
     - met: g at code 0 0.367 at tt (run 7)
   * - CR4
     - minor
     - A block-alone row with bench capacitors would read the bare LC peak 2 % high.
     - The drawn blocks' rows use the receiver's own benches with only that leaf extracted
       (signoff/lna.toml, signoff/tank.toml).
     - lna_cm_pm_block, tank_high_block
     - met: 71.1 deg (ff_cold), 2.842 GHz (ss_hot) (run 7)
   * - R3.1
     - serious
     - startup kicked codes 0-3 before the LNA's common-mode loop had settled (about 350 ns after
       en at tt).
     - A start-up of its own at every code with the kick only once every held common mode is
       within tolerance (the error at each kick is part of cm_error_mv); the LNA's settling time
       printed; CMFB output stage from 20 to 80 uA (F20).
     - startup at every corner
     - met: LNA settled 250-406 ns after the first en and 119-226 ns after the later ones; at
       most 7.4 mV of common-mode error at a kick (run 7)
   * - R3.2
     - serious
     - At ff, 1.62 V, 85 C, res and cap low the TIA output common mode sat 66-72 mV from vcm, and
       290 mV after a forced latch.
     - The TIA's CMFB carries the whole first-stage load, its sense pair out of triode (F19);
       the corner kept as the project's rows startup_bias_ff_hot and startup_ring_ff_hot.
     - startup at ff_cold with vdd 1.62 V and 85 C
     - met: 2.1 mV (run 7)
   * - R3.3
     - serious
     - lnanoise read 4.78 dB at ss, 1.62 V, 85 C, res and cap low and 4.54 dB at ff, 1.62 V,
       85 C, res and cap low.
     - As CR1 and CR2.
     - lnanoise at ss_hot_low; the crossed-corner sweep (``runs.rst``)
     - ss_hot_low unmet as CR1 (4.59 dB, run 7); ff, 1.62 V, 85 C, low: met, 4.34 dB (crossed-corner
       sweep, ``runs.rst``)
   * - R3.4
     - minor
     - conv's Q level still moved about 1 % over the last ten LO cycles of each half.
     - Each half at least 70 ns (132-184 LO cycles); conv prints level_change_pct (F15).  55 ns
       (104-145 cycles) once the TIA's step no longer overshoots (F26).
     - conv at every corner
     - met: ``|I + jQ|`` moves at most 0.20 % in the last ten cycles over the 75 runs of run 8
   * - R4.1
     - blocker
     - No gate resistance was simulated (rgatemod = 0, extraction capacitance only); M1 was 12
       fingers of 10 um a side fed from both ends, about 22 ohm a side: lnanoise at ss_hot read
       4.13 dB on the schematic and 4.44 dB with 22 ohm in series with each gate.
     - M1 in four segments a side of 15 fingers of 2.0 um, M2 in four of 8 fingers of 2.5 um, MP
       in 2.5 um fingers, every finger fed from both ends (F32); beside each in
       ``layout/lna.tcl`` the hand count of its gate network (M1 1.87 ohm a side, M2 4.93, MP
       24.7; 2.36, 6.44, 32.2 at the high-resistance corner); each segment's cascode gate its own
       wire, joined to vcas at one point.
     - ``tests/test_gate_count.py`` (M1 at most 2 ohm); ``make gateres``
       (``doc/records/gateres.csv``): lnanoise with the counts in series against the schematic
     - met: the three counts cost 0.044 dB at ss_hot and 0.035 dB at ss_hot_low (gateres); the
       drawn LNA reads lna_nf 4.445 dB at ss_hot (run 15), 4.49 dB with the counts in
   * - R4.2
     - serious
     - The model's agreement is an identity: its parameters come from the two-port whose input
       impedance and gain equations 1 and 2 then give back.
     - Planned: parameters measured away from the condition they predict; the model's S11 and
       LNA gain against the transistors' AC as project rows.
     - model_s11_error_db, model_lna_gain_error_db, model_gain_error_db (not yet built)
     - open: not built yet (the model made to predict comes after band calibration)
   * - R4.3
     - serious
     - gamma = 1 is typed in; equation 3 reads 0.7-2.6 dB below the LNA's .noise.
     - Planned: gamma of M1 per corner from the corner's own .noise at one code.
     - the model bench's NF against lnanoise (not yet built)
     - open: not built yet
   * - R4.4
     - serious
     - The mixer-and-TIA noise estimate is a frozen-LO .noise averaged over 1-10 MHz, where the
       coupling MIM blocks R_G and the OTA's noise gain rises: model_nf 7.70 dB at ss_hot.
     - Planned: the TIA seeing its operating source impedance, a seeded trrandom transient as a
       record.
     - model_nf (stretch) and its record (not yet built)
     - open: not built yet; model_nf 7.03 dB at ss_hot (run 15)
   * - R4.5
     - serious
     - CI took 54 min and about 346 CPU-min on 8 cores against the 30-minute aim.
     - A CPU table per bench, corner and fault first (``runs.rst``: 302 CPU-min of ngspice in
       signoff/hunrx.toml); then the drawn leaves simulated with each device's fingers merged
       (``layout/merge.py``, ``extracted``; F28), the TIA's step without its overshoot and tail
       and conv's halves from 70 to 55 ns (F26), start-up's first LO window from 150 to 100 ns
       (F27).
     - ``.ci/run`` prints each signoff run's wall time and ngspice CPU-minutes and make test's CPU
       at its end; the CPU tables of ``runs.rst``
     - met: 137 CPU-min of ngspice in signoff/hunrx.toml (run 15); CI's time in ``runs.rst``
   * - R4.6
     - minor
     - The datasheet's band table stood missing under its heading and its section 5 was absent;
       its noise table named no run; this file cited a plan file the project does not have; a
       failing-deck test passed on a missing init before ngspice ran; the mixer noise factor
       test took its answer from the code's own formula.
     - Datasheet sections 4 (band table) and 5 (results) and the noise table's runs; the plan
       cited by its title; the failing-deck test runs ngspice with the kit's init in place and
       fails on the deck; the mixer factor against hand-worked answers and a noiseless stage.
     - ``tests/test_model.py``; the documents
     - met
   * - CR5
     - serious
     - Band calibration at -45 dBm: a square-law detector gives 0.6-0.7 mV between the best code
       and one 0.5 dB lower, under a plain 40 um2 pair's 2.3 mV 3-sigma offset.
     - Planned with band calibration: the tone at -40 to -30 dBm, offset, pedestal and droop
       under 0.3 mV by an auto-zeroed preamplifier or pairs of at least 320 um2.
     - pkdet's 0.5 dB step row, the comparator's mismatch row, cal_loss_db (not yet built)
     - open: covered when band calibration is built
   * - CR6
     - serious
     - The calibration's code reached the tank only, while b2 also switches MP's bias leg.
     - Planned: the muxed code drives the tank and the bias's b2 leg.
     - fbloop and startup in a calibrated state (not yet built)
     - open: covered when band calibration is built
   * - CR7
     - serious
     - Holding gm1 through vxref would lift M1's gate over the rail; ID1 held the current, not
       the input conductance (ff_cold overmatched, S11 -7.49 dB; lna_nf_crossed 4.59 dB).
     - vxref stays a poly replica (0.42 V at tt, for M1's gate at ss_hot, F31); M1 stays W 120
       (W 170 cost S11 and no noise figure, F29); a transistor sink for the hot corners' extra
       current cost more noise than its gm bought (F30), so the ID1 resistor carries the hot
       corners' current and a degenerated PMOS injector into each input, mirrored from a
       weak-inversion lvt/standard-Vt reference in the bias leaf, returns at cold and fast
       corners what M1 does not need (0.80 mA at ff_cold, none when hot): M1's gm 19.4-22.1 mS
       over the corners (19.7-34.7 before).
     - the project's rows m1_gate_headroom, s11_margin, lna_nf_margin, lna_nf_crossed
     - gate 0.208 V under vdd at worst (ss_hot) and S11 -8.15 dB at worst (ss_hot_low): met;
       lna_nf_margin 4.445 dB against 4.35 and lna_nf_crossed 4.80 dB against 4.5: unmet, listed
       in ``signoff/pending`` after F14, F17 and F29-F34 (run 15)
   * - CR8
     - serious
     - The calibration could end on a wrong code and raise done (a stale hold after a reset, no
       tone).
     - Planned: the hold samples unconditionally at code 0; the best must exceed the replica's
       baseline by a threshold, else the pins' code stays and valid stays low.
     - the logic's bench, the closed loop at tt (not yet built)
     - open: covered when band calibration is built
   * - CR9
     - serious
     - CI could not meet 30 minutes as first planned: 240 CPU-min is the ceiling and the narrow
       fingers of R4.1 multiply the extracted devices (the LNA's 303 once drawn so).
     - As R4.5: the CPU table; the project's own extraction with each device's fingers merged
       (303 to 64 devices in the LNA, 117 to 57 in the tank; tune and lnanoise as Magic's to
       0.003 dB at tt); the TIA's tail removed; the faults already aimed at the short fbloop and
       at the model, whose fault one of them must move.
     - the CPU tables and CI's time in ``runs.rst``
     - met: 137 CPU-min of ngspice (run 15); CI's wall time in ``runs.rst``
   * - R5.1
     - minor
     - Documents gave rfp, rfn DC 0.5 V (0.42 V at tt: vxref), a flat 0.5 V baseband common mode
       (it follows vcm) and lna_nf_crossed's miss at 1.62 V only (1.98 V misses).
     - Corrected.
     - datasheet, README, ``benches.rst``
     - met
