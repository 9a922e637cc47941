Design failures
===============

Each failure met while building HUNRX, with its cause and its fix.  Figures are from the runs
named in ``runs.rst``; "block bench" means a block-level deck outside the sign-off (those ran
without the kit's HSPICE compatibility mode and differ from sign-off figures by a few per cent).

F1. Tank code 0 too high at typical
   Code 0 peaked at 1.775 GHz at tt (target at most 1.74 GHz; at ff_cold it would have sat a few
   per cent under 1.88).  Cause: the array had been sized for 0.30 pF per side outside it, and the
   real front end (LNA drain, MP coupling, mixer, wiring estimates, coil) adds only about 0.22 pF.
   Fix: MIM units 7.5 % larger (1.33 pF on per side); code 0 now 1.72 GHz at tt, 1.81 GHz at ff_cold.

F2. g below 1/3 at the lowest code
   fbloop read g = 0.326 at code 0 at tt (row fb_low, at least 1/3).  Cause: the coil's parallel
   loss falls with frequency, so ZL, and g = gmMP ZL, is lowest at code 0, and the b2-switched MP
   leg (+25 %) did not make it up.  Fix: the leg raised to 22.5 uA (+45 % MP current at codes 0-3):
   g 0.350-0.468 over the codes at tt.

F3. Bias lines slow at start-up, LNA inputs at vdd for 0.5 us
   In the first start-up run the LNA inputs sat at 1.79 V and vxref near 0 V until about 700 ns.
   Cause: the PMOS bias line vbp carried 10 uA into about 15 pF of mirror gates (both TIAs' tails
   and output sources); released at en, it slewed at about 1 V/us.  Fix: the vbp diode carries
   100 uA at the same current density (W 80 instead of 8).

F4. TIA output common mode 38-65 mV from vcm in the receiver
   The TIA met its +-20 mV in its block bench but not on the bias leaf's lines.  Cause: the
   first-stage NMOS loads are split between a fixed mirror (vbn) and the CMFB's share; a 5 uA
   difference in the fixed part, against a CMFB pair of only 0.3 mS, needs about 35 mV of error.
   Fix: the fixed loads to 80 uA (W 32) and the CMFB pair three times wider (W 48): 19 mV at tt,
   25 mV worst over corners.

F5. Mixer switch-gate edges at ss_cold (block bench)
   The LO buffers give 35 ps rise and 21 ps fall at the switch gates at ss_cold, against the
   plan's 20 ps.  Cause: pfet drive at ss_cold; a four-stage chain reached 25 ps at tt for
   10.6 mW and still swallowed the 95 ps pulse at ss_cold.  Kept: the two-stage buffer (NAND
   then inverter, 4.7 mW at 2.62 GHz tt).  Its cost is measured: conv at ss_cold meets 24 dB at
   every band edge, and the conduction window is printed by conv (lo_window_pct, lo_on_pct).

F6. Mixer phases overlapping at ff_cold, pulses swallowed at ss_cold (block bench)
   A low NAND threshold with 40 ps input edges widened the 25 % pulses to 28-31 % at tt and
   ff_cold; multi-stage chains had 60-90 ps inner edges at ss_cold.  Fix: a strong LO pull-up in
   the NAND (32 um) and a two-stage chain: windows 0.21-0.24 of the period, no overlap.

F7. TIA input pair out of saturation; common-mode phase margin 42-46 degrees (block bench)
   A regular-nfet second stage put the first-stage outputs at 0.77 V, leaving the lvt PMOS pair
   0.19 V; the CMFB drove the whole first-stage load, so its loop gain was too high at ss_cold.
   Fix: lvt second stage, pair L 0.7; the CMFB drives a third of the load.

F8. Block benches without the kit's compatibility mode
   Block benches run by plain ngspice did not set ``ngbehavior=hsa`` as the sign-off does; the
   same deck gave 14.46 mW and 14.89 mW.  Cause: the kit's models read some instance parameters
   differently without it.  Fix: every figure quoted in the documents comes from ``signoff sim``
   or ``signoff run``; block-bench figures are labelled so.

F9. LNA noise figure above 4.5 dB at ss_hot (fixed in run 4)
   Baseline (run 3): 5.12 dB at the code-7 peak (3.15 GHz), ss_hot, source at 290 K; 4.80 dB at
   code 4 and 4.83 dB at code 0, so the excess is not only the high code.  Analysis at ss_hot,
   code 7 (share of the output noise): the source 35 %, M1 28 %, the ID1 sinks and their
   degeneration 20 %, the cascodes 5.5 %, the coil 5.7 %, R_G 2 %; F - 1 = 2.25 against the
   plan's 1.0.  The input admittance at that peak (tune data, run 3) has a parallel capacitance
   of 0.88 pF per RF pin (0.82-0.88 pF over codes and corners), twice the plan's 0.5 pF; a hand
   count of the pad, wiring and junctions and of M1's gate network gives about 0.4 pF of it (the
   trace below finds the rest in the feedback paths).  At 2-3 GHz that capacitance carries much
   of the signal current that the match should deliver to M1's source.
   Recorded attempts, each at ss_hot with ``signoff sim ... lnanoise --corner ss_hot``:

   1. ID1 with three times the degeneration (0.4 square, W 280): 5.88 dB, S11 -6.2 dB.  The
      wider sink's drain capacitance costs more than its lower noise saves.  Reverted.
   2. M1 at L 0.25, W 120 (less short-channel noise): 6.17 dB, S11 -5.2 dB; Cgs and the source
      junction grow.  Reverted.
   3. M1 at W 60 (less input capacitance): 5.22 dB, S11 -7.2 dB; gm falls.  Reverted.

   The input capacitance traced at tt, code 7 (tune deck of run 3, one change at a time): without
   the pad 0.14 pF less, with MP's drains moved off the inputs 0.28 pF less, with the CCCs
   grounded instead of crossed 0.35 pF less, with the NMOS sinks half as wide 0.08 pF less.

   4. ID1 as a poly resistor of about 290 ohm from each input, with an NMOS switch at its ground
      end (design review C1): 4.69 dB, S11 -8.1 dB.  Its noise current is 4kT/R against the
      NMOS sink's gamma gm, and its capacitance is small.  Kept.
   5. With that, a 2 pF CCC (1.5 pF: 4.61 dB) and 220 ohm (more current, 1.9 mA per side):
      4.45 dB at ss_hot in run 4; 4.47 dB in run 5, with vxref back at 0.45 V and 200 ohm.
      Kept.  With the tank's switches 15 % wider (code 7 lower, unit Q higher) 4.44 dB in run 6.
      The margin to 4.5 dB is small.  The larger CCC lowered the M1 gate pole and the LNA
      CMFB's phase margin to 51.6 degrees at ff_cold (F10).

