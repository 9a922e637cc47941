Benches
=======

Plain ngspice decks in ``benches/``, each run by ``signoff`` at every corner (and mismatch
sample where a row asks), each on the whole receiver: ``benches/common_top.inc`` includes the
levels above the leaves, and signoff supplies the leaves' netlists (lna and tank extracted from
their layouts, capacitance only; mixer, tia and bias from their xschem netlists), the models, the
corner's temperature and ``{vdd}``.  The AC benches sweep 1.3-4.0 GHz in 1 MHz steps.  Each deck writes its vectors with ``wrdata``; the bench's post
script ``benches/measure.py BENCH`` (``benches/nf290.py`` for lnanoise) reads them in the run's
folder and prints the figures.  Sources, switches and amplifiers outside the IP are the bench's:
a 100 ohm differential RF source with 20 pF board coupling and 150 fF pad capacitance per pin;
LO phases 0..vdd through 50 ohm with 40 ps edges; 1 pF to ground on each baseband output and
20 k across each pair; the 50 uA reference fed from vdd.

tune (AC)
   Mixer with lo0 high (one switch per side on).  Per code the peak of ``|v(tank)/v(source EMF)|``
   and, there, S11 of the input seen through the board coupling.  f_low_ghz (code 0),
   f_high_ghz (code 7), s11_worst_db.

fbloop (AC)
   RF pins at AC ground (1 uF), a 1 A differential current into the tank.  At the peak of the
   tank impedance of each code: g = ``|I_rf / V_tank|`` x ``|Z_tank|`` / 2, signed by the real part of
   I_rf / V_tank (positive feedback reads positive).  Operating state (lo0 high) and LO stopped.
   g_min, g_max (operating state), g_worst (both states).

lnanoise (.noise)
   Code 7 at its peak, output the differential tank voltage with the mixer (lo0 high) as load;
   the source referred to 290 K by ``nf290.py``.  nf_db.

conv (transient)
   The whole receiver with the LO running, RF at the LO frequency at -40 dBm available, its
   phase stepped by 180 degrees after at least 70 ns (132-184 LO cycles); the differential I
   and Q levels averaged over the last ten cycles of each half.  gain_db, power_mw, lo_window_pct, lo_on_pct, and
   level_change_pct: the larger change of ``|I + jQ|`` between the last two five-cycle averages
   of a half, which shows that the levels settled.  Parameters band and edge
   (``spice/bands.spice``, whose codes ``benches/bandtable.py`` chooses from tune's data: per
   band the code with the greatest worst-case response over tt, ss_hot, ss_cold, ff_cold and
   the band's two edges).

tiastab (AC)
   Tian probes at op-fp and on-fn (differential, in antiphase) and cmo-cmi of both TIAs; lo0 high
   and all LO low.  pm_deg, cm_pm_deg.

lnacm (AC)
   Tian probe at the LNA CMFB's break (cmo-cmg), codes 0 and 7.  pm_deg.

startup (transient from zero)
   Supply ramp with the LO stopped; then for each code a start-up of its own: en low 30 ns with
   the code set, en high, a 10 mV differential kick from the RF source 450 ns (first slot) or
   270 ns (later slots) after en, the RF input opened 4 ns later, a 52 ns ring window; then the
   LO starts last (150 ns at 2.3 GHz), the four TIA outputs are tied to vdd for 20 ns with the
   LO stopped, and the LO runs again for 150 ns.  ring_mv (worst tank peak-to-peak in the last
   20 ns of each slot), cm_error_kick_mv (every held common mode at each kick instant: a kick
   before settling fails the row), cm_error_lo_stopped_mv, cm_error_lo_running_mv,
   cm_error_after_latch_mv (5 ns means before each checkpoint), cm_error_mv (the worst of all),
   lna_settle_ns (worst over codes of the last time after en that the LNA input is more than
   10 mV from vxref).  The schedule is written to ``startup_params.txt``, which the
   measurement reads.

Loop gain by double injection (``benches/tian.inc``): T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2));
phase margin = 180 degrees + the phase of T where ``|T|`` first falls through 1, the phase unwrapped
from the lowest frequency, where it is taken in [-270, 90] degrees (a loop that starts at -180
degrees is the TIA's common-mode loop, failures F12).
