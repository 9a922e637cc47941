HUNRX datasheet
===============

Tunable 1.88-2.62 GHz zero-IF receiver front end for TDD LTE bands 33, 34 and 36-40, SKY130
(1.8 V devices), 1.62-1.98 V, -40 to 85 C.

Each figure names its run (``runs.rst``) and its source: **extracted core** (the LNA and the tank
simulated extracted from their layouts, capacitance only, each drawn device's fingers merged;
the mixer, TIAs and bias from their xschem netlists with estimated wiring), **layout** (DRC,
LVS, area), or **model** (the model of errors and noise, ``model/``, fed from port and
single-tone runs of the extracted core at the same corner).  signoff's own tables label the
extracted core "schematic", because three leaves have no layout.  Run 15 is the whole
``signoff run`` of the three configurations; the records of ``doc/records/`` are made from its
model folders (copied to ``build/signoff/run15``), but for input compression (run 9), which is
the earlier circuit's.  The kit's MOS models carry no
gate resistance and the extraction has none: the gate networks counted beside each RF device in
``layout/lna.tcl`` add 0.044 dB to the LNA's noise figure at ss_hot and 0.035 dB at ss_hot_low
(``make gateres``, ``records/gateres.csv``); the noise figures below leave it out unless they
say so.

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
rfp rfn                     in    100 ohm differential RF, AC-coupled on the board; DC 0.42 V
                                  at tt (bias schematic, F31), the LNA's own: its CMFB holds
                                  the pins at vxref, a poly string that falls with
                                  low-resistance poly
lo0 lo90 lo180 lo270        in    25 % LO phases, 0..vdd; lo0 = I+, lo90 = Q+
bbip bbin bbqp bbqn         out   baseband I and Q, common mode 0.5 V at tt (bias schematic,
                                  F11); it follows the bias leaf's vcm, a poly string, with
                                  the poly corner and temperature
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
``benches/bandtable.py`` from tune data at tt, ss_hot, ss_cold and ff_cold to keep the worst
response of both edges highest; the choice made on run 7's data stands on run 15's):

====  ===================  ====  ====================================================
band  edges / GHz          code  worst response at its edges over the corners (run 15)
====  ===================  ====  ====================================================
33    1.900-1.920          3     13.4 (tank transfer, dB)
34    2.010-2.025          4     13.5
36    1.930-1.990          3     11.8
37    1.910-1.930          3     13.8
38    2.570-2.620          7     14.7
39    1.880-1.920          3     12.7
40    2.300-2.400          6     13.4
0     2.30 (band 0)        5     the code whose typical peak is nearest 2.30 GHz
====  ===================  ====  ====================================================

The LO runs at the channel; the benches take both edges of each band.

5. Results
----------

Every row of the specification and the project's own, at tt, ss_hot, ss_cold, ff_cold and the
project's ss_hot_low unless it names fewer (run 15):

===========================  ===============  ==================  ============================  ==============
row                          limit            figure              worst at                      source (run)
===========================  ===============  ==================  ============================  ==============
tank_low                     <= 1.88 GHz      1.751 GHz           ss_hot_low, code 0            extr. (15)
tank_high                    >= 2.62 GHz      2.677 GHz           ss_hot, code 7                extr. (15)
s11                          <= -7 dB         -8.15 dB            ss_hot_low, code 7            extr. (15)
s11 stretch                  <= -10 dB        -8.15 dB, missed    ss_hot_low, code 7            extr. (15)
fb_low / fb_high             1/3 .. 1/2, tt   0.361 / 0.451       tt, codes 0 / 7               extr. (15)
fb_stable                    < 0.7            0.581               ff_cold, LO stopped           extr. (15)
fb_stable_mismatch           < 0.7            0.504               tt, sample 10 of 10           extr. (15)
lna_nf                       <= 4.5 dB        4.445 dB            ss_hot, code 7, 2.68 GHz      extr. (15)
gain_tt                      >= 24 dB         31.58 dB            tt, code 5, 2.30 GHz          extr. (15)
gain_bands                   >= 24 dB         26.01 dB            ss_hot, band 36 upper         extr. (15)
gain_mismatch                >= 24 dB         31.57 dB            tt, sample 1 of 4             extr. (15)
power                        <= 24 mW         16.96 mW            tt, LO 2.62 GHz               extr. (15)
tia_pm / tia_cm_pm           >= 55 deg        69.1 / 72.7 deg     ss_cold / ss_hot_low          extr. (15)
lna_cm_pm                    >= 55 deg        70.3 deg            ff_cold                       extr. (15)
startup_ring                 <= 1 mV          0.00003 mV          ss_cold                       extr. (15)
startup_bias                 <= 50 mV         7.4 mV              ss_cold                       extr. (15)
model_iip3                   >= -16 dBm       -12.55 dBm          ss_hot, band 38               model (15)
model_nf (stretch)           <= 6 dB          7.03 dB, missed     ss_hot                        model (15)
model_gain (tt)              reported         31.65 dB            tt, code 5, 2.30 GHz          model (15)
goal model_gain_error_db     <= 1 dB          0.07 dB             tt                            model (15)
lna_area / tank_area         reported         29 569 / 7 950 um2  --                            layout (15)
lna_cm_pm_block              >= 55 deg        70.3 deg            ff_cold                       LNA extr. (15)
tank_high_block              >= 2.62 GHz      2.842 GHz           ss_hot                        tank extr. (15)
===========================  ===============  ==================  ============================  ==============