F10. LNA common-mode loop margin after the larger CCC
   With 2 pF of CCC on each M1 gate behind 10 k, the gate pole fell to about 7 MHz, close to the
   CMFB's 7 MHz crossover: 51.6 deg at ff_cold, 53.0 at tt.  Fix: 5 k gate feeds and a 1.25 pF
   Miller capacitor (from 0.8): 64.2 deg at ff_cold, crossover 2.3-5.6 MHz (run 5).

F11. vxref and vcm 10 % high after the vbp change
   Run 4 showed vxref 0.50 V and vcm 0.55 V at tt (targets 0.45 and 0.50 V).  Cause: with the
   vbp diode at 100 uA (F3) the PMOS mirrors that feed the poly strings run at another drain
   voltage than the diode and give about 10 % more current.  Fix: strings re-trimmed (25.2 and
   28.2 squares): 0.453 and 0.501 V at tt.

F12. The TIA's common-mode loop gain starts at -180 degrees
   The TIA's block bench and the receiver's tiastab both show T of the loop broken at cmo-cmi
   starting at about -42 (tt) with its phase at -180 degrees, rising to about -96 degrees at the
   48-85 MHz crossover.  Cause: with cmo-cmi open nothing else holds the output common mode (the
   pair's finite common-mode rejection and the two stages' common-mode gain make an inner
   positive loop: a cascoded tail and an ideal vcm, tried in a copy of the tiastab deck, left
   it), so the open-loop circuit has a right-half-plane pole that the feedback moves left.  The
   closed loop is stable: every start-up and conv run settles, at every corner.  The phase
   margin is 180 + the phase at the crossover, with the phase taken from -180 degrees at low
   frequency (``benches/measure.py``; a test covers such a loop, and a positive-feedback loop
   with ordinary poles reads a negative margin); 79.9 deg worst (ff_cold, run 6).  The loop
   relies on its DC gain staying above 1: ``|T|`` at 1 kHz is 22-61 over the corners.

