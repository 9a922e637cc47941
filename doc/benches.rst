Benches
=======

Plain ngspice decks in ``benches/``, each run by ``signoff`` at every corner (and mismatch sample
where a row asks), each on the whole receiver: ``benches/common_top.inc`` includes the levels above
the leaves, and signoff supplies the leaves' netlists (lna and tank extracted from their layouts,
capacitance only, each drawn device's fingers merged by ``layout/merge.py``; mixer, tia and bias
from their xschem netlists), the models, the corner's temperature and ``{vdd}``.  The AC benches
sweep 1.3-4.0 GHz in 1 MHz steps.  Each deck writes its vectors with ``wrdata``; the bench's post
script ``benches/measure.py BENCH`` (``benches/nf290.py`` for lnanoise) reads them in the run's
folder (``$SIGNOFF_DIR``, or a folder given after BENCH) and prints the figures as ``name =
number``.  A missing, short or garbled file, a loop that never crosses 0 dB or a peak at the edge of
the sweep is an error: the script says why on stderr, exits 1 and prints no figure.

Sources, switches and amplifiers outside the IP are the bench's: a 100 ohm differential RF
source (50 ohm a side) with 20 pF board coupling and 150 fF pad capacitance per pin; LO phases
0..vdd through 50 ohm with 40 ps edges; 1 pF to ground on each baseband output and 20 k across
each pair; the 50 uA reference fed from vdd.  The benches that hold the LO set lo0 high through
50 ohm and the other phases low, so one mixer switch per side is on, as at every instant with
the LO running.

tune (AC)
   Mixer with lo0 high (one switch per side on), TIAs, bias and baseband load as in operation.
   Per code the peak of ``|v(tank)/v(source EMF)|`` (refined by a parabola through the three
   samples around the maximum, in log frequency) and, there, S11 of the input: Zin is what the
   source sees behind its 50 ohm + 50 ohm (board coupling, pad and chip), S11 = (Zin - 100) /
   (Zin + 100).  f_low_ghz (code 0), f_high_ghz (code 7), s11_worst_db (worst over the codes).
   Files ``tune_CODE.dat`` (h and Zin against frequency).