lna_cm_pm_block is signoff/lna.toml's row and tank_high_block signoff/tank.toml's, each with
only that block extracted.  The project's own rows:

===========================  ===============  ==================  ============================  ==============
row                          limit            figure              worst at                      source (run)
===========================  ===============  ==================  ============================  ==============
startup_lo_last              <= 50 mV         7.3 mV              ss_cold                       extr. (15)
startup_latch                <= 50 mV         7.3 mV              ss_cold                       extr. (15)
startup_bias_ff_hot          <= 50 mV         4.3 mV              ff, 1.62 V, 85 C, low         extr. (15)
startup_ring_ff_hot          <= 1 mV          0.000007 mV         ff, 1.62 V, 85 C, low         extr. (15)
m1_gate_headroom             >= 0.2 V         0.208 V             ss_hot                        extr. (15)
s11_margin                   <= -8 dB         -8.15 dB            ss_hot_low, code 7            extr. (15)
lna_nf_margin                <= 4.35 dB       **4.445 dB**,       ss_hot, code 7                extr. (15)
                                              unmet
lna_nf_crossed               <= 4.5 dB        **4.80 dB**, unmet  ss_hot_low, code 7, 2.74 GHz  extr. (15)
===========================  ===============  ==================  ============================  ==============

Not met: lna_nf_margin (4.445 dB; 4.49 dB with the gate networks counted; 4.26 dB with the LNA
a schematic) and lna_nf_crossed, out of reach after the attempts of ``failures.rst`` F14, F17
and F29-F34 and listed in ``signoff/pending``; the stretch S11 of -10 dB (-8.15 dB); the stretch
model_nf of 6 dB at ss_hot (7.03 dB; 2.79-5.00 dB at the other corners).

lna_nf_crossed is unmet at ss, 85 C with low-resistance poly and MIM at both ends of the supply:
4.80 dB at 1.62 V (run 15, extracted core; 4.83 dB with the gate networks counted, 4.62 dB with
the LNA a schematic), and a miss at 1.98 V too, from one .noise read on the same circuit; no
numbered run has taken ss at 1.98 V, 85 C.  The miss goes with the low-resistance poly, under
which vxref and the ID1 resistor fall, at either supply.

6. Conversion gain and compression
----------------------------------

.. image:: conv_bands.png

Conversion gain at both edges of each band with its fixed code (run 15, extracted core; dB; l
lower, u upper edge):

==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
corner      33l   33u   34l   34u   36l   36u   37l   37u   38l   38u   39l   39u   40l   40u
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
tt          31.7  31.9  31.6  32.0  32.0  30.9  31.8  32.0  31.6  32.8  31.1  31.9  30.9  33.5
ss_hot      29.2  28.6  30.3  30.0  28.2  26.0  28.9  28.2  31.5  32.5  29.8  28.6  31.2  31.6
ss_cold     30.0  29.3  31.3  30.9  29.0  26.7  29.7  29.0  32.1  33.1  30.6  29.3  32.0  32.5
ff_cold     29.0  29.8  29.1  29.6  30.1  31.9  29.4  30.1  30.3  31.5  28.3  29.8  29.0  31.7
ss_hot_low  27.7  28.4  27.8  28.3  28.7  30.1  28.0  28.7  29.4  30.5  27.0  28.4  27.9  30.5
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

Each half of conv lasts at least 55 ns (the TIA's step settles to 0.1 % in 39-52 ns, failures
F26); each run's levels settled: ``|I + jQ|`` moved at most 0.096 % between the last two
five-cycle averages of a half, less than 0.01 dB of gain.