F13. Code 7 far above the top band (change C2)
   Code 7 peaked at 3.06-3.21 GHz over the corners (run 6), so the highest code served no band,
   each code step was wide, and lna_nf and the worst S11 were taken at 3.1-3.2 GHz.  Cause: the
   array's on/off ratio was sized for more capacitance outside it than the front end has.  Fix:
   the array rebuilt from one unit MIM (9.35 um, 1 : 2 : 4 units a side) with a fixed MIM of
   7.8 um per side, switches scaled to 88 um a unit: on the schematic code 7 at 2.80 GHz at
   ss_hot and ss_cold, code 0 at 1.815 GHz at ff_cold (``signoff sim ... tune``).  Drawn and
   extracted, the array landed far lower (F18), and the fixed MIM went again.

F14. Noise margin at the crossed corner (lna_nf, CR1)
   With the first circuit lnanoise read 4.44 dB at ss_hot and 4.78 dB at ss, 1.62 V, 85 C with
   res and cap low (``signoff sim`` of lnanoise with a throwaway configuration holding that
   corner), against 4.5 dB and a schematic target of 4.3 dB at both.  Noise at the tank (ss,
   85 C, res low, code 7, ngspice's device summary): the source 38 %, M1 35 %, the ID1 resistors
   7 %, the coil 6 %, the cascodes 5 %, R_G 3 %.  For a common gate with CCC boost the M1 term
   goes as gamma / (2 gm1 Rs); this kit's nfet at L 0.15 shows gamma of about 1.6 at ss, 85 C
   (1.9 at L 0.18 and 0.25), so gm1 is the lever.  Each attempt below was a copy of the crossed
   corner's lnanoise deck with one netlist change, the tank pulled to about 2.8 GHz where noted:

   1. A PMOS cascode on each MP drain (W 10, L 0.15, gate at vss): 4.78 dB, no change, tank gain
      0.8 dB lower.  The 0.28 pF that MP seemed to add at the RF pins is the phase lag of its
      transconductance (-30 degrees at 3.1 GHz at L 0.5, -10 at L 0.25), which moves the input
      admittance but not the noise.  Reverted; MP went to L 0.25 for S11 (code 7: -8.8 to
      -9.9 dB) with no noise change at equal frequency.
   2. M1 from W 80 to W 120 and the ID1 resistor shorter (2.2 mA): 4.58 dB (tank at 2.8 GHz).
      More gm1 lowers the M1 term more than the larger ID1 noise current raises its own.  Kept.
   3. vxref 11 % higher (0.50 V at tt) with the ID1 resistor longer in proportion: 4.46 dB.  At
      res low vxref is 13 % lower than at res high, so the resistor is smaller for the same
      current and its term Rs/R larger (with only the resistor corner switched to high the deck
      read 0.31 dB less; the cap corner moved it 0.03 dB).  Higher vxref
      is limited by M1's gate at ss_hot (1.46 V, where the CMFB's DC loop gain falls to 30).
      Kept, with the CMFB output stage at 80 uA.
   4. CCC from 2 to 5 pF (four 25 um units): 4.44 dB.  Kept.

   Also measured and not kept: M1 as nfet_01v8_lvt (4.32 dB at ss_hot, worse than 4.19), M1 at
   L 0.18 (+0.3 dB), less M1 current (+0.2 to +0.9 dB), a wider ID1 switch (no change).  Result
   (``signoff sim`` of lnanoise, every leaf a schematic, the tank of that time with code 7 at 2.80
   GHz at ss_hot): 4.16 dB at ss_hot, target met; 4.44 dB at the crossed corner, under the 4.5 dB
   limit but above the 4.3 dB target.  With the drawn tank extracted and the LNA a schematic
   (the final tank, a configuration with only its layout): 4.13 and 4.39 dB.  What is left is the poly corner acting on vxref; a
   resistor-independent vxref needs a voltage reference, which the design does not have.

F15. Baseband levels not settled at the end of each half
   conv took its levels from the last ten of 100 LO cycles a half; at tt ``|I + jQ|`` still moved
   0.3-0.6 % between the last two five-cycle averages (the TIA's step response overshoots by
   about 2 % and decays over some 40 cycles), which read the gain 0.1 dB high.  First fix: 130
   cycles a half (0.07 % at tt).  With the core extracted, run 7 still showed up to 0.44 % at
   ss_hot, band 38 upper edge (130 cycles at 2.62 GHz are only 50 ns), and the gain there read
   0.18 dB high against a run of 210 cycles (0.005 %).  Fix: every half lasts at least 70 ns
   (132-184 LO cycles); conv prints level_change_pct in every run (run 8).

