# HUNRX

HUNRX is a tunable 1.88–2.62 GHz zero-IF receiver front end on SKY130 (1.8 V devices only) for
a multi-band TDD LTE radio (bands 33, 34 and 36–40). It takes differential RF from a 100 ohm
source and gives I and Q baseband with at least 24 dB of conversion gain at every band edge and
corner. A combined-feedback common-gate LNA — negative feedback from cross-coupled capacitors,
positive feedback from a cross-coupled PMOS transconductor (MP) into the opposite input — drives
one parallel LC tank that a 3-bit switched-MIM array tunes; the input match follows the tank. A
25 % four-phase passive mixer with on-chip LO buffers commutates the tank current into two
first-order TIAs, and a mirror tree biases it all from a 50 uA reference. Five xschem leaves
(`lna`, `tank`, `mixer`, `tia`, `bias`) are built at transistor level; the LNA and the tank are
drawn in Magic and simulated extracted from their layouts. The coil is a lumped model (5.5 nH a
side, Q 10) outside the drawn core. A Python model of errors and noise fills the technique's
equations from port and single-tone runs of the same netlist at each corner and gives the
cascade's IIP3 and noise figure. The technique is that of Wang Xiao et al., "Analysis and design
of a 1.8–2.7 GHz tunable 8-band TDD LTE receiver front-end", Journal of Semiconductors 32(5),
2011, section 3.1 (equations 1–3).

```
 rfp ─┬─[lna]──outp──┬── coil 5.5 nH/side, Q 10, centre tap to vdd ──┬──[mixer]── i+ i- ──[tia I]── bbip bbin
 rfn ─┘  ▲ ▲     outn┴──[tank] 3-bit MIM array, b[2:0]                ┘   ▲ ▲      q+ q- ──[tia Q]── bbqp bbqn
         │ └─ MP: tank node → opposite input (positive feedback)          │ lo0 lo90 lo180 lo270 (25%, 50 ohm, 40 ps)
       [bias] mirror tree ◄── ibias 50 uA, en, b2 ──► lna, mixer LO buffers, tia I, tia Q
```

## Results

