HUNRX datasheet
===============

Tunable 1.88-2.62 GHz zero-IF receiver front end, SKY130, 1.62-1.98 V, -40 to 85 C.
Every figure here is from **run 7** (``doc/runs.rst``: ``signoff run`` on signoff/lna.toml,
signoff/tank.toml and signoff/hunrx.toml at commit cccb2d5) and, for conversion gain and power,
from **run 8** (conv alone, every corner and band edge, commit b0a778c, the same circuit), unless
it names another run.  In those runs the LNA and the tank are **extracted from their layouts** (capacitance only) and the
mixer, the TIAs and the bias leaf are schematics with estimated wiring; signoff's own tables
label such runs "schematic" because three leaves have no layout.  The model of errors and noise
is not built, so nothing here comes from the model, and the receiver is not signed off.

Pins
----

==========================  ====  ===========================================================
pin                         dir   level
==========================  ====  ===========================================================
rfp rfn                     in    100 ohm differential RF, AC-coupled on the board; DC 0.5 V
                                  at tt is the LNA's own (held by its CMFB at vxref)
lo0 lo90 lo180 lo270        in    25 % LO phases, 0..vdd; lo0 = I+, lo90 = Q+
bbip bbin bbqp bbqn         out   baseband, common mode 0.5 V (the bias leaf's vcm)
b2 b1 b0                    in    band code; 0 = most capacitance = lowest band
en                          in    0 turns every current off and holds every mixer switch off
ibias                       in    50 uA reference into the IP
vdd vss                           1.62-1.98 V
==========================  ====  ===========================================================

Band table (``spice/bands.spice``, chosen by ``benches/bandtable.py`` from run 7's tune data):
band 33 code 3, 34 code 4, 36 code 3, 37 code 3, 38 code 7, 39 code 3, 40 code 6; the code
nearest 2.30 GHz at typical is 5.

Main figures
------------

Every row of the specification, worst over tt, ss_hot, ss_cold, ff_cold and the project's
ss_hot_low unless the row names fewer:

=============================================  =============================  ====================
figure                                          value (runs 7, 8; extracted)   limit
=============================================  =============================  ====================
conversion gain, tt, code 5, 2.30 GHz (run 8)   33.1 dB                        at least 24 dB
conversion gain, both edges of 7 bands (run 8)  26.5 dB (ss_hot_low, 39 l)     at least 24 dB
conversion gain, 4 mismatch samples (run 8)     33.0 dB                        at least 24 dB
supply power, tt, 2.62 GHz LO (run 8)           17.0 mW                        at most 24 mW
LNA noise figure, ss_hot, code 7 peak           4.32 dB (2.75 GHz)             at most 4.5 dB
LNA noise figure, ss_hot_low, code 7 peak       4.59 dB (2.81 GHz)             at most 4.5 dB: unmet
S11 at the tank peak, worst code and corner     -7.49 dB (ff_cold, code 4)     at most -7 dB
g = gmMP ZL at tt, operating state              0.367 .. 0.463 over codes      1/3 .. 1/2
g, worst over codes, LO states and corners      0.610 (ff_cold, LO stopped)    below 0.7
TIA phase margin, differential / common mode    64.4 / 72.7 deg (ss_hot_low)   at least 55 deg
LNA common-mode loop phase margin               71.1 deg (ff_cold)             at least 55 deg
ring after a kick, LO stopped, RF open          0.00005 mV (ff_cold)           at most 1 mV
common-mode error after start-up                7.4 mV (ss_cold)               at most 50 mV
=============================================  =============================  ====================

Drawn core
----------

Both blocks are Magic scripts (``layout/lna.tcl``, ``layout/tank.tcl``) that place the kit's own
device generators and draw every wire.  Run 7: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, LVS match against the xschem netlists, for both.

=====  ===================  =========================================================
block  area (run 7)         arrangement
=====  ===================  =========================================================
lna    33 672 um2 (184 x    mirror-symmetric about the vertical axis; M1 and M2 pairs
       183 um)              each in one row ABBA with dummies, MP pair ABBA with crossed
                            drains, CCCs as two 2 x 2 blocks of 25 um units on the axis,
                            ID1 resistors D-P-N-D with dummies, CMFB pair ABBA; substrate
                            and n-well rings; RF and tank wires 3 um metal4
tank   7 950 um2 (59 x      one column of unit MIMs (9.7 um) a side, rows b2 b1 b2 b0 b2 b1
       134 um)              b2 (common centroid), a ring of vss dummy units, each unit's
                            switch slice beside it on the axis, buses met5 over met4;
                            loop resistance by hand count 0.08 / 0.13 / 0.19 ohm a side
                            (bits 2 / 1 / 0)
=====  ===================  =========================================================

.. image:: lna_layout.png

.. image:: tank_layout.png

Extracted, the LNA's RF nets carry about 37 fF of wiring each beyond its devices; the tank's
off/on capacitance ratio is 0.25 (0.13 on the schematic), mostly the kit nfet's own finger
coupling between the two inner nodes (``failures.rst`` F17, F18).

Tank and input match
--------------------

.. image:: tank_response.png

Tank response per code at tt (run 8's tune, which repeats run 7's figures; left: ``|v(tank)/v(source EMF)|`` with the LTE bands shaded) and the
peak of each code at every corner (right).  Peaks in GHz:

==========  =====  =====  =====  =====  =====  =====  =====  =====
corner      0      1      2      3      4      5      6      7
==========  =====  =====  =====  =====  =====  =====  =====  =====
tt          1.675  1.753  1.846  1.958  2.097  2.263  2.491  2.801
ss_hot      1.587  1.664  1.757  1.869  2.008  2.178  2.415  2.746
ss_cold     1.587  1.664  1.757  1.870  2.010  2.180  2.418  2.750
ff_cold     1.770  1.848  1.941  2.053  2.189  2.349  2.567  2.854
ss_hot_low  1.771  --     --     --     --     --     --     2.813
==========  =====  =====  =====  =====  =====  =====  =====  =====

S11 at the peaks, worst code per corner: -8.33 dB (tt), -8.45 (ss_hot), -8.17 (ss_cold),
-7.49 (ff_cold, code 4), -8.26 (ss_hot_low); the best is code 0 at ss_hot (-10.2 dB).  At
ff_cold the input is overmatched (about 23 ohm a pin), which sets the worst S11.

Conversion gain
---------------

.. image:: conv_bands.png

Conversion gain at both edges of each band with its fixed code (run 8; dB; l lower, u upper
edge):

==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
corner      33l   33u   34l   34u   36l   36u   37l   37u   38l   38u   39l   39u   40l   40u
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
tt          31.6  32.2  31.3  31.8  32.3  32.2  31.9  32.3  30.5  31.8  30.9  32.2  30.0  33.0
ss_hot      30.0  29.5  30.8  30.7  29.2  27.1  29.8  29.2  30.0  31.3  30.3  29.5  30.3  32.1
ss_cold     32.0  31.4  32.8  32.7  31.0  28.7  31.7  31.0  31.6  33.0  32.3  31.4  31.9  34.1
ff_cold     30.0  30.8  29.9  30.4  31.2  33.4  30.4  31.2  30.7  31.9  29.2  30.8  29.6  32.4
ss_hot_low  27.2  27.9  27.2  27.7  28.2  30.1  27.5  28.2  28.3  29.5  26.5  27.9  27.0  29.8
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

Each conv run shows that its levels settled: ``|I + jQ|`` moves at most 0.20 % between the last
two five-cycle averages of a half (run 8: ss_hot, band 39 lower edge; at most 0.025 % at tt and
0.0075 % at ss_hot_low), which moves the gain by less than 0.02 dB.

Supply power with the LO at 2.62 GHz (band 38 upper edge, run 8): 17.0 mW at tt, 14.3 mW at
ss_hot, 13.2 mW at ss_cold, 19.9 mW at ff_cold (1.98 V), 14.1 mW at ss_hot_low; 16.5 mW at tt
with the LO at 2.30 GHz.  LO conduction window at the lo0 switch gate over the same runs (share
of the period above vdd/2 / more than 0.45 V above the channel): 22.0 / 21.6 % at tt, 18.7 /
16.2 % at ss_hot, 20.4 / 19.1 % at ss_cold, 24.1 / 24.6 % at ff_cold, 18.8 / 18.0 % at
ss_hot_low.

Combined feedback and loops
---------------------------

Combined feedback at tt (fbloop): g per code 0..7 with lo0 high 0.367, 0.380, 0.398, 0.415,
0.379, 0.398, 0.429, 0.463 (the b2-switched MP leg adds half of MP's base current at codes
0-3); with the LO stopped 0.412 .. 0.511.  Worst g over codes and both LO states: 0.461
(ss_hot), 0.489 (ss_cold), 0.610 (ff_cold), 0.436 (ss_hot_low).

Loops: TIA differential crossover 30-55 MHz with 64-91 deg of margin, common mode 36-58 MHz with
73-98 deg; LNA CMFB crossover 1.6-5.3 MHz with 71-82 deg (all five corners, both mixer
states).

Start-up and noise
------------------

Start-up: from a 100 ns supply ramp, each code gets a start-up of its own (en low, code set, en
high, a kick only once every held common mode has settled, then the RF input opened): at most
0.00005 mV of ringing is left in the last 20 ns of a slot.  The LNA's input settles within
10 mV of vxref 250-406 ns after the first en (ss_cold the slowest) and 119-226 ns after the
later ones; common-mode errors stay within 7.4 mV of their targets at every kick, with the LO
stopped, after it starts last, and after the four TIA outputs were tied to vdd and released.

Noise: 4.32 dB at the code-7 peak (2.75 GHz) at ss_hot and 4.59 dB at ss_hot_low (2.81 GHz),
source referred to 290 K.  With the LNA a schematic and the tank extracted: 4.13 and 4.39 dB.
Sensitivity to capacitance at the RF pins, that configuration at ss_hot: 4.13 dB, 4.18 dB with
50 fF and 4.23 dB with 100 fF added from each RF pin to ground (``doc/runs.rst``); the drawn
input wiring came to about 37 fF a pin.  The mixer's and TIA's noise is not yet estimated (it comes with the model).

Crossed corners
---------------

The blocks' shortest benches at the crossings that the specification's ranges allow, once,
outside CI (``doc/runs.rst``, crossed-corner sweep; extracted core): every row's figure met at
ff, 1.62 V, 85 C with poly and MIMs low and high, at ff, 1.98 V, -40 C high, and at tt at -40 C
and 85 C, and at ss, 1.62 V, 85 C low (ss_hot_low, a corner of every run) every row but
lna_nf_crossed.  Over those five crossings: code 0 at 1.59-1.77 GHz and code 7 at
2.78-2.84 GHz, S11 -7.97 dB at worst, g at most 0.623 (ff, 1.98 V, -40 C, high), LNA NF at the
code-7 peak 2.28-4.34 dB, loop margins at least 62.8 deg, conversion gain at 2.30 GHz
29.9-34.2 dB, at most 0.000065 mV of ringing and 3.9 mV of common-mode error after start-up.

Not yet measured: cascade IIP3 and DSB noise figure (the model).