F16. A repeated time point in a wrdata file
   One conv run at 130 cycles failed with "the scale does not increase": two time points 1e-16 s
   apart printed alike with wrdata's nine digits.  Fix: benches/measure.py drops a row whose time
   repeats the previous one and still fails on a time that goes back (tests for both).

F17. The LNA's noise figure at the crossed corner rises 0.2 dB when drawn
   With the LNA extracted lnanoise read 4.35 dB at ss_hot and 4.64 dB at ss, 1.62 V, 85 C, res
   and cap low, about 0.19 dB above the schematic at both (``signoff sim`` of lnanoise in a
   configuration with only the LNA extracted).  Traced in copies of that run with groups of
   extracted capacitors removed: the M1 gate nets to ground (57 fF a gate, most of it the CCC
   bottom plates' substrate capacitance; with the CCC far larger than M1's gate, the gate follows
   the opposite RF pin, so this counts as pin capacitance) 0.07 dB; couplings between the p and
   n halves where the common-centroid rows interleave 0.06 dB; the RF nets to the supplies
   0.03 dB; the cascode nodes 0.03 dB; M1's and M2's own finger metal 0.02 dB.  The input wiring
   itself came to about 37 fF a pin, inside the 60 fF allowance that the measured sensitivity set
   (0.05 dB for each 50 fF from a pin to ground, schematic).  Attempts: the straps re-ordered and
   the core's unit gaps widened in the layout, 0.03 dB back; the ID1 resistors shorter (more
   current), 0.025 dB back, but S11 at ff_cold with both leaves extracted fell to -7.19 dB, so
   reverted.  Result with both leaves extracted (run 7): lna_nf 4.32 dB at ss_hot (met), the
   crossed corner's row 4.59 dB (code 7 at 2.81 GHz), unmet and listed in signoff/pending.

F18. The drawn tank tuned 16 % low
   The first drawn array (units of 9.35 um, fixed MIM, nfet switches of 88 um a unit) put code 7
   at 2.366 GHz at ss_hot against 2.803 GHz on the schematic (``signoff sim signoff/tank.toml
   tune``).  Traced in copies of that run: the extracted devices alone 2.763 GHz; with the kit
   nfet's own source-drain finger coupling (about 1.2 fF per 8 um finger, between the two inner
   nodes, so it counts twice in the differential mode) 2.536; with the drawn straps and lines
   2.366.  Fix: the fixed MIMs removed (about 140 fF at code 7); switches nfet_01v8_lvt, 9
   fingers of 8.25 um a unit (about 10 % less off capacitance than nfet_01v8 at 4 % less
   on-resistance); unit MIM 9.7 um so that code 0 stays under 1.80 GHz at ff_cold; strap sheets
   kept 1 um off the axis and the gate lines between them.  Extracted, the off/on ratio is 0.25
   (0.13 on the schematic, whose code 7 now lies at 3.6-3.8 GHz, which is why the AC sweeps go to
   4 GHz).  With both leaves extracted code 7 sits at 2.75 GHz at ss_hot and code 0 at 1.77 GHz
   at ff_cold (run 7).

F19. The TIA's common mode out of range at ff, 1.62 V, 85 C, res low (R3.2)
   The project's benches at that corner left the TIA outputs 66 mV from vcm with the LO stopped,
   72 mV with it running and 290 mV 155 ns after a forced latch (limit 50 mV).  Cause: the CM
   sense pair MC1 had its drain at the NMOS diode (0.76 V there) and its source at vcm + Vsg, only
   about 0.83 V with vcm at 0.44 V, so it ran in triode with little gain; after the latch the
   outputs fell near 0 V where it could not conduct.  The fixed 80 uA share of the first-stage
   load against the pair's current added 21-28 mV at tt and ff_cold.  Fix: the CMFB carries the
   whole load (lvt NMOS, 1:3 from an lvt diode that sits near 0.6 V), the sense pair degenerated
   by 18 k between split tails to keep the loop gain, the Miller zero resistor to 4.6 k.  The
   start-up errors are now within 8 mV at every corner (startup, ``signoff sim``).