fbloop (AC)
   RF pins at AC ground (1 uF each to ground, DC left to the LNA) with the pad capacitance, a 1 A
   differential AC current into the tank nodes.  At the peak of the tank impedance of each code:
   g = ``|I_rf / V_tank|`` x ``|Z_tank|`` / 2, where I_rf is the difference of the two RF pins'
   currents (each out of the pin into the bench's AC ground) and Z_tank the differential tank
   impedance (2 ZL); g is signed by the real part of I_rf / V_tank, so positive feedback (the
   pins' current in phase with the tank voltage) reads positive and the wrong sign negative.
   States: operating (lo0 high) and LO stopped (all LO low).  g_min, g_max (over the codes in the
   operating state), g_worst (over codes and states).  Files ``fbloop_STATE_CODE.dat``.

lnanoise (.noise)
   Code 7; output the differential tank voltage with the mixer (lo0 high) as load; one floating
   source, 50 ohm each side.  The peak of ``|v(tank)/v(source)|`` is found by AC, then .noise
   runs there.  ngspice gives the source resistors the circuit temperature; the deck writes the
   input-referred noise, the source resistance and the source resistors' temperature (as ngspice
   reports it) to ``nf_input.txt``, and ``nf290.py`` refers the source to T0 = 290 K::

      F = (vn_in^2 - 4 k Ts R + 4 k T0 R) / (4 k T0 R),   nf_db = 10 log10 F

   The corner's temperature (``SIGNOFF_TEMP``) must agree with the source temperature the deck
   reports.  nf_db.  After the operating point the deck also prints gate_margin_v, vdd less the
   higher of the two M1 gates (code 7: the MP leg is off, so M1 carries the most current).
   ``tests/cases/nf_case.sp`` checks the referral at -40 C and 85 C on two
   known two-ports behind the same source: an ideal differential amplifier (gain 10, infinite
   input impedance; NF 0 dB) and a matched 3.01 dB balanced T pad (100 ohm) held at 290 K by a
   numeric dtemp, into a noiseless 100 ohm load (NF 3.01 dB).

conv (transient)
   The whole receiver with the LO running (four 25 % phases), RF at the LO frequency at -40 dBm
   available (EMF amplitude 2 Va differential, Va = 4.47 mV), its phase stepped by 180 degrees
   at a zero crossing after at least 55 ns (104-145 LO cycles: the TIA's step response settles
   with R_F C_F, 7.0-7.5 ns at ss_cold and ss_hot; failures F15, F26).  The differential I and Q
   levels are averaged over the last ten whole LO cycles of each half; dI and dQ are their
   changes across the step, which cancels DC offset and LO self-mixing.

   - gain_db = 20 log10(``|dI + j dQ|`` / (2 Va))
   - power_mw = vdd x the mean supply current over the second half (the reference is fed from
     vdd)
   - lo_window_pct: the share of the LO period, over the last ten cycles, in which the gate of the
     lo0 switch (I+ side) is above vdd/2; lo_on_pct: the share in which it is more than 0.45 V
     (a nominal lvt threshold with body effect) above the switch's channel (the I+ TIA input)
   - level_change_pct: the larger change of ``|I + jQ|`` between the last two five-cycle averages
     of a half, which shows that the levels settled

   Parameters band and edge (``spice/bands.spice``: band 0 is 2.30 GHz, edge 0 the lower and 1
   the upper band edge).  Files ``conv.dat``, ``conv_lo.dat`` and ``conv_params.txt``.

tiastab (AC)
   Whole receiver (``hunrx_open``) with the baseband load on the TIA outputs.  Tian probes at
   op-fp and on-fn (differential loop, the two breaks excited in antiphase) and at cmo-cmi
   (common-mode loop) of both TIAs.  Mixer states: lo0 high (TIA I sees one switch per input on,
   TIA Q all its switches off) and all LO low (both TIAs see every switch off), so both TIAs in
   both states cover one switch on and all off.  Band 0's code.  pm_deg (differential loops),
   cm_pm_deg (common-mode loops), each the worst over TIA and state.  Files
   ``tian_sSTATE_TIA_dm.dat`` and ``tian_sSTATE_TIA_cm.dat``.

lnacm (AC)
   Whole receiver (``hunrx_open``, every other loop joined), the RF source at AC ground, lo0
   high.  Tian probe at the LNA CMFB's break (lcmo driving, lcmg driven), codes 0 and 7 (the loop
   sees the tank only through the cascode, but both ends are run).  pm_deg, the worst of the two.
   Files ``tian_code0.dat`` and ``tian_code7.dat``.

