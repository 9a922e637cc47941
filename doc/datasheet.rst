HUNRX datasheet
===============

Tunable 1.88-2.62 GHz zero-IF receiver front end for TDD LTE bands 33, 34 and 36-40, SKY130
(1.8 V devices), 1.62-1.98 V, -40 to 85 C.

Each figure names its run (``runs.rst``) and its source: **extracted core** (the LNA and the tank
simulated extracted from their layouts, capacitance only; the mixer, TIAs and bias from their
xschem netlists with estimated wiring), **layout** (DRC, LVS, area), or **model** (the model of
errors and noise, ``model/``, fed from port and single-tone runs of the extracted core at the
same corner).  signoff's own tables label the extracted core "schematic", because three leaves
have no layout.  Run 11 is the whole ``signoff run`` of the three configurations; runs 7 and
8 are the same circuit before the sources were brought to the house style, and gave the same
figures; run 12 repeats the model bench at every corner with the same figures, and run 13
makes the model's longer records (``doc/records/``) from run 12's model folders.

1. Description
--------------

A combined-feedback common-gate LNA (Wang Xiao et al., "Analysis and design of a 1.8-2.7 GHz
tunable 8-band TDD LTE receiver front-end", Journal of Semiconductors 32(5), 2011, section 3.1)
drives one parallel LC tank: cross-coupled capacitors (CCC) double M1's transconductance, and a
cross-coupled PMOS transconductor MP feeds each tank node back into the opposite input, with g =
gmMP ZL between 1/3 and 1/2, so that the input match follows the tank.  A 3-bit array of unit
MIMs tunes the tank with a 5.5 nH-a-side coil (a lumped model, Q 10, off the drawn core).  A
25 % four-phase passive mixer with on-chip LO buffers commutates the tank current into two
first-order TIAs (Miller OTAs with common-mode feedback), and a mirror tree biases it all from a
50 uA reference.

::

   rfp -+-[lna]--outp--+-- coil 5.5 nH a side, Q 10, centre tap to vdd --+--[mixer]-- i q --[tia I, Q]-- bb
   rfn -+   ^ ^   outn-+--[tank] 3-bit MIM array, b[2:0]                  +    ^ lo0 lo90 lo180 lo270
            | +- MP: tank node -> opposite input                              |
          [bias] <-- ibias 50 uA, en, b2 --> lna, mixer LO buffers, tia I, tia Q

2. Pins
-------

The IP's pins, as the subcircuit ``hunrx`` (``spice/hunrx.spice``) has them:

==========================  ====  ===========================================================
pin                         dir   level
==========================  ====  ===========================================================
rfp rfn                     in    100 ohm differential RF, AC-coupled on the board; DC 0.5 V
                                  at tt is the LNA's own (held by its CMFB at vxref)
lo0 lo90 lo180 lo270        in    25 % LO phases, 0..vdd; lo0 = I+, lo90 = Q+
bbip bbin bbqp bbqn         out   baseband I and Q, common mode 0.5 V (the bias leaf's vcm)
b2 b1 b0                    in    band code, CMOS; 0 = most capacitance = lowest band
en                          in    CMOS; 0 turns every current off and holds the mixer off
ibias                       in    50 uA reference current into the IP
vdd vss                           supply 1.62-1.98 V, ground
==========================  ====  ===========================================================

3. Operating conditions
-----------------------

The conditions under which every figure below was taken:

=============================  ================================================================
condition                      value
=============================  ================================================================
supply                         1.62-1.98 V
temperature                    -40 to 85 C
corners judged                 tt (1.8 V, 27 C); ss_hot (ss, 1.62 V, 85 C, poly and MIM high);
                               ss_cold (ss, 1.62 V, -40 C, high); ff_cold (ff, 1.98 V, -40 C,
                               low); ss_hot_low (ss, 1.62 V, 85 C, low)
RF source                      100 ohm differential, 20 pF board coupling and 150 fF pad a pin
LO                             four 25 % phases through 50 ohm, 0..vdd, 40 ps edges
baseband load                  1 pF a pin to ground, 20 k across each pair
reference                      50 uA from vdd into ibias
=============================  ================================================================

4. Band table
-------------

Each band has one fixed, untrimmed code (``spice/bands.spice``, chosen by
``benches/bandtable.py`` from run 7's tune data, extracted core):

===========================  ===============  ==================  ============================  ==============
row                          limit            figure              worst at                      source (run)
===========================  ===============  ==================  ============================  ==============
tank_low                     <= 1.88 GHz      1.771 GHz           ss_hot_low, code 0            extr. (11)
tank_high                    >= 2.62 GHz      2.746 GHz           ss_hot, code 7                extr. (11)
s11                          <= -7 dB         -7.49 dB            ff_cold, code 4               extr. (11)
s11 stretch                  <= -10 dB        -7.49 dB, missed    ff_cold, code 4               extr. (11)
fb_low / fb_high             1/3 .. 1/2, tt   0.367 / 0.463       tt, codes 0 / 7               extr. (11)
fb_stable                    < 0.7            0.610               ff_cold, LO stopped           extr. (11)
fb_stable_mismatch           < 0.7            0.525               tt, sample 7 of 10            extr. (11)
lna_nf                       <= 4.5 dB        4.32 dB             ss_hot, code 7, 2.75 GHz      extr. (11)
gain_tt                      >= 24 dB         33.09 dB            tt, code 5, 2.30 GHz          extr. (11)
gain_bands                   >= 24 dB         26.48 dB            ss_hot_low, band 39 lower     extr. (11)
gain_mismatch                >= 24 dB         32.97 dB            tt, sample 2 of 4             extr. (11)
power                        <= 24 mW         17.02 mW            tt, LO 2.62 GHz               extr. (11)
tia_pm / tia_cm_pm           >= 55 deg        64.4 / 72.7 deg     ss_hot_low                    extr. (11)
lna_cm_pm                    >= 55 deg        71.1 deg            ff_cold                       extr. (11)
startup_ring                 <= 1 mV          0.00005 mV          ff_cold                       extr. (11)
startup_bias                 <= 50 mV         7.4 mV              ss_cold                       extr. (11)
model_iip3                   >= -16 dBm       -12.92 dBm          tt, band 36                   model (11, 12)
model_nf (stretch)           <= 6 dB          7.70 dB, missed     ss_hot                        model (11, 12)
model_gain (tt)              reported         33.23 dB            tt, code 5, 2.30 GHz          model (11, 12)
goal model_gain_error_db     <= 1 dB          0.14 dB             tt                            model (11)
lna_area / tank_area         reported         33 672 / 7 950 um2  --                            layout (11)
lna_cm_pm_block              >= 55 deg        71.1 deg            ff_cold                       LNA extr. (11)
tank_high_block              >= 2.62 GHz      2.842 GHz           ss_hot                        tank extr. (11)
===========================  ===============  ==================  ============================  ==============

lna_cm_pm_block is signoff/lna.toml's row and tank_high_block signoff/tank.toml's, each with
only that block extracted.  The project's own rows:

===========================  ===============  ==================  ============================  ==============
row                          limit            figure              worst at                      source (run)
===========================  ===============  ==================  ============================  ==============
startup_lo_last              <= 50 mV         7.3 mV              ss_cold                       extr. (11)
startup_latch                <= 50 mV         7.3 mV              ss_cold                       extr. (11)
startup_bias_ff_hot          <= 50 mV         2.1 mV              ff, 1.62 V, 85 C, low         extr. (11)
startup_ring_ff_hot          <= 1 mV          0.000004 mV         ff, 1.62 V, 85 C, low         extr. (11)
lna_nf_crossed               <= 4.5 dB        **4.59 dB, unmet**  ss_hot_low, code 7, 2.81 GHz  extr. (11)
===========================  ===============  ==================  ============================  ==============

Not met: lna_nf_crossed (4.59 dB; 4.39 dB with the LNA a schematic), out of reach after the
attempts of ``failures.rst`` F14 and F17 and listed in ``signoff/pending``; the stretch S11 of
-10 dB (-7.49 dB at ff_cold); the stretch model_nf of 6 dB at ss_hot (7.70 dB; 2.77-4.77 dB at
the other corners).

6. Conversion gain and compression
----------------------------------

.. image:: conv_bands.png

Conversion gain at both edges of each band with its fixed code (run 11, extracted core, every
value the same as run 8's to the last digit printed; dB; l lower, u upper edge):

==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
corner      33l   33u   34l   34u   36l   36u   37l   37u   38l   38u   39l   39u   40l   40u
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
tt          31.6  32.2  31.3  31.8  32.3  32.2  31.9  32.3  30.5  31.8  30.9  32.2  30.0  33.0
ss_hot      30.0  29.5  30.8  30.7  29.2  27.1  29.8  29.2  30.0  31.3  30.3  29.5  30.3  32.1
ss_cold     32.0  31.4  32.8  32.7  31.0  28.7  31.7  31.0  31.6  33.0  32.3  31.4  31.9  34.1
ff_cold     30.0  30.8  29.9  30.4  31.2  33.4  30.4  31.2  30.7  31.9  29.2  30.8  29.6  32.4
ss_hot_low  27.2  27.9  27.2  27.7  28.2  30.1  27.5  28.2  28.3  29.5  26.5  27.9  27.0  29.8
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

Each run's levels settled: ``|I + jQ|`` moved at most 0.20 % between the last two five-cycle
averages of a half (ss_hot, band 39 lower edge), less than 0.02 dB of gain.

.. image:: p1db.png

Input 1 dB compression at tt, band 0 (run 9, extracted core, conv at rising amplitude): 33.09 dB
at -40 dBm, 32.51 dB at -25 dBm, 29.98 dB at -20 dBm, 25.09 dB at -15 dBm; the **1 dB point is
at -24.2 dBm** (+-0.2 dB on the grid), where the baseband carries about 1.1 V differential.  The
TIA outputs' swing sets it; the level peaks at 1.48 V at -17 dBm.  Above -17 dBm the levels had
not settled in conv's halves (0.6-7.8 %), so those points are less sure.

7. Tank and input match
-----------------------

.. image:: tank_response.png

Tank response per code at tt (left; ``|v(tank)/v(source EMF)|``, the LTE bands shaded) and each
code's peak at every corner (right), run 11's tune (extracted core).  Peaks in GHz:

==========  =====  =====  =====  =====  =====  =====  =====  =====
corner      0      1      2      3      4      5      6      7
==========  =====  =====  =====  =====  =====  =====  =====  =====
tt          1.675  1.753  1.846  1.958  2.097  2.263  2.491  2.801
ss_hot      1.587  1.664  1.757  1.869  2.008  2.178  2.415  2.746
ss_cold     1.587  1.664  1.757  1.870  2.010  2.180  2.418  2.750
ff_cold     1.770  1.848  1.941  2.053  2.189  2.349  2.567  2.854
ss_hot_low  1.771  --     --     --     --     --     --     2.813
==========  =====  =====  =====  =====  =====  =====  =====  =====

S11 at the peaks, worst code a corner: -8.33 dB (tt), -8.45 (ss_hot), -8.17 (ss_cold), -7.49
(ff_cold, code 4), -8.26 (ss_hot_low).  At ff_cold the input is overmatched (about 23 ohm a
pin).  At each band's centre with its code, the model's S11 (equation 1 with its port-measured
parameters, behind the board) equals the transistors' AC to 0.001 dB (``bands_tt.csv``, run
12): at tt -10.6 dB (band 33) to -9.4 dB (band 36).

8. Noise
--------

.. image:: nf_bands.png

The LNA's noise figure across each band at its code (source at 290 K; the model bench, run 12,
extracted core; ``nf_CORNER.csv``): the LNA's .noise (solid) and the model's equation 3
(dashed).  The lnanoise bench's figure at the code-7 peak compared with the model at the same
corner and code:

==========  ===========  ==================  ===================  ========================
corner      code-7 peak  lnanoise (.noise)   model, equation 3    model's cascade DSB NF
                                                                  at 2.30 GHz (estimate)
==========  ===========  ==================  ===================  ========================
tt          2.800 GHz    3.50 dB             1.83 dB              3.82 dB (4.75 dB)
ss_hot      2.745 GHz    4.32 dB             1.85 dB              7.70 dB (8.32 dB)
ss_cold     2.750 GHz    2.82 dB             1.82 dB              4.77 dB (5.01 dB)
ff_cold     2.855 GHz    2.52 dB             1.79 dB              2.77 dB (3.14 dB)
ss_hot_low  2.815 GHz    4.59 dB             1.98 dB              4.62 dB (6.03 dB)
==========  ===========  ==================  ===================  ========================

Equation 3 reads 0.7-2.6 dB below the transistors' .noise: it counts M1's and MP's channel noise
(gamma
= 1), the source and the tank's loss, but not the ID1 sink's resistors, the cascodes, the CMFB's
sense resistors or the input's own conductance (y_p, 5.4 mS a side), which the .noise figure
holds.  The cascade's DSB noise figure adds the mixer and TIAs' share, an **estimate**: their
output noise from .noise with the LO frozen (lo0 high), averaged over 1-10 MHz, referred through
the model's conversion gain (ngspice has no periodic noise analysis).  With the LNA's .noise in
place of equation 3 the same cascade reads 3.14-8.32 dB (table, in brackets).

9. Linearity
------------

.. image:: iip3_bands.png

In-band IIP3 from the model (run 13, the records on run 12's model folders; extracted core): the
LNA's single tones at both edges and the centre of each band at its code, the mixer's at 2.30
GHz referred to the input through the model's LNA gain of each frequency; cascade by the 1/IIP3^2
sum.  The cascade at the band centres, worst band a corner (the bench's iip3_dbm):

==========  ============  ==========  ==================  =============  =================
corner      cascade IIP3  worst band  mixer and TIAs'     LNA gain at    conversion gain,
                                      intercept, tank     2.30 GHz       model, 2.30 GHz
==========  ============  ==========  ==================  =============  =================
tt          -12.92 dBm    36          1.57 V              23.89 dB       33.23 dB
ss_hot      -11.49 dBm    40          1.92 V              20.64 dB       28.73 dB
ss_cold     -11.67 dBm    40          2.30 V              21.80 dB       30.54 dB
ff_cold     -11.53 dBm    36          1.83 V              25.05 dB       34.54 dB
ss_hot_low  -7.70 dBm     38          2.28 V              22.85 dB       31.03 dB
==========  ============  ==========  ==================  =============  =================

Across each band (``iip3_tt.csv``, ``iip3_ss_hot.csv``) the worst is -13.34 dBm at tt, band 40's
upper edge (2.40 GHz, code 6); at ss_hot -12.11 dBm, the same edge.  The mixer and TIAs set it:
their intercept in tank volts (1.57 V at tt) over the LNA's gain; the LNA alone lies between
-4.6 and +1.0 dBm.  The mixer's tones (0.05-0.25 V on the tank) stay below the TIA outputs'
swing, where the compression follows a cubic (0.8 % at 0.15 V and 2.2 % at 0.25 V at tt, a ratio
of 2.7 against 2.8 for a cubic).

.. image:: two_tone.png

Two tones through the model at tt in its worst band: the fundamental and third-order product
referred to the baseband, from the cascade's gain and intercept (``twotone_tt.csv``).

Two tones on transistors at band 0 (run 14, ``twotone_tr_tt.csv``; conv's receiver with the LO
at 2.30 GHz and tones 7.5 and 10 MHz above it, 200 ns to settle, then 400 ns of I output; the
products at 5 and 12.5 MHz, clear of every second-order one):

==============  ==================  ====================  ========================
input a tone    baseband a tone     third-order product   intercept extrapolated
==============  ==================  ====================  ========================
-40 dBm         0.200 V             0.30 mV (-56 dB)      -11.8 dBm (a floor)
-35 dBm         0.355 V             0.72 mV (-54 dB)      -8.1 dBm (a floor)
-30 dBm         0.597 V             29.3 mV (-26 dB)      -16.9 dBm
==============  ==================  ====================  ========================

From -40 to -35 dBm the product grows by 7.6 dB, not the cubic's 15 dB: those two points read
the transient's own floor, 54-56 dB under the tones, and bound the intercept from below.  At
-30 dBm a tone the two tones' peaks reach the TIA outputs' swing (the input 1 dB point is
-24.2 dBm for one tone, the two tones' peak 6 dB above each), and the product rises 32 dB for
5 dB: the intercept read there, -16.9 dBm, is that of the onset of clipping, not of a cubic.
The model's -13.44 dBm at the same frequency (its mixer tones stop at 0.25 V on the tank, about
-26 dBm at the input) lies between.

10. Power
---------

Supply power by block at tt, 1.8 V, LO at 2.30 GHz, no RF (run 13: ``benches/power.sp``
on run 12's netlist, extracted core, each block on a supply meter of its own, averaged over
the last 20 LO cycles of 100 ns):

=============================  ==========
block                          power / mW
=============================  ==========
LNA, tank and coil             8.32
mixer and LO buffers           4.16
two TIAs                       3.48
bias and reference             0.58
total                          16.54
=============================  ==========

The total agrees with conv's at the same LO frequency (16.51 mW at tt, 2.30 GHz, run 11).

The power row (conv, LO at 2.62 GHz, run 11): 17.02 mW at tt, 14.28 mW at ss_hot, 13.20 mW at
ss_cold, 19.88 mW at ff_cold (1.98 V), 14.14 mW at ss_hot_low.

11. Combined feedback, loops and start-up
-----------------------------------------

g = gmMP ZL at tt (fbloop), codes 0..7 with lo0 high: 0.367, 0.380, 0.398, 0.415, 0.379, 0.398,
0.429, 0.463; with the LO stopped 0.412 .. 0.511.  Worst over codes and both LO states: 0.461
(ss_hot), 0.489 (ss_cold), 0.610 (ff_cold), 0.436 (ss_hot_low).  The model's g at its band
frequencies agrees (0.37 at tt, band 33).

Loops: TIA differential crossover 30-55 MHz with 64-91 deg of margin, common mode 36-58 MHz with
73-98 deg; LNA CMFB crossover 1.6-5.3 MHz with 71-82 deg (every corner, both mixer states).

Start-up: from a 100 ns supply ramp, each code gets a start-up of its own (en low, code set, en
high, a kick once every held common mode has settled, the RF input then opened): at most
0.00005 mV of ringing is left in the last 20 ns of a slot.  The LNA's input settles within
10 mV of vxref 250-406 ns after the first en; common-mode errors stay within 7.4 mV of their
targets at every kick, with the LO stopped, after it starts last, and after the TIA outputs were
tied to vdd and released.

12. Drawn core
--------------

Both blocks are Magic scripts (``layout/lna.tcl``, ``layout/tank.tcl``) that place the kit's own
device generators and draw every wire.  Zero DRC errors in the kit's KLayout deck and in Magic's
full rules, LVS match against the xschem netlists, for both (run 11):

=====  ==============================  ===================================================
block  area                            arrangement
=====  ==============================  ===================================================
lna    33 672 um2 (184 x 183 um)       mirror-symmetric about the vertical axis; M1 and M2
                                       pairs each in one row ABBA with dummies, MP pair ABBA
                                       with crossed drains, CCCs as 25 um units on the axis,
                                       ID1 resistors with dummies, CMFB pair ABBA
tank   7 950 um2 (59 x 134 um)         unit MIMs (9.7 um) a side in common centroid, a ring
                                       of dummy units, each unit's switch beside it on the
                                       axis, buses met5 over met4
=====  ==============================  ===================================================

.. image:: lna_layout.png

.. image:: tank_layout.png

13. Crossed corners
-------------------

The short benches once each at crossings the ranges allow, outside CI (``runs.rst``, crossed
corners; extracted core): at ff, 1.62 V, 85 C with poly and MIMs low and high, at ff, 1.98 V,
-40 C high, and at tt at -40 C and 85 C every row's figure met its limit: code 0 at 1.59-1.77
GHz and code 7 at 2.78-2.84 GHz, S11 -7.97 dB at worst, g at most 0.623, LNA NF 2.28-4.34 dB,
loop margins at least 62.8 deg, conversion gain at 2.30 GHz 29.9-34.2 dB, at most 0.000065 mV of
ringing and 3.9 mV of common-mode error after start-up.

14. The model and the transistors
---------------------------------

The model (``model/hunrx_model.py``, ``doc/benches.rst``) takes every parameter from port runs
of the extracted core at the corner: 2 gm1 and the input's own admittance with the tank
AC-grounded, ZL and gmMP with the RF pins AC-grounded, the mixer and TIAs' conversion from a run
with the LO running.  Its gain at tt, code 5, 2.30 GHz is 33.23 dB against the transistors'
33.09 dB (gain_tt): 0.14 dB apart.  Its LNA gain from the available input equals the
transistors' AC at every band (a first cut took 2 gm1 from Y_in's real part and read 1.5 dB
high: ``failures.rst`` F22).  A planted fault in the TIA (both R_F drawn at half width,
``tests/faults/tia_rf_width.patch``) moves the model's IIP3 to -22.15 dBm at tt (runs 10 and
12); in run 11 signoff's fault check read -24.15 dBm at worst (ff_cold), below -16 dBm at four
of the five corners: caught by model_iip3.