F20. The LNA's common-mode loop slow after en (R3.1)
   At tt the LNA input sat 0.45 V under vxref from 190 to 330 ns and overshot by 120 mV at 400 ns:
   the CMFB's output stage (20 uA) slewed the M1 gate network (the CCCs) after the RD switches
   had pulled the inputs down.  Fix: output stage 80 uA (M2L W 64, M2S W 8): settled within
   10 mV 204 ns after en instead of 328 ns (a copy of the start-up run at tt), no overshoot.  The
   gate feeds went from 5 to 2.5 k so the larger CCC's gate pole stays above the loop's
   crossover.

F21. A MIM over 30 um a side has no drawing
   The CCC of 40 um a side could not be drawn: the kit's Magic generator for cap_mim_m3_1 stops
   at 30 um.  Fix: the CCC as four 25 um units (MF = 4 in the schematic, so LVS compares them one
   to one).

F22. The model's first cut 1.5 dB above the transistors' conversion gain
   Its gain at tt, code 5, 2.30 GHz read 34.57 dB against gain_tt 33.09 dB (goal: within 1 dB);
   its LNA gain from the available input was 25.2 dB where the transistors' AC gave 23.6 dB.
   Cause, in the parameters, not the equations: 2 gm1 was taken as the real part of Y_in with
   the tank AC-grounded (51.5 mS at band 36), which also holds the conductance of the ID1 sink,
   of MP's drain and of the CMFB's sense resistors; none of these sends current to the tank, so
   equation 2 over-read Av and equation 1 under-read the input's resistance.  Fix: 2 gm1 is the
   current into the grounded tank over the pin voltage (44.9 mS), and the rest of Y_in (5.4 mS
   and 1.0 pF a side) is the input node's own admittance y_p, beside equation 1.  With the
   parameters so, the model's LNA gain equals the transistors' AC to 0.001 dB at every band:
   the LNA at small signal is a two-port, and equations 1 and 2 are its exact reduction.

F23. The model's LNA gain 0.07 dB off at codes 4-7
   After F22 the model still differed from the transistors' AC by 0.07-0.08 dB at codes 4, 6 and
   7 but not at 3.  Cause: Y_in with the tank grounded was measured once, at code 0, but b2 also
   switches a leg of MP's bias (codes 4-7), which moves M1's operating point.  Fix: Y_in at each
   code.

F24. The model's records ran without the kit's ngspice init
   The power-by-block record, run by ``model/records.py`` on a model run's netlist, gave
   16.04 mW at tt with the LO at 2.30 GHz where conv gives 16.51 mW on the same netlist, and the
   difference held over the whole run.  Cause: signoff gives its runs, the model bench's too,
   the kit's ngspice init (``set ngbehavior=hsa``, the BSIM compatibility mode for ``nf``
   against ``W``; the bench's logs say "Compatibility modes selected: hs a"), but the records
   run the model's decks outside signoff, where ngspice found no ``.spiceinit`` and simulated
   the same netlist in its default mode.  Fix: ``run_deck`` writes the kit's
   ``libs.tech/ngspice/spinit`` (and one thread) into the run folder as ``.spiceinit`` before
   each deck and fails if the kit has none.  The bench's figures did not move (run 12 repeats
   run 11's to the last digit); the records were made again from run 12 (run 13).