.. image:: p1db.png

Input 1 dB compression at tt, band 0, of the earlier circuit (run 9, extracted core, conv at
rising amplitude): 33.09 dB at -40 dBm, 32.51 dB at -25 dBm, 29.98 dB at -20 dBm, 25.09 dB at
-15 dBm; the **1 dB point at -24.2 dBm** (+-0.2 dB on the grid), where the baseband carries
about 1.1 V differential.  The TIA outputs' swing sets it; the level peaks at 1.48 V at -17 dBm.
The record was not made again for run 15's circuit, whose gain at tt is 1.5 dB lower (31.58 dB)
with the same TIA swing.

7. Tank and input match
-----------------------

.. image:: tank_response.png

Tank response per code at tt (left; ``|v(tank)/v(source EMF)|``, the LTE bands shaded) and each
code's peak at every corner (right), run 15's tune (extracted core).  Peaks in GHz, and S11 at
each peak:

==========  =====  =====  =====  =====  =====  =====  =====  =====  ================
corner      0      1      2      3      4      5      6      7      S11, worst code
==========  =====  =====  =====  =====  =====  =====  =====  =====  ================
tt          1.659  1.735  1.825  1.933  2.066  2.224  2.439  2.728  -8.24 dB (7)
ss_hot      1.573  1.648  1.738  1.847  1.981  2.143  2.367  2.677  -8.31 dB (7)
ss_cold     1.573  1.648  1.738  1.847  1.982  2.144  2.369  2.680  -8.34 dB (7)
ff_cold     1.751  1.827  1.917  2.025  2.155  2.307  2.513  2.780  -8.39 dB (7)
ss_hot_low  1.751  1.826  1.914  2.018  2.144  2.291  2.486  2.739  -8.15 dB (7)
==========  =====  =====  =====  =====  =====  =====  =====  =====  ================

S11 is at its worst at code 7 at every corner, -8.15 to -8.39 dB; codes 0-3 read -9.4 to -10.1
dB.  At ff_cold and ss_cold the injectors return 0.80 and 0.45 mA a side of the ID1 current
(M1's gm 21.4 and 19.6 mS against 22.1 at tt; LNA schematic), which took the overmatch of the
earlier circuit (about 23 ohm a pin at ff_cold, S11 -7.49 dB) away.  At each band's centre with
its code, the model's S11 equals the transistors' AC (its parameters come from the same
two-port; ``bands_CORNER.csv``).

8. Noise
--------

.. image:: nf_bands.png

The LNA's noise figure across each band at its code (source at 290 K; the model bench of run 15,
extracted core; ``nf_CORNER.csv``): the LNA's .noise (solid) and the model's equation 3
(dashed).  The lnanoise bench's figure at the code-7 peak (run 15) compared with the model at
the same corner and code:

==========  ===========  ==================  ===================  ========================
corner      code-7 peak  lnanoise (.noise),  model, equation 3    model's cascade DSB NF
                         run 15                                   at 2.30 GHz (estimate)
==========  ===========  ==================  ===================  ========================
tt          2.728 GHz    3.86 dB             1.86 dB              3.76 dB (4.93 dB)
ss_hot      2.677 GHz    4.45 dB             1.89 dB              7.03 dB (7.78 dB)
ss_cold     2.680 GHz    3.36 dB             1.85 dB              5.00 dB (5.49 dB)
ff_cold     2.780 GHz    3.47 dB             1.83 dB              2.79 dB (4.00 dB)
ss_hot_low  2.739 GHz    4.80 dB             2.01 dB              4.13 dB (5.87 dB)
==========  ===========  ==================  ===================  ========================

With the gate networks counted (``records/gateres.csv``): lna_nf about 4.49 dB at ss_hot and
4.83 dB at ss_hot_low.  Equation 3 reads 1.6-2.8 dB below the transistors' .noise: it counts
M1's and MP's channel noise (gamma = 1), the source and the tank's loss, but not the ID1 sink's
resistors, the cascodes, the CMFB's sense resistors or the input's own conductance, which the
.noise figure holds.  The cascade's DSB noise figure adds the mixer and TIAs' share, an
**estimate**: their output noise from .noise with the LO frozen (lo0 high), averaged over
1-10 MHz, referred through the model's conversion gain (ngspice has no periodic noise
analysis).  With the LNA's .noise in place of equation 3 the same cascade reads 4.00-7.78 dB
(table, in brackets).

9. Linearity
------------

.. image:: iip3_bands.png