Every row is judged at tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, poly and MIM high), ss_cold
(ss, 1.62 V, −40 C, high), ff_cold (ff, 1.98 V, −40 C, low) and the project's ss_hot_low (ss,
1.62 V, 85 C, low), unless it names fewer. The figures come from **run 15** (`signoff run` on
signoff/lna.toml, signoff/tank.toml and signoff/hunrx.toml with the circuit, benches and model
of commit 7b17db0; `doc/runs.rst`). Sources: **extracted core** — the LNA and the tank
extracted from their layouts (capacitance only, each drawn device's fingers merged), the
mixer, TIAs and bias schematics with estimated wiring (signoff's own table labels this
"schematic" because three leaves have no layout); **model** — the model of errors and noise on
the same netlist at the same corner; **layout** — DRC, LVS, area. The kit's MOS models carry no
gate resistance and the extraction has none: the gate networks of M1, M2 and MP are counted by
hand beside each device in `layout/lna.tcl` and add 0.044 dB to lna_nf at ss_hot (`make
gateres`, a record). Last lines of run 15: lna and tank `SIGNOFF PASS`; hunrx `SIGNOFF OPEN` —
not signed off (two of the project's rows, below).

| row | limit | figure | worst at | source | status |
|---|---|---|---|---|---|
| tank_low | ≤ 1.88 GHz | 1.751 GHz | ss_hot_low, code 0 | extracted core | met |
| tank_high | ≥ 2.62 GHz | 2.677 GHz | ss_hot, code 7 | extracted core | met |
| s11 | ≤ −7 dB (−10 stretch) | −8.15 dB | ss_hot_low, code 7 | extracted core | met (stretch missed) |
| fb_low / fb_high | 1/3 … 1/2 at tt | 0.361 / 0.451 | tt, codes 0 / 7 | extracted core | met |
| fb_stable | < 0.7 | 0.581 | ff_cold, LO stopped | extracted core | met |
| fb_stable_mismatch | < 0.7 | 0.504 | tt, 10 samples | extracted core | met |
| lna_nf | ≤ 4.5 dB | 4.445 dB (4.49 dB with the gate networks counted) | ss_hot, code 7 at 2.68 GHz | extracted core | met |
| gain_tt | ≥ 24 dB | 31.58 dB | tt, code 5, 2.30 GHz | extracted core | met |
| gain_bands | ≥ 24 dB | 26.01 dB | ss_hot, band 36 upper edge | extracted core | met (70 runs) |
| gain_mismatch | ≥ 24 dB | 31.57 dB | tt, 4 samples | extracted core | met |
| power | ≤ 24 mW | 16.96 mW | tt, LO 2.62 GHz | extracted core | met |
| tia_pm / tia_cm_pm | ≥ 55° | 69.1° / 72.7° | ss_cold / ss_hot_low | extracted core | met |
| lna_cm_pm | ≥ 55° | 70.3° | ff_cold | extracted core | met |
| startup_ring | ≤ 1 mV | 0.00003 mV | ss_cold | extracted core | met |
| startup_bias | ≤ 50 mV | 7.4 mV | ss_cold | extracted core | met |
| model_iip3 | ≥ −16 dBm | −12.55 dBm | ss_hot | model | met |
| model_nf | ≤ 6 dB (stretch) | 7.03 dB | ss_hot | model (estimate) | stretch missed (2.79–5.00 dB elsewhere) |
| model_gain | reported (tt) | 31.65 dB | tt, code 5, 2.30 GHz | model | reported |
| goal model_gain_error_db | ≤ 1 dB | 0.07 dB | tt | model | met |
| lna_area / tank_area | reported | 29 569 / 7 950 um² | — | layout | reported |
| lna_cm_pm_block (lna.toml) | ≥ 55° | 70.3° | ff_cold | LNA extracted | met |
| tank_high_block (tank.toml) | ≥ 2.62 GHz | 2.842 GHz | ss_hot | tank extracted | met |
| startup_lo_last / startup_latch | ≤ 50 mV | 7.3 / 7.3 mV | ss_cold | extracted core | met |
| startup_bias_ff_hot / startup_ring_ff_hot | ≤ 50 mV / ≤ 1 mV | 4.3 / 0.000007 mV | ff, 1.62 V, 85 C, low | extracted core | met |
| m1_gate_headroom | ≥ 0.2 V | 0.208 V | ss_hot | extracted core | met |
| s11_margin | ≤ −8 dB | −8.15 dB | ss_hot_low, code 7 | extracted core | met |
| lna_nf_margin | ≤ 4.35 dB | 4.445 dB | ss_hot | extracted core | **unmet**, listed |
| lna_nf_crossed | ≤ 4.5 dB | 4.80 dB | ss_hot_low, code 7 at 2.74 GHz | extracted core | **unmet**, listed |

The last three groups are the project's own rows. The drawn core passes the kit's KLayout DRC
deck and Magic's full rules with zero errors and matches its xschem netlists in LVS. Three
planted faults are caught: a layout slip in the tank (`tests/faults/tank_row7_via.patch`, by LVS
in signoff/tank.toml), MP's mirror at the wrong ratio in the bias leaf
(`tests/faults/mp_mirror_ratio.patch`, by fb_low) and the TIA's feedback resistors at half width
(`tests/faults/tia_rf_width.patch`, by model_iip3).

Open, printed from `signoff/pending` by CI: lna_nf_margin, 4.445 dB at ss_hot against the
project's 4.35 dB (the locked 4.5 dB is met), and lna_nf_crossed, unmet at ss, 85 C with
low-resistance poly and MIM at both ends of the supply: 4.80 dB at 1.62 V (run 15) against
4.5 dB, and a miss at 1.98 V too, from one .noise read on the same circuit (no numbered run has
taken ss at 1.98 V, 85 C). Both are out of reach after the attempts of `doc/failures.rst` F14,
F17 and F29–F34: the drawn parasitics cost about 0.18 dB, the narrow fingers and M1's gate
headroom at ss_hot the rest, and the crossed miss goes with the low-resistance poly, under which
vxref and the ID1 resistor fall, at either supply. The record of input 1 dB compression is the
earlier circuit's (run 9), as the datasheet says; two tones on transistors at band 0 read an
intercept of −11.2 dBm at −30 dBm a tone, the onset of the TIA outputs' clipping (records made on
run 15's model folder). The datasheet (`doc/datasheet.rst`) has the curves, the per-corner
tables, power by block and both layouts.

## Using it

    make          # netlist every leaf, draw lna and tank, then the receiver's conversion bench
                  # at the typical corner (signoff sim signoff/hunrx.toml conv --corner tt)
    make test     # what CI runs: netlists, layouts, the merged extractions, the project's tests
                  # (pytest), then signoff run, whole, on signoff/lna.toml, signoff/tank.toml,
                  # signoff/hunrx.toml

`signoff run`'s last line is the verdict: SIGNOFF PASS, OPEN (all that failed is on the pending
list), or FAIL. **Only SIGNOFF PASS is signed off.**

Records longer than CI, with their results committed in `doc/records/`: `make p1db` (conv at
rising amplitude), `make records RUN=build/signoff/FOLDER` (cascade IIP3 across each band, two
tones through the model, power by block, the NF across each band, from a whole run's model
folders), `make gateres` (lnanoise with the gate networks counted in `layout/lna.tcl` in series
with each gate), `make plots` (the datasheet's PNGs).

Time: `.ci/run` on a clean clone with an empty HOME on 8 cores (commit 5f02c7e) passed in
26.1 min of make test; signoff/hunrx.toml took 24.7 min (its rows 20 min, the two planted
circuit faults 4.7 min) and 148 CPU-minutes of ngspice analysis (302 for the circuit of run 11:
`doc/runs.rst`, the CPU tables). A conv run takes 48–66 s of ngspice time at tt (75 runs), a
startup run about 6 min (6 runs), the model bench 2–3 min a corner. `.ci/run` prints each
signoff run's wall time and ngspice CPU-minutes, and the CPU of all its processes, at its end.

## Tools it needs

- `signoff`, the sign-off command on this machine: its last line is the verdict, and only
  SIGNOFF PASS is signed off.
- ngspice 45, xschem, Magic, Netgen and KLayout (DRC, LVS and extraction through signoff), GNU
  make, and the SKY130 kit in `$PDK_ROOT` (`sky130A/libs.tech/xschem/xschemrc`,
  `sky130A/libs.tech/magic/sky130A.magicrc`, the combined ngspice models).
- Python 3 with numpy, scipy, scikit-rf (the model) and pytest, each installed from PyPI by
  `.ci/run`; every package the specification names is served, none is replaced.
- For `make plots`: matplotlib (`doc/plots.py`) and the klayout module (`$PYTHON_EXE`,
  `layout/png.py`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the five leaves, one a file |
| `layout/` | `lna.tcl`, `tank.tcl` (Magic scripts that draw the two leaves with the kit's device generators, the gate networks counted beside the LNA's RF devices), `merge.py` (each drawn device's fingers of Magic's netlist as one), `png.py` |
| `spice/` | the levels above: `frontend.spice`, `hunrx.spice` (`hunrx_open`, every loop open on a port pair, and `hunrx`), `coil.spice`, `wire_loads.spice`, `bands.spice` |
| `benches/` | the ngspice decks, `measure.py` and `nf290.py` (figures from each deck's data), `bandtable.py`, `power.sp` (power by block, a record), `gateres.py` (lnanoise with the counted gate networks, a record), `cputable.py` (ngspice CPU per bench, corner and fault) |
| `model/` | `hunrx_model.py` (equations 1–3, the cascade), `bench.py` (the model bench), `decks/`, `records.py` |
| `signoff/` | `hunrx.toml`, `lna.toml`, `tank.toml`, the locked `*.limits.toml` (unchanged copies), `pending` |
| `tests/` | tests of the measurements and the model, `cases/`, `faults/` (planted faults) |
| `doc/` | `datasheet.rst`, `benches.rst`, `design_review.rst`, `failures.rst`, `runs.rst`, `records/`, plots |
