Runs
====

The runs that the documents' figures come from.  Runs 2-6 ran signoff run
signoff/hunrx.toml`` on the schematic: every leaf simulated from its xschem netlist (``make
netlist) with the wiring estimates of spice/wire_loads.spice.  From run 7 the LNA and the
tank are drawn and simulated extracted from their layouts (capacitance only), the other leaves
stay schematics; from run 10 the model runs too.  Each run's reports are in ``build/signoff/NAME/``
(``report.json``, each bench's deck, log and post log), which is not committed.

run 2 -- commit f2a7a22, ``signoff run signoff/hunrx.toml``, 8 cores, 4 min 36 s wall
   The first whole run with every bench measured.  SIGNOFF FAIL (the pending list was still
   empty).  Its tune data chose the band table (``spice/bands.spice``).

run 3 -- commit c3fb0f1, ``signoff run signoff/hunrx.toml``, 8 cores, 4 min 30 s wall
   SIGNOFF OPEN: 18 of 20 rows met at every corner; lna_nf (5.12 dB at ss_hot) and model_iip3
   (no model yet) open, and the goal model_gain_error_db (no model yet).  The planted fault
   mp_gate_own_side caught by fb_low (g = -0.36 at tt).

run 4 -- commit 7ac5056, ``signoff run signoff/hunrx.toml``, 8 cores, 4 min 20 s wall
   After the LNA's ID1 became a poly-resistor sink (failures F9, design review C1).  Every
   transistor row met at every corner, lna_nf 4.45 dB at ss_hot among them; SIGNOFF FAIL only
   because signoff/pending still held lna_nf, which had met (the row was then removed);
   model_iip3 and the goal model_gain_error_db open (no model yet).  It showed vxref and vcm
   10 % above their targets (0.50 and 0.55 V at tt) after the vbp change of F3.

run 5 -- commit bc95d83, ``signoff run signoff/hunrx.toml``, 8 cores, 4 min 6 s wall
   vxref and vcm re-trimmed to 0.45 and 0.50 V at tt, the ID1 resistor to 200 ohm to keep its
   1.9 mA.  SIGNOFF OPEN: every transistor row met at every corner (lna_nf 4.47 dB at ss_hot),
   model_iip3 and the goal model_gain_error_db open (no model yet); the planted fault caught by
   fb_low (g = -0.36 at tt).

run 6 -- commit 6f96595, ``signoff run signoff/hunrx.toml``, 8 cores, 4 min 6 s wall
   Tank switches 15 % wider (off/on 0.185 at tt, 0.192 at ff_cold).  SIGNOFF OPEN: every
   transistor row met at every corner (lna_nf 4.44 dB at ss_hot, code 7 now at 3.06 GHz at
   ss_cold); model_iip3 and the goal model_gain_error_db open (no model yet); the planted fault
   caught by fb_low (g = -0.36 at tt).  The band table's choice, recomputed from its tune data,
   is unchanged.  The figures of README.md and datasheet.rst, and the PNGs drawn by
   ``doc/plots.py`` from it.

run 7 -- commit cccb2d5 (circuit of 4d88069), ``make netlist layout``, then ``signoff run`` on
   signoff/lna.toml, signoff/tank.toml and signoff/hunrx.toml, 8 cores, 47 min 4 s wall for the
   three (325 CPU-min)
   The first run with the LNA and the tank drawn and extracted, the project's corner ss_hot_low
   and its rows at crossed corners.  lna: SIGNOFF PASS (DRC zero in the KLayout deck and Magic's
   full rules, LVS match, lna_cm_pm_block 71.1 deg at ff_cold, area 33 672 um2).  tank: SIGNOFF
   PASS (DRC, LVS, tank_high_block 2.842 GHz at ss_hot, area 7 950 um2, the layout fault caught
   by LVS).  hunrx: SIGNOFF OPEN: every transistor row met at every corner but lna_nf_crossed
   (4.59 dB at ss_hot_low against 4.5 dB), model_iip3 and the goal model_gain_error_db open (no
   model yet), the planted fault mp_mirror_ratio caught by fb_low.  Its tune data chose the band
   table.  The figures of README.md and datasheet.rst but conv's, and the layout PNGs
   (``layout/png.py`` on its GDS).  signoff's tables label every row of this run "schematic" because
   mixer, tia and bias have no layout; its note names them as the leaves simulated from SPICE.

run 8 -- commit b0a778c (the circuit of run 7), signoff sim signoff/hunrx.toml conv -j 6
   --out build/signoff/run8conv (every corner, band edge and mismatch sample of the conv rows,
   75 runs, 33 min wall beside the crossed-corner sweep on the other two cores), and ``signoff
   sim signoff/hunrx.toml tune -j 2`` (the five corners)
   conv with every half at least 70 ns (failures F15).  gain_tt 33.09 dB (tt, code 5);
   gain_bands worst 26.48 dB at ss_hot_low, band 39 lower edge (70 values, 26.48-34.12 dB);
   gain_mismatch 32.97-33.13 dB over 4 samples; power 17.02 mW (tt, band 38 upper edge).
   level_change_pct at most 0.20 % (ss_hot, band 39 lower edge), at most 0.025 % at tt, 0.0075 %
   at ss_hot_low.  ngspice analysis time 106-210 s a run, 192 CPU-min for the 75.  tune gave the
   figures of run 7 to the last digit printed.  The conv figures of README.md and datasheet.rst,
   and ``doc/conv_bands.png`` and ``doc/tank_response.png`` (``python3 doc/plots.py
   build/signoff/run8tune build/signoff/run8conv``).

run 9 -- commit d09663d (the circuit of runs 7 and 8), make p1db: signoff sim
   signoff/hunrx.toml conv --corner tt --samples 0 --at band=0 --at edge=0 --at va=... at
   eleven available powers from -40 to -10 dBm, -j 3, 10 min 8 s wall (1621 CPU-s)
   Input 1 dB compression at tt, band 0 (2.30 GHz, code 5), extracted core: small-signal gain
   33.09 dB (the -40 dBm run repeats gain_tt of run 8), 32.51 dB at -25 dBm, 29.98 at -20,
   25.09 at -15; the 1 dB point at -24.2 dBm (linear between -25 and -22 dBm; +-0.2 dB on this
   grid).  The baseband level peaks at 1.48 V differential at -17 dBm.  Above -17 dBm the
   levels had not settled (0.60 % at -15, 7.8 % at -12 dBm), so those gains are less sure; the
   points that set the 1 dB figure moved less than 0.1 %.  signoff exits 1 here by design: the
   top powers miss the gain rows' floor.  ``doc/records/p1db.csv`` (``doc/p1db.py``) and
   ``doc/p1db.png``.

run 10 -- the tree of commit 7a6b9a5 before it was committed (the same model and circuit),
   ``signoff sim signoff/hunrx.toml model --corner ss_hot,ss_cold,ff_cold,ss_hot_low,tt -j 5``,
   5 min 36 s wall (24 CPU-min); and the planted fault tests/faults/tia_rf_width.patch applied to
   a copy, ``make netlist``, ``signoff sim ... model --corner tt`` (4 min 12 s)
   The first model runs with the parameters of failures F22 and F23, extracted core.
   model_iip3 met at every corner: -12.92 dBm at tt (band 36), -11.49 (ss_hot, band 40),
   -11.67 (ss_cold, 40), -11.53 (ff_cold, 36), -7.70 (ss_hot_low, 38).  gain_db 33.23 dB at tt
   against gain_tt 33.09 dB (run 8): 0.14 dB apart (goal 1 dB).  nf_dsb_db 3.82 dB at tt, 2.77
   to 7.70 dB over the corners (the stretch row's 6 dB missed at ss_hot, where the mixer's
   frozen-LO noise over a 28.7 dB gain adds 4.2 to the noise factor).  The fault read -22.15 dBm
   at tt (the mixer's gain up 5.5 dB): caught.

run 11 -- the circuit, benches and model of commit 7a6b9a5 (the sources in the house style),
   with model/bench.py writing a first comment line into its csv files (as committed next);
   ``make signoff``: ``signoff run`` on signoff/lna.toml, signoff/tank.toml and
   signoff/hunrx.toml, 8 cores, 57 min 56 s wall for the three (344 CPU-min); signoff/hunrx.toml:
   its rows 46 min (2755 s), the two planted circuit faults 11 min (675 s).  The folders were
   then copied to ``build/signoff/run11``, ``run11_lna`` and ``run11_tank``.
   The first whole run with the model.  lna and tank: SIGNOFF PASS (DRC, LVS, lna_cm_pm_block
   71.1 deg, tank_high_block 2.842 GHz, the layout fault caught by LVS).  hunrx: SIGNOFF OPEN:
   22 of 23 rows met at every corner, lna_nf_crossed unmet at 4.5865 dB (on the pending list);
   goal model_gain_error_db 0.137 dB (model_gain 33.23 dB against gain_tt 33.093 dB); both
   circuit faults caught (mp_mirror_ratio by fb_low, tia_rf_width by model_iip3).  model_iip3
   -12.92 dBm at worst (tt, band 36), stretch model_nf 7.70 dB at ss_hot (missed).  Every
   transistor figure equals run 7's and run 8's as printed (conv's 75 gains to the last digit
   of the post logs; tune, fbloop, lnanoise, tiastab and lnacm also at tt before and after the
   house-style pass, ``signoff sim``): the style pass changed no figure.  The figures of
   README.md and datasheet.rst.

run 12 -- run 11's tree with ``model/bench.py`` writing the kit's ngspice init into its run
   folder (failures F24), ``signoff sim signoff/hunrx.toml model --corner
   ss_hot,ss_cold,ff_cold,ss_hot_low,tt -j 5 --out build/signoff/run12``, 5 min 13 s wall (23
   CPU-min); and the planted fault tia_rf_width applied to a copy, ``make netlist``, ``signoff
   sim ... model --corner tt`` (4 min 38 s)
   Every figure of the model bench equals run 11's as printed (signoff had given the bench its
   init already).  The fault read -22.15 dBm at tt: caught.

run 13 -- ``make records RUN=build/signoff/run12`` by its steps, three at a time, on run 12's
   model folders (tt and ss_hot; ``model/records.py``), about 10 min wall (its step of two
   tones on transistors is run 14)
   Cascade IIP3 at both edges and the centre of each band (``doc/records/iip3_tt.csv``,
   ``iip3_ss_hot.csv``); two tones through the model (``twotone_tt.csv``); power by block
   (``power_tt.csv``); the LNA's NF across
   each band (``nf_CORNER.csv``) and the model's per-band parameters (``bands_CORNER.csv``),
   copied from run 12's model folders.  The PNGs ``nf_bands.png``, ``two_tone.png`` and
   ``iip3_bands.png``, and from run 11's tune and conv data ``tank_response.png`` and
   ``conv_bands.png`` (``python3 doc/plots.py build/signoff/run11``).  Worst cascade IIP3 over
   the band edges and centres -13.34 dBm at tt (band 40 upper edge, 2.40 GHz) and -12.11 dBm at
   ss_hot (the same edge); the LNA alone -4.6 to +1.0 dBm.  Power by block at tt, LO at
   2.30 GHz, no RF: LNA, tank and coil 8.32 mW, mixer and LO buffers 4.16, TIAs 3.48, bias
   0.58, total 16.54 mW (conv at 2.30 GHz in run 11: 16.51 mW).  A first power record, run
   without the kit's ngspice init, read 16.04 mW (failures F24).

run 14 -- the two-tone step of make records (commit fea94cb), three runs of
   ``model/records.py twotone-tr build/signoff/run12/spec/model/tt`` with
   ``benches/twotone.sp`` one after another beside CI, 40 min wall
   Two tones on transistors at band 0 (LO 2.30 GHz, tones at +7.5 and +10 MHz, 200 ns of
   settling and a 400 ns window of the I output): third-order products 0.30, 0.72 and 29.3 mV
   at -40, -35 and -30 dBm a tone against 0.200, 0.355 and 0.597 V of tone; intercepts
   -11.77, -8.07 and -16.90 dBm as extrapolated.  The first two are a floor (the product grows
   7.6 dB for 5 dB), the third the onset of the TIA outputs' clipping.  Two earlier attempts,
   with the tones at +5 and +7.5 MHz (failures F25), are not used.

Crossed corners -- commit cccb2d5, the benches tune, fbloop, lnanoise, lnacm, tiastab, conv
   (band 0) and startup once each, outside CI, with ``signoff sim build/crossx.toml BENCH
   --corner ...``: a throwaway configuration that includes the locked limits, holds the LNA
   and the tank extracted as in signoff/hunrx.toml, and adds the corners ff_hot_low (ff, 1.62 V,
   85 C, res and cap low), ff_hot_high (the same, high), ff_cold_high (ff, 1.98 V, -40 C, high),
   tt_cold and tt_hot (tt, 1.8 V, -40 and 85 C).  ss at 1.62 V, 85 C, low is the project's
   corner ss_hot_low in runs 7 and 8.  Every bench ran at every one of the five corners and
   every figure below meets the limit of its row (fb_low and fb_high hold at tt alone and are
   shown for reference; NF is compared with lna_nf's 4.5 dB at each).

   ============  ======  ======  ======  =====================  =====  ======  ============
   corner        f_low   f_high  s11     g min / max / worst    NF     LNA CM  TIA PM / CM
                 GHz     GHz     dB      (fbloop)               dB     PM deg  deg
   ============  ======  ======  ======  =====================  =====  ======  ============
   ff_hot_low    1.770   2.841   -8.51   0.378 / 0.453 / 0.516  4.34   77.9    62.8 / 69.0
   ff_hot_high   1.586   2.776   -8.63   0.362 / 0.496 / 0.531  4.07   77.7    79.9 / 90.8
   ff_cold_high  1.586   2.790   -7.97   0.436 / 0.573 / 0.623  2.28   70.7    93.5 / 100.0
   tt_cold       1.674   2.801   -7.97   0.404 / 0.500 / 0.556  2.65   70.6    84.5 / 91.8
   tt_hot        1.675   2.801   -8.48   0.343 / 0.441 / 0.484  4.18   72.6    73.3 / 83.6
   ============  ======  ======  ======  =====================  =====  ======  ============

   conv at band 0 (2.30 GHz, code 5) and startup:

   ============  =======  =======  ===========  ==========  =========  ==========
   corner        gain dB  power    level        ring mV     CM error   LNA settles
                          mW       change %                 mV         after en, ns
   ============  =======  =======  ===========  ==========  =========  ==========
   ff_hot_low    31.49    14.22    0.021        0.0000045   2.14       277
   ff_hot_high   29.91    14.34    0.113        0.0000104   2.78       251
   ff_cold_high  33.02    19.26    0.036        0.0000650   1.73       295
   tt_cold       34.22    16.52    0.0057       0.0000170   3.89       294
   tt_hot        32.40    16.59    0.0054       0.0000079   3.47       273
   ============  =======  =======  ===========  ==========  =========  ==========

   tune, fbloop, lnanoise, lnacm and tiastab came from ``signoff sim`` at commit cccb2d5; conv
   and startup at commit b0a778c (the same circuit, conv with halves of at least 70 ns).  The
   configuration's rows also ran conv's mismatch samples and startup's 1.62 V, 85 C variants at
   these corners; those runs were stopped unfinished and their figures are not used.  What
   failed at the crossings before the fixes of failures F14 and F19 (lnanoise at ss and ff, 1.62 V,
   85 C, low; the TIA's common mode at ff, 1.62 V, 85 C, low) is in design_review.rst R3.2 and
   R3.3; of those, lna_nf at ss, 1.62 V, 85 C, low stays unmet (4.59 dB, row lna_nf_crossed).

Noise sensitivity to RF-pin capacitance -- commit cccb2d5, signoff sim build/sens2.toml
   lnanoise --corner ss_hot (the tank extracted, the LNA a schematic), then copies of that
   run's deck with 50 fF and with 100 fF from each RF pin to ground: 4.127, 4.179 and 4.233 dB.
   The same at ss_hot_low without added capacitance: 4.394 dB.  The LNA's input wiring was drawn
   against this (about 37 fF a pin extracted).

CPU time of one typical conv run (DR10): the tt run of run 8 (code 5, 2.30 GHz, the LNA and the
tank extracted) took 166 s of ngspice analysis time, over the 2 CPU-min aim; the 75 runs of run 8
took 106-210 s each (the schematic took about 38 s a run).  Measured with seven other runs
sharing the machine's eight cores, not alone.

CI: ``.ci/run`` on a clean clone beside a copy of shared, with an empty HOME and CI=true:
commit c3fb0f1 4 min 52 s wall; commit 95cbd13 (the circuit of run 5) 4 min 24 s; commit
66af43c (the circuit of run 6) 4 min 16 s wall, exit 0, 42 tests passed, SIGNOFF OPEN.
Commit b0a778c (the circuit of runs 7 and 8, the LNA and the tank extracted): 2541 s (42 min
21 s), passed, as the landing's CI reported it; over the 30-minute aim, mostly conv's 75 runs.
Commit fea94cb (the model, its fault and records; the circuit of runs 7-12), ``.ci/run`` on a
clean clone beside a copy of shared with an empty HOME and CI=true: exit 0, 3369 s (56 min,
336 CPU-min; run 14's record shared the cores), 113 tests passed, lna and tank SIGNOFF PASS,
hunrx SIGNOFF OPEN (lna_nf_crossed alone, on the pending list; goal model_gain_error_db
0.137 dB; both circuit faults caught, 484 s).  Over the 30-minute aim: conv's 75 runs, the
model at five corners and the model fault's five.

Merged fingers -- the circuit of runs 7-14, ``make extract`` (``layout/merge.py`` on Magic's
   netlists), then ``signoff sim CONFIG tune lnanoise fbloop --corner tt,ss_hot_low -j 2
   --samples 0`` and ``signoff sim CONFIG conv --corner tt --samples 0 --at band=0 --at edge=0
   -j 1`` on two configurations: signoff/hunrx.toml (the LNA and the tank from
   ``build/extracted/CELL_merged.spice``) and a copy of it in build/ without its two
   ``extracted`` keys (Magic's netlist, a device a finger), both extracted, capacitance only
   ``layout/merge.py`` writes each set of parallel MOS fingers of Magic's netlist (same model,
   gate, bulk, source/drain pair either way, L and finger width) as one device of a finger's W
   and L, the junctions' mean a finger, and mult = m = the count; MIMs, resistors and wiring
   capacitors as Magic wrote them.  lna: 116 devices to 45 (MOS 94 to 23, four of them merged
   dummies); tank: 117 to 57 (MOS 75 to 15).  signoff matched both merged netlists to their
   schematics.  tune at tt, Magic's netlists against the merged ones:

   ====  ========  ========  =======  =======
   code  peak GHz  peak GHz  S11 dB   S11 dB
         Magic     merged    Magic    merged
   ====  ========  ========  =======  =======
   0     1.67460   1.67460   -9.3593  -9.3599
   1     1.75299   1.75299   -9.3965  -9.3976
   2     1.84604   1.84604   -9.4513  -9.4532
   3     1.95844   1.95844   -9.4469  -9.4499
   4     2.09687   2.09687   -8.8760  -8.8744
   5     2.26247   2.26247   -8.8030  -8.8015
   6     2.49076   2.49076   -8.6684  -8.6673
   7     2.80079   2.80079   -8.3288  -8.3288
   ====  ========  ========  =======  =======

   Every peak to the digit printed and every S11 within 0.003 dB; lnanoise 3.5051 dB on both
   (peak gain 9.6742 and 9.6747); fbloop g_min, g_max, g_worst 0.36681, 0.46311, 0.51130
   (Magic's, the CPU table's baseline run) and 0.36682, 0.46313, 0.51131.  At ss_hot_low:
   lnanoise 4.5865 and 4.5864 dB, S11 worst -8.2599 dB on both.  A first cut wrote the merged
   devices with W and nf the fingers' sum and count: the noise figure read 3.5236 dB at tt
   (0.0185 dB over) and conv's gain 33.018 dB for 33.093.  The kit's MOS models carry a body
   network (rbodymod = 1, five 50 ohm resistors an instance) that BSIM4 does not divide by nf,
   so one nf device of 36 fingers had 36 times the drawn fingers' body resistance; ngspice's m
   multiplies the whole instance, the body network too.  The kit scales mismatch by
   1/sqrt(l*w*mult): one draw for a merged device, of the whole device's width.
   ngspice analysis time of conv at tt (``rusage time``): Magic's netlists 167.2 and 166.1 s,
   merged 71.3 s (and 75.2, 71.8, 70.8 s for the nf form), runs side by side on a shared machine.
   Not run: the whole ``signoff run signoff/hunrx.toml``, conv's other corners, band edges and
   samples, the model bench and startup, fbloop's mismatch samples.

CPU table, the circuit of runs 7-14 -- commit 5dcc418 (run 11's circuit, benches and model with
   ``rusage time`` at the end of every deck), ``signoff run signoff/hunrx.toml -j 6`` beside
   other work on the 8 cores, 44 min 5 s wall, 244 CPU-min of user time; its model bench ran
   without scipy and is taken from ``signoff sim signoff/hunrx.toml model`` at the five corners
   (-j 2, 15 min wall), its two faults from the fault stage of ``signoff run ... --only
   faults`` (the faults' own run folders; the stage's clean rerun of every row was stopped)
   ngspice's analysis seconds (``Total analysis time``, summed by ``benches/cputable.py``) per
   bench and corner; conv's tt column holds band 0, the 14 band edges and the 4 mismatch
   samples, fbloop's the 10 samples, startup's ff_cold its 1.62 V, 85 C variant:

   ==========================  ======  =======  =======  =======  =======  ==========  =======
   bench                       runs    tt       ss_hot   ss_cold  ff_cold  ss_hot_low  total
   ==========================  ======  =======  =======  =======  =======  ==========  =======
   conv                        75      2884     1744     1635     1874     2039        10177
   startup                     6       726      615      686      1436     677         4139
   model                       5       324      303      312      344      240         1525
   fbloop                      15      408      32       35       32       29          535
   tune                        5       16       15       17       17       17          81
   tiastab                     5       14       14       17       16       13          75
   lnacm                       5       4        4        4        4        4           20
   lnanoise                    2       -        4        -        -        2           6
   model (tia_rf_width)        5       320      348      274      294      267         1503
   fbloop (mp_mirror_ratio)    1       38       -        -        -        -           38
   all                         124                                                     18099
   ==========================  ======  =======  =======  =======  =======  ==========  =======

   302 CPU-min of ngspice analysis in signoff/hunrx.toml alone, against the 240 that 30 minutes
   on 8 cores hold: conv 170 (56 %), startup 69 (23 %), the model and its fault 50 (17 %).  The
   model's own decks at tt: mixtone (mixer and TIAs, four 92-cycle segments) 193 s, ports 21 s,
   the seven lnatone runs 110 s.  signoff/tank.toml's tune runs take about 1 CPU-min
   and signoff/lna.toml's lnacm under 1.

conv's step traced (failures F26) -- commit 5dcc418 and the circuit of a075ef5, signoff sim
   signoff/hunrx.toml conv --corner tt --samples 0 --at band=0 --at edge=0 (and ss_hot, band
   38 upper edge), then copies of those runs' decks in ngspice with one change each; the levels
   averaged over each LO cycle after the step, in per cent of the step
   Before (C_in 2 x 1 pF): at tt an overshoot of 2.09 % of the step (``|I + jQ|`` 4.2 % over)
   30.9 ns after it, within 1 % 40.9 ns, 0.1 % 53.9 ns and 0.02 % 62.2 ns after it; at ss_hot,
   band 38 upper edge, 2.26 % at 37.8 ns, 1 % at 50.8, 0.1 % at 64.1 ns and 0.02 % only at
   70.2 ns.  TIA I's output common mode and CMFB output moved by less than 0.3 mV; the TIA's
   input error peaked at 11 mV 7 ns after the step.  A 27 uA differential current step into TIA
   I's inputs (LO running, no RF) at tt: 2.2 % overshoot; the step's fit (matrix pencil on the
   cycle averages) a pair at -1.30e8 +/- j0.92e8 rad/s (damping 0.82).  The same step with C_in
   2 x 0.5 pF: pair at -1.51e8 +/- j0.61e8 (damping 0.93), 0.14 % overshoot; 2 x 0.25 pF: no
   overshoot, slowest pole 6.7 ns, 0.02 % at 48.7 ns; no C_in: no overshoot, a real pole at
   8 ns, 0.02 % at 59.1 ns.  tiastab with C_in 2 x 0.36 pF read 62.7 deg at ss_cold (its
   crossover jumps to 265 MHz there), with 2 x 0.4 pF 69.1 deg.  After (2 x 0.4 pF): at tt an
   overshoot of 0.05 % (the transient's floor: the cycle averages wander by some 0.03 %), 1 %
   at 30.0 ns, 0.1 % at 39.1 ns; at ss_hot, band 38 upper edge, 0.015 %, 1 % at 36.3, 0.1 % at
   46.6 and 0.02 % at 50.4 ns; at ss_cold, band 0, none, 1 % at 37.8, 0.1 % at 51.3 and 0.02 %
   at 58.3 ns against a run with halves of 100 ns (gain 30.392 dB with halves of 70 and 100 ns,
   30.381 dB with 55 ns).  R_F C_F from the kit's models: 5.7 ns at tt, 7.0 at ss_cold, 7.5 at
   ss_hot, 4.2 at ff_cold, 4.4 at ss_hot_low.  conv's step T_LO/10 in place of T_LO/20 (tt,
   band 0): 21 316 time points against 21 333 and gain 33.078 against 33.077 dB; the LO
   sources' 16 breakpoints a cycle set the step, so it stays T_LO/20.

Start-up's settling measured (failures F27) -- commit 5dcc418, signoff sim
   signoff/hunrx.toml startup at each corner (tt also at 1.62 V, 85 C; ff_cold at 1.62 V,
   85 C as a copy of its run's deck with that temperature and supply), the times read from
   startup.dat
   The LNA's input common mode within 10 mV of vxref, first slot (cold start) / later slots,
   ns after en: tt 290 / 149, ss_hot 297 / 226, ss_cold 406 / 152, ff_cold 252 / 120,
   ss_hot_low 250 / 146, ff at 1.62 V, 85 C 277 / 152; within 1 mV of its value at the kick
   336 / 196, 416 / 254, 440 / 203, 283 / 155, 327 / 208, 381 / 237.  The TIAs' common modes
   within 1 mV of theirs 101-139 ns after en (264 ns in ss_cold's cold start).  After the LO
   starts, the TIAs within 0.5 mV of their final values in 19, 84, 24, 13, 7 and 6 ns (the same
   order), the LNA's unmoved but at ss_hot (64 ns); after the latch's release the slowest common
   mode within 0.5 mV in 108, 138, 92, 113, 98 and 118 ns.  Figures of those runs: ring_mv at
   most 4.7e-5 mV (ff_cold); cm_error_mv 3.52, 7.19, 7.42, 1.26, 5.17 and 2.14 mV;
   lna_settle_ns 290, 297, 406, 252, 250 and 277 ns; ngspice time 832, 669, 827, 677, 568 and
   564 s.

CPU before and after -- commit fafe92b against the circuit and decks of commit 5dcc418, each
   pair of ngspice runs side by side on two cores (the same load for both), from copies of the
   decks of ``signoff sim`` runs, the old deck made from the new one by putting back C_in
   2 x 1 pF and the old lengths; ngspice's analysis time and time points
   conv at tt, band 0: 123.2 s, 21 372 points, gain 33.093 dB, level_change 0.024 % before;
   98.8 s, 16 815 points, 33.084 dB, 0.034 % after.  conv at ff_cold, band 38 upper edge:
   126.9 s, 23 555 points, 31.901 dB, 0.0002 % before; 97.4 s, 18 563 points, 31.890 dB,
   0.0008 % after.  startup at tt: 690.6 s, 172 743 points before; 646.8 s, 165 418 points
   after; every figure the same but cm_error_lo_running_mv 3.448 -> 3.443 and
   cm_error_after_latch_mv 3.401 -> 3.400 mV.

run 15 -- commit 7b17db0 (the LNA drawn for RF: segments, narrow double-fed fingers, stacked CCCs,
   injectors, vxref 0.42 V; the TIA with C_in 2 x 0.4 pF; conv's halves of 55 ns; the LNA and
   tank simulated from their merged extractions), ``make netlist layout extract``, then ``signoff
   run`` on signoff/lna.toml, signoff/tank.toml and signoff/hunrx.toml, -j 6 beside two cores of
   other runs: 14 s, 28 s and 30 min 9 s wall (signoff/hunrx.toml: its rows 25 min, the two
   planted circuit faults 5 min)
   lna: SIGNOFF PASS (DRC zero in the KLayout deck and Magic's full rules, LVS match,
   lna_cm_pm_block 70.3 deg at ff_cold, area 29 569 um2).  tank: SIGNOFF PASS (tank_high_block,
   the layout fault caught by LVS).  hunrx: SIGNOFF OPEN: 24 of 26 rows met at every corner;
   lna_nf 4.445 dB at ss_hot (code 7 at 2.677 GHz); the project's lna_nf_margin (4.35 dB) and
   lna_nf_crossed (4.80 dB at ss_hot_low) unmet and on the pending list; m1_gate_headroom 0.208
   V at worst (ss_hot), s11_margin -8.15 dB at worst (ss_hot_low, code 7); tank 1.751 / 2.677
   GHz (ss_hot_low / ss_hot); g 0.361 / 0.451 at tt, 0.581 at worst (ff_cold, LO stopped), 0.504
   under mismatch; gain_tt 31.58 dB; gain_bands 26.01 dB at worst (ss_hot, band 36 upper edge;
   70 values, 26.01-33.46 dB), gain_mismatch 31.57 dB; conv's level_change_pct at most 0.096 %;
   power 16.96 mW (tt, band 38 upper edge); tia_pm 69.1 deg (ss_cold), tia_cm_pm 72.7 deg
   (ss_hot_low), lna_cm_pm 70.3 deg (ff_cold); startup_ring 3.1e-5 mV, startup_bias 7.4 mV
   (ss_cold), the LNA settled 233-381 ns after the first en; model_iip3 -12.55 dBm at worst
   (ss_hot), model_nf 7.03 dB (ss_hot, stretch missed), model_gain 31.65 dB and the goal
   model_gain_error_db 0.070 dB; both circuit faults caught (mp_mirror_ratio by fb_low,
   tia_rf_width by model_iip3).  ``benches/bandtable.py`` on its tune data keeps the band
   table (codes 5, 3, 4, 3, 3, 7, 3, 6).  The figures of README.md and datasheet.rst.
   ngspice's analysis time (``benches/cputable.py``), per bench and corner, the CPU table's
   columns:

   ==========================  ======  =======  =======  =======  =======  ==========  =======
   bench                       runs    tt       ss_hot   ss_cold  ff_cold  ss_hot_low  total
   ==========================  ======  =======  =======  =======  =======  ==========  =======
   conv                        75      1108     743      805      810      665         4131
   startup                     6       365      339      351      733      361         2149
   model                       5       151      133      173      187      152         796
   fbloop                      15      229      19       21       22       19          310
   tune                        5       12       10       12       11       10          55
   tiastab                     5       7        6        10       7        6           36
   lnacm                       5       2        2        2        2        2           10
   lnanoise                    5       2        2        3        3        2           12
   model (tia_rf_width)        5       151      147      156      130      110         694
   fbloop (mp_mirror_ratio)    1       17       -        -        -        -           17
   all                         127                                                     8212
   ==========================  ======  =======  =======  =======  =======  ==========  =======

   137 CPU-min against 302: conv 69 (48-66 s a run at tt, 55 s on average, against 140), startup
   36, the model and its fault 25.  The levers one at a time (tt): the merged extraction took conv
   from 167 to 71 s and tune from 38 to 12 s; conv's halves from 70 to 55 ns a further 21 %;
   start-up's first LO window from 150 to 100 ns 3 % of startup.  lnanoise now runs at every corner
   (the gate margin row), 12 s in all.

Merged fingers, the LNA drawn for RF -- run 15's tree, signoff sim CONFIG tune lnanoise
   --corner tt,ss_hot -j 2 --samples 0 on a copy of signoff/hunrx.toml in build/ without its
   ``extracted`` keys (Magic's netlists, a device a finger: the LNA's 303 devices, the tank's
   117) against run 15 (merged: 64 and 57)
   tune at tt, every code: peaks equal to the digit printed (1.65855-2.72832 GHz), S11 within
   0.003 dB (-9.5197 against -9.5202 dB at code 0, -8.2408 on both at code 7); at ss_hot code 7
   2.6766 GHz and -8.3121 against -8.312 dB.  lnanoise 3.8648 dB on both at tt, 4.445 dB on both
   at ss_hot.  ngspice time of tune at tt 37.7 s (Magic's) against 11.7 s, lnanoise 7.5 against
   2.2 s.

Gate resistance counted -- commit 40aca6e (run 15's circuit), ``make gateres``
   (``benches/gateres.py``), 20 s wall: lnanoise with the LNA as its schematic and the tank
   extracted, then the same with one resistor a side in series with M1's, M2's and MP's gates,
   of the counts beside each device in ``layout/lna.tcl``
   ss_hot, the high-resistance corner's counts (M1 2.36, M2 6.44, MP 32.2 ohm a side): 4.2641
   to 4.3081 dB, +0.044 dB.  ss_hot_low, the typical counts (1.87, 4.93, 24.7 ohm; the low
   corner's sheet values would give less): 4.6200 to 4.6545 dB, +0.035 dB.  The drawn LNA's
   lna_nf with its gate networks counted is therefore about 4.445 + 0.044 = 4.49 dB at ss_hot
   and lna_nf_crossed about 4.83 dB.  ``doc/records/gateres.csv``.  Before the redraw (12
   fingers of 10 um a side, about 22 ohm a side), 22 ohm in series with each M1 gate in a copy
   of run 11's lnanoise deck at ss_hot, run outside signoff, read 4.13 to 4.44 dB.

Records of run 15 -- ``model/records.py`` (iip3 at tt and ss_hot, twotone, power, twotone-tr) on
   run 15's model folders, then copied to build/signoff/run15, and the model bench's nf and bands
   files copied; about 25 min wall beside other runs, the two-tone runs on transistors the
   longest (the one at -30 dBm a tone 15 min)
   Cascade IIP3 across each band: worst -11.36 dBm at tt (band 40 upper edge) and -13.00 dBm at
   ss_hot (band 38 upper edge); the LNA alone -4.8 to +3.0 dBm.  Power by block at tt, LO at
   2.30 GHz: LNA, tank and coil 8.03 mW, mixer and LO buffers 4.16, TIAs 3.48, bias 0.81, total
   16.48 mW (conv at 2.30 GHz in run 15: 16.45 mW).  Two tones on transistors at band 0: third-
   order products 0.20, 0.56 and 6.54 mV at -40, -35 and -30 dBm a tone against 0.162, 0.287
   and 0.502 V of tone, intercepts -11.0, -7.9 and -11.2 dBm as extrapolated (the first two the
   transient's floor); the model -9.47 dBm there.  The PNGs ``nf_bands.png``, ``two_tone.png``,
   ``iip3_bands.png``, ``tank_response.png`` and ``conv_bands.png`` (``python3 doc/plots.py
   build/signoff/run15``); ``p1db.png`` from run 9's record, unchanged.

CI of 5f02c7e -- ``.ci/run`` on a clean clone beside a copy of shared, with an empty HOME and
   CI=true, on the 8 cores (the other runs of the machine held stopped meanwhile)
   Exit 0 in 1566 s (26 min 6 s) of make test: 148 tests passed; lna and tank SIGNOFF PASS (36
   and 42 s); hunrx SIGNOFF OPEN (lna_nf_margin and lna_nf_crossed alone, on the pending list;
   every other row met, the goal model_gain_error_db 0.070 dB, both circuit faults caught in
   282 s), 1483 s, its rows 1202 s.  ngspice analysis 148.4 CPU-min in signoff/hunrx.toml's 127
   runs (137 in run 15 on 6 cores: eight at once run each a little slower), 1.4 more in lna and
   tank.  Its last line, the CPU of all the script's processes, read 0.0: ``times`` ran in a
   command substitution's subshell, which has no children; fixed in the next commit (the report
   tested alone on that clone, with make test replaced by a short command and by one that
   fails: exit 0 and 1).

CI of 2c2d157 -- ``.ci/run`` on a clean clone beside a copy of shared, with an empty HOME and
   CI=true, on the 8 cores, with two other simulations started on the machine during it
   Exit 0 in 1831 s (30 min 31 s) of make test: 148 tests passed; lna and tank SIGNOFF PASS (32
   and 35 s); hunrx SIGNOFF OPEN (lna_nf_margin and lna_nf_crossed alone, on the pending list),
   1746 s; every figure as in the CI of 5f02c7e.  ngspice analysis 174.8 CPU-min in
   signoff/hunrx.toml (148.4 on a quiet machine: the analysis time grows with the machine's
   load), and 158.8 CPU-min for all the script's processes, read by the report as fixed.  The
   circuit, benches and checks are those of 5f02c7e, whose CI took 26 min 6 s with the machine
   to itself.