In-band IIP3 from the model (run 15's model bench, and the records made on its model folders;
extracted core): the LNA's single tones at both edges and the centre of each band at its code,
the mixer's at 2.30 GHz referred to the input through the model's LNA gain of each frequency;
cascade by the 1/IIP3^2 sum.  The cascade at the band centres, worst band a corner (the bench's
iip3_dbm):

==========  ============  ==========  ==================  =============  =================
corner      cascade IIP3  worst band  mixer and TIAs'     LNA gain at    conversion gain,
                                      intercept, tank     2.30 GHz       model, 2.30 GHz
==========  ============  ==========  ==================  =============  =================
tt          -10.41 dBm    38          2.19 V              22.48 dB       31.65 dB
ss_hot      -12.55 dBm    38          1.79 V              19.35 dB       27.16 dB
ss_cold     -11.28 dBm    38          2.34 V              19.49 dB       28.00 dB
ff_cold     -10.34 dBm    36          1.95 V              23.33 dB       32.77 dB
ss_hot_low  -11.56 dBm    38          1.55 V              22.54 dB       30.58 dB
==========  ============  ==========  ==================  =============  =================

Across each band (``iip3_tt.csv``, ``iip3_ss_hot.csv``) the worst is -11.36 dBm at tt, band 40's
upper edge (2.40 GHz, code 6), and -13.00 dBm at ss_hot, band 38's upper edge (2.62 GHz, code
7).  The mixer and TIAs set it: their intercept in tank volts over the LNA's gain; the LNA alone
lies between -4.8 and +3.0 dBm.

.. image:: two_tone.png

Two tones through the model at tt in its worst band (38): the fundamental and third-order
product referred to the baseband, from the cascade's gain and intercept (``twotone_tt.csv``).

Two tones on transistors at band 0 (run 15's model folder at tt, ``twotone_tr_tt.csv``; conv's
receiver with the LO at 2.30 GHz and tones 7.5 and 10 MHz above it, 200 ns to settle, then 400
ns of I output; the products at 5 and 12.5 MHz, clear of every second-order one):

==============  ==================  ====================  ========================
input a tone    baseband a tone     third-order product   intercept extrapolated
==============  ==================  ====================  ========================
-40 dBm         0.162 V             0.20 mV (-58 dB)      -11.0 dBm (a floor)
-35 dBm         0.287 V             0.56 mV (-54 dB)      -7.9 dBm (a floor)
-30 dBm         0.502 V             6.54 mV (-38 dB)      -11.2 dBm
==============  ==================  ====================  ========================

From -40 to -35 dBm the product grows by 8.8 dB, not the cubic's 15 dB: those two points read
the transient's own floor, 54-58 dB under the tones, and bound the intercept from below.  At
-30 dBm a tone the two tones' peaks approach the TIA outputs' swing and the product rises 21 dB
for 5 dB: the intercept read there, -11.2 dBm, is that of the onset of clipping rather than of
a cubic.  The model reads -9.47 dBm at the same frequency.  The earlier circuit (run 14, 1.5 dB
more gain) read -16.9 dBm at -30 dBm a tone, further into clipping.

10. Power
---------

Supply power by block at tt, 1.8 V, LO at 2.30 GHz, no RF (``records/power_tt.csv``:
``benches/power.sp`` on run 15's netlist, extracted core, each block on a supply meter of its
own, averaged over the last 20 LO cycles of 100 ns):

=============================  ==========
block                          power / mW
=============================  ==========
LNA, tank and coil             8.03
mixer and LO buffers           4.16
two TIAs                       3.48
bias and reference             0.81
total                          16.48
=============================  ==========