startup (transient from zero)
   Supply and reference ramp over 100 ns with en low and the LO stopped; then for each code a
   start-up of its own: en low 30 ns with the code set, en high, a 10 mV a side (20 mV
   differential) kick from the RF source 450 ns (first slot, a cold start: the RF pins charge
   their 20 pF board couplings from 0 V) or 270 ns (later slots) after en, the RF input opened
   by a bench switch 4 ns later, a 52 ns ring window; then band 0's code, the LO starts last (100
   ns at 2.3 GHz), the four TIA outputs are tied to vdd through 100 ohm for 20 ns with the LO
   stopped, and the LO runs again for 150 ns.  Errors: the LNA input common mode from vxref, each
   TIA's output common mode from vcm.  The waits after en are the LNA's: its input common mode is
   within 10 mV of vxref 406 ns after en from the cold start (ss_cold) and 226 ns after en in the
   later slots (ss_hot); the TIAs' common modes are within 0.5 mV of their final values 84 ns after
   the LO starts and 138 ns after the latch is released (ss_hot; failures F27).

   - ring_mv: the worst peak-to-peak differential tank voltage in the last 20 ns of each slot
   - cm_error_kick_mv: the worst error at the kick instants (a kick before the common modes
     settle fails the row)
   - cm_error_lo_stopped_mv, cm_error_lo_running_mv, cm_error_after_latch_mv: the worst error
     averaged over 5 ns before the end of the last slot (LO stopped), before the LO stops (LO
     running) and before the end, 155 ns after the latch is released
   - cm_error_mv: the worst of all these
   - lna_settle_ns: the worst over codes of the last time, after en, that the LNA input common
     mode is more than 10 mV from vxref (until the slot's end)

   The schedule (en, kick and end of each slot, and the three checkpoints) is written to
   ``startup_params.txt``, which the measurement reads, and the waveforms to ``startup.dat``.

model (command: ``python3 model/bench.py``)
   The model of errors and noise.  At each corner it writes its decks into the run folder (the
   corner's header and netlist from signoff, the levels above the leaves, then
   ``model/decks/NAME.sp``), runs them in ngspice one after another, and fills the equations of
   ``model/hunrx_model.py``.  Any ngspice error, missing or garbled data file exits 1 with no
   figure.  Every parameter comes from port measurements, never from a device's own gm (the LNA
   and tank are extracted, their devices renumbered).  Per side of the differential circuit:

   - ``ports.sp`` (AC, 1.6-3.0 GHz in 5 MHz steps, each code, lo0 high as in tune): with the
     tank nodes AC-grounded (1 mohm and 1 uF a side) and the RF pins driven, 2 gm1 = the current
     into the grounded tank over the pin voltage, and y_p = Y_in - 2 gm1, the input node's own
     admittance; with the RF pins AC-grounded and 1 A driven between the tank nodes, ZL = half
     the differential tank impedance and gmMP = the current the chip drives into the grounded
     pins over the differential tank voltage; the source-to-tank transfer as in operation (the
     transistors' figure the model is compared with); the LNA's .noise at the tank (source
     referred to 290 K as in lnanoise); the I output's .noise with the LO frozen (lo0 high).
   - ``lnatone.sp`` (transient, each band at its centre with its code, lo0 high): one tone at
     -40, -30 and -24 dBm available, 30 RF cycles each with raised-cosine steps; the tank's
     fundamental over the last 8 cycles of each (least squares on the samples, DC and harmonics
     1-5).
   - ``mixtone.sp`` (transient, LO running at 2.30 GHz, code 5): the tank nodes driven through
     1 ohm a side at 0, 0.05, 0.15 and 0.25 V differential, 92 LO cycles each; the I and Q
     levels averaged over the last 10 cycles of each, less those of the first (offset and LO
     self-mixing), over the tank's phasor; mixer_settle_pct, the largest change of the level
     between the last two five-cycle averages.

   The equations (reference: Wang Xiao et al., Journal of Semiconductors 32(5), 2011,
   section 3.1): Zin = 1/(2 gm1 (1 - g)) (1) beside y_p; Av = 2 gm1 ZL (2); F = 1 + gamma
   (1 - g)/2 + gmMP Rs gamma + Rs (2 - g)^2 / ZL (3), with gamma = 1, Rs = 50 ohm and, off the
   tank peak, Re g, Re gmMP and ``|2 - g|^2 Re(1/ZL)``.  The LNA's gain from the available input
   H = 2 Av v_pin / EMF puts Zin behind the board (50 ohm, 20 pF, 150 fF a side, scikit-rf).
   Nonlinearity: each block's gains G(A) at its three amplitudes fitted to a1 + (3/4) a3 A^2;
   intercept amplitude ``sqrt(4/3 |a1/a3|)``; the mixer's, in tank volts, referred to the input by
   ``|H|`` of each band; the cascade's 1/A^2 = sum 1/A_k^2.  Noise: DSB factor by Friis,
   F_LNA + (F_mix - 1) / ``|H|^2`` with F_mix - 1 = S / (2 a1^2 k T0 R), S the frozen-LO output
   density averaged over 1-10 MHz, a1 the mixer's, R = 100 ohm (an estimate: ngspice has no
   periodic noise analysis).

   - iip3_dbm: the cascade's IIP3, available power a tone, worst of the seven band centres
     (iip3_worst_band names it)
   - gain_db: ``|H| x |a1|`` of the mixer at 2.30 GHz, code 5; lna_gain_db, mixer_conv_db its parts
   - nf_dsb_db: DSB noise figure at 2.30 GHz with F_LNA from equation 3;
     nf_dsb_lna_noise_db the same with the LNA's .noise figure
   - lna_nf_eq3_db, lna_nf_noise_db at 2.30 GHz; lna_nf_eq3_code7_db, lna_nf_noise_code7_db at
     the code-7 peak (code7_peak_ghz), the frequency lnanoise takes
   - g_band0, mixer_iip3_tank_v, mixer_nf_share (the mixer's term of F)

   The run folder keeps ``model_bands.csv`` (per band: the parameters, the model's LNA gain
   against the transistors' AC and single-tone figures, S11 both ways, the intercepts) and
   ``model_nf.csv`` (the LNA's NF at five points across each band, equation 3 and .noise).
   ``model/records.py`` makes the longer records from such a folder (``make records``).

Loop gain by double injection
-----------------------------

``benches/tian.inc`` (Middlebrook's general feedback theorem in Tian's form).  At a loop's break a
bench puts a 0 V source ``Vt<x> b a`` (a: the driving side, b: the driven side) and a current
source ``It<x> 0 b``.  Run 1 excites the voltage source (AC 1), run 2 the current source (AC 1);
with v = v(b) and i = the voltage source's current in each run::

   T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2))

which is the return ratio, positive for negative feedback at low frequency.  A differential loop
uses two breaks excited in antiphase, v = (v(bp) - v(bn))/2 and i = (ip - in)/2.

Phase margin = 180 degrees + the phase of T where ``|T|`` first falls through 1 (interpolated in
log-log), the phase unwrapped from the lowest frequency, where it is taken in [-270, 90] degrees.
``|T|`` must start above 1 and cross.  An ordinary negative-feedback loop starts near 0 degrees.
A loop whose open-loop circuit has a right-half-plane pole that the feedback moves left (the
TIA's common-mode loop: with cmo-cmi open nothing else holds the output common mode) starts at
-180 degrees and its phase rises towards the crossover; the same formula gives its distance from
-1 there (failures F12).  A loop that starts at -180 degrees and falls (positive feedback with
ordinary poles) reads a negative margin.

Band table
----------

``spice/bands.spice`` holds one fixed, untrimmed tank code per TDD LTE band.  Parameters in: band
(0, 33, 34, 36, 37, 38, 39, 40) and edge (0 lower, 1 upper).  Out: band_code (0..7), its bits
band_b2 band_b1 band_b0, and band_flo (the LO frequency in Hz: the band's lower or upper edge).
Band edges (TDD, the same for up- and downlink; 3GPP TS 36.101, table 5.5-1), in MHz:

=====  =========  =====  =========  =====  =========  =====  =========
band   edges      band   edges      band   edges      band   edges
=====  =========  =====  =========  =====  =========  =====  =========
33     1900-1920  34     2010-2025  36     1930-1990  37     1910-1930
38     2570-2620  39     1880-1920  40     2300-2400
=====  =========  =====  =========  =====  =========  =====  =========

``benches/bandtable.py TUNE_FOLDER`` chooses the codes from the tune bench's data (one folder per
corner, tt ss_hot ss_cold ff_cold): for each band the code whose tank response
``|v(tank)/v(source EMF)|`` is greatest in the worst case over those corners and the band's two
edges; band 0 (2.30 GHz) the code whose typical peak is nearest 2.30 GHz.  The codes in
``spice/bands.spice`` come from run 7 of ``doc/runs.rst``, with the LNA and the tank extracted
from their layouts.  Tank peaks in GHz:

=======  =====  =====  =====  =====  =====  =====  =====  =====
code     0      1      2      3      4      5      6      7
=======  =====  =====  =====  =====  =====  =====  =====  =====
tt       1.675  1.753  1.846  1.958  2.097  2.263  2.491  2.801
ss_hot   1.587  1.664  1.757  1.869  2.008  2.178  2.415  2.746
ss_cold  1.587  1.664  1.757  1.870  2.010  2.180  2.418  2.750
ff_cold  1.770  1.848  1.941  2.053  2.189  2.349  2.567  2.854
=======  =====  =====  =====  =====  =====  =====  =====  =====

Worst ``|v(tank)/v(source)|`` over corners and edges in dB (the chosen code marked \*; band 0
takes code 5):

====  =====  =====  =====  ======  ======  =====  ======  =====
band  0      1      2      3       4       5      6       7
====  =====  =====  =====  ======  ======  =====  ======  =====
33    4.3    6.9    10.5   14.4\*  10.9    8.3    5.9     3.5
34    2.2    4.4    7.4    11.6    14.3\*  10.7   7.8     5.0
36    2.9    5.2    8.3    12.8\*  11.7    8.9    6.4     3.9
37    4.0    6.6    10.2   14.8\*  11.2    8.5    6.1     3.6
38    -4.2   -2.9   -1.2   0.8     3.5     7.2    13.7    15.1\*
39    4.3    6.9    10.5   13.6\*  10.3    7.9    5.6     3.3
40    -2.4   -0.9   1.0    3.4     6.8     11.8   14.0\*  9.5
====  =====  =====  =====  ======  ======  =====  ======  =====

Levels above the leaves
-----------------------

Hand-written in ``spice/``; ``benches/common_top.inc`` includes them all.

``hunrx`` (``spice/hunrx.spice``), the product: ``hunrx_open`` with every loop joined; its
baseband pins are the joined TIA outputs.

==========================  ============================================================
pin                         meaning
==========================  ============================================================
rfp rfn                     RF in, 100 ohm differential source, AC-coupled on the board
lo0 lo90 lo180 lo270        25 % LO phases, 0..vdd; lo0 = I+, lo90 = Q+
bbip bbin bbqp bbqn         baseband out, common mode 0.5 V at tt; it follows vcm with the
                            poly corner and temperature
b2 b1 b0                    band code, CMOS; 0 = most capacitance = lowest band
en                          CMOS; 0 turns every current off and stops the LO buffers
ibias                       50 uA into the IP from a bench source fed by vdd
vdd vss                     supply
==========================  ============================================================

``hunrx_open``: the same circuit with every feedback loop open on a pair of ports, for the
stability and feedback benches, which join each pair through a Tian probe or a wire: after
``rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd vss`` come the tank nodes ``outp outn``,
the LNA CMFB break ``lcmo lcmg`` and, for TIA I then TIA Q, ``op fp on fn cmo cmi`` in the order
``iop ifp ion ifn icmo icmi qop qfp qon qfn qcmo qcmi``.

``frontend`` (``spice/frontend.spice``): the combined-feedback LNA, the switched-MIM tank, the
coil and the tank bus.  The LNA's common-mode loop is open here (cmo, cmg are ports);
``hunrx_open`` passes it up and ``hunrx`` joins it, so a bench can put a Tian probe at the break
without touching the IP.  Ports: rfp rfn (RF inputs, DC 0.42 V at tt, the LNA's own: vxref,
which falls with low-resistance poly), outp outn (tank nodes, DC vdd through the coil), b2 b1 b0
(band code), vbp vbn_id1 vbq vbpc vxref (bias lines from the bias leaf), cmo cmg (LNA CMFB output
and M1 gate feed: the loop's break point), en vdd vss.

``coil`` (``spice/coil.spice``): the tank coil, lumped and centre-tapped; ports outp outn (coil
ends, the tank nodes) and vdd (centre tap, the supply, AC ground).  The kit has no inductor
model, so it is a behavioural stand-in for the drawn coil made of ideal elements.  Each half is
5.5 nH from its end to the centre tap; the halves are not magnetically coupled (no K element),
so the differential inductance is 11 nH.  Loss: a series R (Q rises with f) and a parallel R (Q
falls with f), equal in effect at the geometric centre of 1.7-2.9 GHz (2.22 GHz, wL = 76.7 ohm:
wL/Rs = Rp/wL = 20.4), giving a flat Q of 10 +/- 0.18 over 1.7-2.9 GHz.  No temperature
coefficient (flat over -40..85 C).  Self-capacitance: 40 fF from each end to ground (AC-equal to
the centre tap), counted as tank capacitance.  Q = Im(Z)/Re(Z) of one half, end to centre tap:

==================================  =====  =====  =====  =====  =====
f / GHz                             1.7    2.0    2.3    2.6    2.9
==================================  =====  =====  =====  =====  =====
Q, self-capacitance excluded        9.83   10.12  10.17  10.05  9.83
Q, with the 40 fF                   9.58   9.77   9.70   9.46   9.11
==================================  =====  =====  =====  =====  =====

Wiring (``spice/wire_loads.spice``): hand-written estimates, not extracted, of about 0.1-0.2
fF/um of metal 1-4 wire plus vias at the lengths a compact floor plan gives, to vss.  One
subcircuit per schematic leaf (``wl_mixer``, ``wl_tia``, ``wl_bias``) holds that leaf's own
wiring on its port nets; it is dropped when the leaf is drawn, because extraction then gives
that wiring.  ``wl_top`` (between the blocks) and ``wl_bus`` (the tank bus: coil ends to the
array to the LNA drains and the mixer) stay.

Leaves
------

Drawn in ``xschem/`` (lna and tank also in ``layout/``); ports in netlist order.

``lna``: rfp rfn outp outn vbp vbn_id1 vbpc vxref cmo cmg en vdd vss.  A differential
combined-feedback common-gate LNA.  Per side: M1 common gate (source = RF input), M2 lvt cascode
into the tank node (M1 and M2 in four segments a side, each segment its own cascode node), the
ID1 sink (a poly resistor with an NMOS switch at its ground end), an injector from vdd into
each input (a degenerated PMOS mirrored from vbq, on at cold and fast corners), CCC from
each input to the opposite M1 gate (negative feedback, gm boosting), MP cross-coupled PMOS with
its gate AC-coupled from its own tank node and its drain into the opposite input (positive
feedback, g = gmMP x ZL).  CMFB: the input common mode sensed by 2 x 10 k, a two-stage error
amplifier (lvt PMOS pair, NMOS common source) against vxref, output cmo; cmg (joined to cmo one
level up) drives both M1 gates through 2.5 k.  The M2 gates follow en through two inverters, so
en = 0 turns the signal path off.

``tank``: outp outn b2 b1 b0 vdd vss.  A 3-bit binary switched MIM array across the coil (outp,
outn at vdd DC through the coil).  Bit bk = 0 switches its capacitance in (code 0 = lowest band,
code 7 = highest).

``mixer``: outp outn lo0 lo90 lo180 lo270 ip in qp qn vcm en vdd vss.  A double-balanced 25 %
four-phase passive I/Q mixer in current mode into the TIAs' virtual grounds at vcm, with LO
buffers.  RF path per side: tank, C (1 pF), R_G, node s, four lvt switches to ip/qp/in/qn; R_B
holds s at vcm with the LO stopped.  LO path per phase: NAND2(loX, en), an inverter driver, two
switch gates (gX); en = 0 forces every gate low.

``tia``: inp inn op on fp fn cmo cmi vcm vbn vbp vdd vss.  A first-order TIA on a fully
differential Miller two-stage OTA with CMFB.  R_F and C_F run from fp to inn and from fn to inp;
op-fp, on-fn and cmo-cmi are joined one level up (the loops' break points).  inp to op is
non-inverting in the OTA, so v(op) - v(on) = +R_F (i_inp - i_inn).  vbn carries no device (the
CMFB carries the whole first-stage load); the port stays for the level above.

``bias``: ibias en b2 vbn_id1 vbq vbp_mp vbn vbp vxref vcm vdd vss.  A mirror tree from the 50 uA
bench reference into ibias.  vbn: the reference diode itself; vbp: a PMOS diode (10 uA per L 1, W
8); vbn_id1: the gate of the LNA's ID1 switches (vdd with en); vbp_mp: the PMOS diode for MP, with
a b2-switched leg (+45 % at codes 0-3, where the tank's ZL is lower); vxref and vcm: 50 uA into
poly strings; vbq: the gate of the LNA's injectors, a PMOS replica that carries what is left of 51
uA once the current of a standard-Vt NMOS at an lvt NMOS diode's gate voltage (weak and moderate
inversion, 1.67 times mirrored) is taken from it: a few uA at tt, about 26 uA at ff_cold, none when
hot.  en = 0 dumps ibias to vss, pulls every NMOS line to vss and every PMOS line to vdd.

Records and tools
-----------------

``layout/merge.py`` (``make extract``)
   Magic's netlist of a drawn leaf (``signoff extract``, a device a finger) with each drawn
   device's parallel fingers (same model, gate, bulk, L, finger width, source/drain pair either
   way) written as one device: a finger's W and L, the junctions' mean a finger, mult = m = the
   count.  ngspice's m multiplies the whole instance, the kit's body network with it (nf would
   not: failures F28); the kit scales mismatch by 1/sqrt(l*w*mult).  signoff/hunrx.toml names the
   merged netlists (``extracted``), which signoff matches against the schematics.

``benches/gateres.py`` (``make gateres``)
   The kit's MOS models carry no gate resistance and the extraction is capacitance only.  The
   gate networks of M1, M2 and MP counted by hand beside each device in ``layout/lna.tcl``
   (RGATE typical, RGATE_HI with the high-resistance corner's sheet values; one resistor a side
   between the gate net and the side's devices) go in series in a copy of the LNA's schematic
   netlist; lnanoise at ss_hot (RGATE_HI) and ss_hot_low (RGATE) on that copy against the
   schematic, the tank extracted.  ``doc/records/gateres.csv``.

``benches/cputable.py``
   ngspice's analysis seconds (each deck's ``rusage time``), summed per bench, corner and fault
   over a run's folders, and the wall seconds of its checks (``report.json``); ``.ci/run`` prints
   it for each signoff run, with the CPU of all of make test (bash's ``times``).