F25. The two-tone record's products fell on second-order ones
   The first two-tone runs on transistors put the tones 5 and 7.5 MHz above the LO, so the lower
   third-order product (2 f1 - f2 = 2.5 MHz) lay on the tones' difference and the upper one
   (2 f2 - f1 = 10 MHz) on the first tone's second harmonic; the record read -11.9, -8.6 and
   -17.7 dBm at -40, -35 and -30 dBm a tone with 80 ns of settling (run 10's netlist, before
   the fix of F24) and -12.2, -8.8 and -17.0 dBm with 200 ns (run 12's): the low-level points
   moved by 0.3 dB, so settling was not what set them.  Fix: tones at 7.5 and 10 MHz, whose
   products (5 and 12.5 MHz) lie clear of 2.5, 15, 17.5 and 20 MHz.  The low-level points
   still read a floor of the transient (run 14), which the datasheet says.

F26. The TIA's step response overshot and took 50 ns to come back (conv's halves)
   conv's halves had to last 70 ns because ``|I + jQ|`` overshot its settled level by 4.2 % at
   tt (4.5 % at ss_hot, band 38 upper edge) some 30-38 ns after the phase step and came back
   over some 30 ns more.  Traced in copies of conv's run at tt, one change at a time, with the
   levels averaged over each LO cycle: the TIAs' output common mode and CMFB output moved by
   less than 0.3 mV, so the common-mode loop carried none of it; a 27 uA differential current
   step into TIA I's inputs with the LO running and no RF overshot by the same 2.2 % of the
   step; the tank's envelope only followed the TIA's input error back through the mixer (72.3
   to 70.1 mV).  The slow part sat at the TIA's inputs (up to 11 mV of error) and its first
   stage.  A fit of the step gave a closed-loop pair at 25 MHz with damping 0.82 (decay 7.7 ns)
   where R_F C_F alone is a real pole at 5.7 ns.  Cause: C_in (2 x 1 pF across the inputs, 4 pF
   a side) is ten times C_F, so the loop's feedback factor above the R_F C_F zero is about 0.08
   and the loop crossed over at 36-42 MHz at tt (30-55 MHz over the corners), just above that
   zero (28 MHz at tt), where the feedback factor's phase had not yet come back: the loop and
   the signal pole made the pair.  With C_in
   halved the pair's damping was 0.93; with no C_in the step was a real pole at 8 ns (the OTA's
   gain-bandwidth at the noise gain adds to R_F C_F).  Fix: C_in 2 x 0.4 pF, about 25 ohm a
   side at twice the LO frequency against R_G's 2 k: the differential loop crosses over at
   60-246 MHz, tia_pm 69.1 deg worst (ss_cold; 64.4 deg at ss_hot_low before), tia_cm_pm
   unchanged (72.7 deg).  The step at tt now overshoots by 0.05 % (the transient's own floor)
   and is within 0.1 % of the step 39 ns after it (54 ns before); at ss_hot, band 38 upper
   edge, no overshoot and 0.1 % at 47 ns (64 ns before).  What is left is R_F C_F itself, 7.0 ns
   at ss_cold and 7.5 ns at ss_hot (5.7 ns at tt): 0.1 % at 52 ns at ss_cold.  conv's halves
   went from 70 to 55 ns (gain at ss_cold 0.011 dB under a run with 100 ns halves).

F27. Start-up's waits are the LNA's common-mode loop's
   startup waited 450 ns (first slot) and 270 ns (later slots) after en before each kick, sized
   when the LNA's common-mode loop took 250-406 ns, and was to be shortened to what its loops now
   need.  Measured on startup's waveforms at every corner and at ff, 1.62 V, 85 C (circuit of
   commit 5dcc418): the LNA's input common mode comes within 10 mV of vxref 252-406 ns after en
   in the cold start (ss_cold the longest) and 119-226 ns after en in the later slots (ss_hot),
   and within 1 mV of its value at the kick only 283-440 and 155-254 ns after en; at ss_hot it is
   still 6 mV from vxref at the kicks and creeps to 2-4 mV over the next microsecond.  The TIAs'
   common modes are within 1 mV of theirs 101-139 ns after en (264 ns in the cold start at
   ss_cold).  So the LNA sets both waits, which stay 450 and 270 ns (11 % and 19 % over its
   10 mV times); only a faster LNA common-mode loop shortens them.  The LO's first window went
   from 150 to 100 ns: the TIAs' common modes are within 0.5 mV of their final values 5-24 ns
   after the LO starts at the other corners and 45-84 ns at ss_hot, the LNA's after 42-64 ns
   (ss_hot).  The window after the latch stays 150 ns: the common modes need 98-138 ns after
   the release to come within 0.5 mV (ss_hot the longest, ff, 1.62 V, 85 C 118 ns).

F28. Merged fingers with nf read the noise figure 0.02 dB high (CR9)
   The first merged extraction wrote each drawn device's fingers as one device of W the sum and
   nf the count, as the schematic writes it: at tt lnanoise read 3.5236 dB against 3.5051 dB on
   Magic's per-finger netlist, conv's gain 33.018 dB against 33.093 dB (a 0.01 dB bar).  Cause:
   the kit's MOS models carry a body network (rbodymod = 1, five 50 ohm resistors an instance)
   that BSIM4 does not divide by nf, so one device of 36 fingers had 36 times the drawn
   fingers' body resistance (the tank's switches most).  Fix: a finger's W with m = mult = the
   count; ngspice's m multiplies the whole instance, the body network with it, and the kit
   scales mismatch by 1/sqrt(l*w*mult).  Every figure of tune, lnanoise and fbloop then agrees
   with Magic's netlist to 0.003 dB (runs.rst, merged fingers).  The schematics keep nf, and so
   keep one body network a device: the LNA's schematic reads a little pessimistic against its
   extraction for that reason.