The total agrees with conv's at the same LO frequency (16.45 mW at tt, 2.30 GHz, run 15).  Against
the earlier circuit (run 13) the LNA's share fell by 0.29 mW and the bias leaf's grew by 0.23 mW
(the injectors' reference).

The power row (conv, LO at 2.62 GHz, run 15): 16.96 mW at tt, 14.29 mW at ss_hot, 13.14 mW at
ss_cold, 19.80 mW at ff_cold (1.98 V), 14.06 mW at ss_hot_low.

11. Combined feedback, loops and start-up
-----------------------------------------

g = gmMP ZL at tt (fbloop, run 15), codes 0..7 with lo0 high: 0.361, 0.373, 0.391, 0.407,
0.371, 0.389, 0.419, 0.451; with the LO stopped 0.405 .. 0.499.  Worst over codes and both LO
states: 0.443 (ss_hot), 0.476 (ss_cold), 0.581 (ff_cold), 0.428 (ss_hot_low).

Loops (run 15): TIA differential crossover 84-246 MHz with 69-99 deg of margin (the smaller
C_in of failures F26), common mode 39-58 MHz with 73-97 deg; LNA CMFB crossover 2.3-4.6 MHz
with 70-76 deg (every corner, both mixer states; the LNA's loop gain at 1 kHz falls to 66 at
ss_hot, where M1's gate stands 0.21 V under vdd).

Start-up (run 15): from a 100 ns supply ramp, each code gets a start-up of its own (en low, code
set, en high, a kick once every held common mode has settled, the RF input then opened): at
most 0.00003 mV of ringing is left in the last 20 ns of a slot.  The LNA's input settles within
10 mV of vxref 233-381 ns after the first en; common-mode errors stay within 7.4 mV of their
targets at every kick, with the LO stopped, after it starts last, and after the TIA outputs were
tied to vdd and released.

12. Drawn core
--------------

Both blocks are Magic scripts (``layout/lna.tcl``, ``layout/tank.tcl``) that place the kit's own
device generators and draw every wire.  Zero DRC errors in the kit's KLayout deck and in Magic's
full rules, LVS match against the xschem netlists, for both (run 15):

=====  ==============================  ===================================================
block  area                            arrangement
=====  ==============================  ===================================================
lna    29 569 um2 (184 x 161 um)       mirror-symmetric about the vertical axis; M1 in four
                                       segments a side of 15 fingers of 2.0 um, each under
                                       its M2 segment (8 fingers of 2.5 um) and beside the
                                       slot of a later steering cascode, pairs P P N N |
                                       N N P P over the CCCs; every gate finger fed from both
                                       ends by poly bars with three rows of licons; each M2
                                       segment's gate on its own track to one vcas join; the
                                       CCCs as stacked MIMs (m3_1 and m3_2, the gate on the
                                       shared metal4); MP, the injectors, the ID1 block and
                                       the CMFB below
tank   7 950 um2 (59 x 134 um)         unit MIMs (9.7 um) a side in common centroid, a ring
                                       of dummy units, each unit's switch beside it on the
                                       axis, buses met5 over met4
=====  ==============================  ===================================================

Gate networks counted by hand beside each device (ohm a side, typical / high-resistance poly):
M1 1.87 / 2.36, M2 4.93 / 6.44, MP 24.7 / 32.2 (``tests/test_gate_count.py`` holds M1 at most
2 ohm).  Simulated from Magic's netlist with each device's fingers merged (``layout/merge.py``:
the LNA's 303 extracted devices as 64, the tank's 117 as 57), which reads as the per-finger
netlist to 0.003 dB (``runs.rst``).

.. image:: lna_layout.png

.. image:: tank_layout.png

13. Crossed corners
-------------------

The short benches once each at crossings the ranges allow, outside CI, on the circuit of runs
7-8 (``runs.rst``, crossed corners; extracted core), not run again for run 15's circuit: at ff, 1.62 V, 85 C with poly and MIMs low and high, at ff, 1.98 V,
-40 C high, and at tt at -40 C and 85 C every row's figure met its limit: code 0 at 1.59-1.77
GHz and code 7 at 2.78-2.84 GHz, S11 -7.97 dB at worst, g at most 0.623, LNA NF 2.28-4.34 dB,
loop margins at least 62.8 deg, conversion gain at 2.30 GHz 29.9-34.2 dB, at most 0.000065 mV of
ringing and 3.9 mV of common-mode error after start-up.

14. The model and the transistors
---------------------------------

The model (``model/hunrx_model.py``, ``doc/benches.rst``) takes every parameter from port runs
of the extracted core at the corner: 2 gm1 and the input's own admittance with the tank
AC-grounded, ZL and gmMP with the RF pins AC-grounded, the mixer and TIAs' conversion from a run
with the LO running.  Its gain at tt, code 5, 2.30 GHz is 31.65 dB against the transistors'
31.58 dB (gain_tt): 0.07 dB apart (run 15).  Its LNA gain and S11 equal the transistors' AC by
construction, the parameters coming from the same two-port (a first cut took 2 gm1 from Y_in's
real part and read 1.5 dB high: ``failures.rst`` F22); a model that predicts is planned.  A
planted fault in the TIA (both R_F drawn at half width, ``tests/faults/tia_rf_width.patch``)
moves the model's IIP3 to -16.88 dBm (ss_hot) to -22.92 dBm (ff_cold) in run 15's fault check,
under -16 dBm at every corner: caught by model_iip3.