F29. M1 at W 170: the input's capacitance grows faster than its gm helps (CR7)
   The review's fix widened M1 to about W 170 so that its Vgs a mA falls and more current fits
   under the rail.  Copies of the tune and lnanoise decks (the LNA a parametrised copy of its
   schematic netlist, the tank extracted, the corner's model header; run outside signoff), 2.5 um
   fingers, 1.5 ohm in series with each M1 gate:

   ==========  =================  =================  ==========================
   M1          NF ss_hot          S11 worst, ss_hot  S11 worst, ff_cold
   ==========  =================  =================  ==========================
   W 120       4.20 dB            -8.93 dB           -8.31 dB
   W 150       4.20 dB            -7.97 dB           -7.51 dB
   W 170       4.24 dB            -7.45 dB           -7.09 dB
   ==========  =================  =================  ==========================

   (vxref 0.50 V, the ID1 resistor of run 11, about 2.0 mA.)  The gate follows the opposite
   input through the 5 pF CCC, so M1's Cgs counts twice at each input: W 170 adds about 0.15 pF
   a pin and code 7's S11 falls 1.3 dB at tt, and the noise figure gains nothing at equal
   current (M1's share of the output noise stays 30 %, the cascodes' rises from 6 to 8 %).  Its
   Vgs at ss_hot did not fall either: there M1 has only 0.21 V of Vds (vdd - Vgs(M2) - vxref),
   and the gate sits where the channel's triode edge puts it.  Kept: W 120, in four segments of
   12 fingers of 2.5 um a side.

F30. A degenerated NMOS sink for the hot corners' extra current (CR7)
   A second sink beside each ID1 resistor (nfet_01v8, L 0.5, a 1:20 mirror of a reference that
   rises with temperature, 0.40 mA at tt and 0.72 mA at ss_hot) raised M1's gm at ss_hot from
   20.1 to 23.2 mS but the noise figure from 4.24 to 4.42 dB (same decks as F29): its channel
   noise, with the degeneration the 0.43 V input leaves room for, is about twice the ID1
   resistor's per mA.  Ideal (noiseless) sinks of 0.4 and 0.8 mA gave 4.05 and 3.92 dB: the gm is
   worth having, a transistor sink's noise is not.  More current through the ID1 resistor itself
   (2.0 -> 2.4 mA) moved the noise figure by under 0.015 dB at ss_hot and ss_hot_low, the
   resistor's noise growing as fast as M1's share falls.  Kept instead: the resistor carries the
   current the hot corners need, and a degenerated PMOS injector from vdd into each input
   returns at cold and fast corners the share M1 does not need (0.45 mA at ss_cold, 0.80 mA at
   ff_cold, none when hot; the LNA's schematic), so the noise it adds lands where the noise
   figure has margin.  M1's gm over the corners: 19.4-22.1 mS (19.7-34.7 mS before).

F31. M1's gate headroom against vxref at ss_hot (CR7)
   With vxref at 0.50 V (tt), a poly replica, it is 0.575 V at ss_hot (res high): M1's gate sat
   at 1.496 V against vdd 1.62 V (0.124 V of margin; the project's row m1_gate_headroom asks
   0.2 V at every corner), and ss_hot, not ss_cold, binds.  A wider M1 does not lower the gate
   (F29).  vxref at 0.42 V (tt), 0.49 V at ss_hot: margin 0.21 V; cost 0.04 dB at ss_hot and
   0.13 dB at ss_hot_low, where vxref falls to 0.37 V with the poly and the ID1 resistor
   shortens with it.  A vxref that does not follow the poly (a Vgs-based one, tried as an ideal
   per-corner string in the same decks) moves the cost between the two hot corners (ss_hot
   4.35 dB, ss_hot_low 4.43 dB) and puts ss_cold's gate 0.10 V from the rail; a reference flat
   over poly and temperature would need a bandgap-like block, which the bias leaf does not have.
   Kept: vxref 0.42 V.

F32. M1's gate network over 2 ohm with 2.5 um fingers (R4.1)
   With 12 fingers of 2.5 um a segment fed from both ends, the hand count of M1's gate network
   came to 2.50 ohm a side (typical): the poly of the fingers is 1.4 ohm, but each finger end
   adds a poly neck of at least 0.075 um to the bar (24 ohm), 0.115 um of bar before the first
   licon (11.5 ohm) and 145 ohm a licon, so even three rows of licons a finger end leave about
   97 ohm an end.  Fix: 15 fingers of 2.0 um a segment, W unchanged: 1.80 ohm a side (2.23 at
   the high-resistance corner's sheet values).  Cost on the schematic: 0.02 dB at ss_hot.

F33. The first RF layout of the LNA read 4.52 dB at ss_hot (R4.1)
   The LNA redrawn with narrow double-fed fingers, segments and injectors read lnanoise 4.522 dB
   at ss_hot and 4.871 dB at ss_hot_low with both leaves extracted, against 4.265 and 4.616 dB
   with the LNA a schematic: 0.26 dB of parasitics, more than the 0.19 dB of the 12-finger
   layout (F17).  Sensitivities measured on the schematic at ss_hot: 10 fF to ground on each of
   the eight cascode nodes 0.108 dB, 50 fF on each M1 gate 0.059 dB, 50 fF on each RF pin
   0.052 dB, 50 fF on each tank node -0.03 dB (and code 7 4 % lower).  In the layout, removing
   groups of extracted capacitors brought the figure down by 0.054 dB (the gate nets to ground,
   160 fF, of which the CCC bottom plates 55 fF a gate), 0.04 dB (the cascode nodes), 0.015 dB
   (each gate to its own source) and 0.01 dB (p-n couplings); three rounds of wiring changes had
   taken it from 4.60 to 4.52 dB.  Fixes: the injectors W 12.6 at L 0.15 (from W 50 at L 0.5;
   0.012 dB on the schematic), the CCC as stacked MIMs with the gate on their shared metal4
   plate, and a second layout round aimed at the cascode nodes and the RF wiring (runs.rst).

F34. The second RF layout: 4.445 dB at ss_hot, 0.18 dB of it wiring (R4.1, CR7)
   A second round on the LNA's layout, one change at a time, lnanoise at ss_hot with both leaves
   extracted: the CCC as two stacked units a side (cap_mim_m3_1 and cap_mim_m3_2 on one metal4
   plate, the gate on it) and the smaller injectors, 4.522 to 4.485 dB; one licon on each
   cascode-node stripe and its strap near the finger centres, 4.453 dB (the eight nodes 9.7 to 5.6
   fF each); the rfn line 1.2 um clear of rfp over the array, 4.442 dB; the gate straps just over
   their bars, 4.437 dB; 3.5 um between the facing rfp and rfn plates, 4.433 dB; then the vxref
   string 0.3 squares shorter (M1's gate 0.2 V under vdd at ss_hot), 4.445 dB (run 15).  The gates
   to ground went from 84 and 76 to 49 and 37 fF, the RF pins from 25 and 32 to 48 and 51 fF (the
   stacked units' metal3 faces the substrate), the tank nodes from 73 to 68 fF.  With every wiring
   capacitor scaled to 51 % the figure is 4.337 dB: the wiring still costs about 0.18 dB, in many
   small parts (M1's full source contacts beside its gates, about 6 fF of gate to own source a side
   at 0.0023 dB a fF; the gate bars' poly over the substrate, about 14 fF a side; the stacked
   units' metal3, 26 fF of RF pin a side; the circuits under the array, about 25 fF a
   side).  Cutting the source contacts would add source resistance that a capacitance-only
   extraction cannot show, so they stay full.  Also tried: the ID1 switch removed (the resistor to
   ground, M2 cutting the current with en): no change at ss_hot on the schematic (4.291 to 4.292
   dB); MP's current at codes 4-7 20 % lower (its leg raised to keep codes 0-3): -0.02 dB, but S11
   at tt 0.2 dB worse, kept out.  Result: lna_nf 4.445 dB (4.49 dB with the counted gate networks in
   series), under 4.5 dB; the project's 4.35 dB and lna_nf_crossed (4.80 dB) stay unmet and listed
   with these figures.
