# HUNRX

HUNRX is a tunable 1.88–2.62 GHz zero-IF receiver front end on SKY130 (1.8 V devices only) for a
multi-band TDD LTE radio (bands 33, 34 and 36–40). It takes differential RF from a 100 ohm source
and gives I and Q baseband. A combined-feedback common-gate LNA — negative feedback from
cross-coupled capacitors (CCC), positive feedback from a cross-coupled PMOS transconductor (MP)
into the opposite input — drives one parallel LC tank that a 3-bit switched-MIM array tunes; the
input match follows the tank. A 25 % four-phase passive mixer with on-chip LO buffers commutates
the tank current into two first-order TIAs, and a mirror tree biases it all from a 50 uA
reference. It is built at transistor level from five xschem leaves (`lna`, `tank`, `mixer`,
`tia`, `bias`); the LNA and the tank are drawn in Magic and simulated extracted from their
layouts. The coil is a lumped model (5.5 nH a side, Q 10) outside the drawn core. The technique
is that of Wang Xiao et al., "Analysis and design of a 1.8–2.7 GHz tunable 8-band TDD LTE
receiver front-end", Journal of Semiconductors 32(5), 2011, section 3.1 (equations 1–3).

```
 rfp ─┬─[lna]──outp──┬── coil 5.5 nH/side, Q 10, centre tap to vdd ──┬──[mixer]── i+ i- ──[tia I]── bbip bbin
 rfn ─┘  ▲ ▲     outn┴──[tank] 3-bit MIM array, b[2:0]                ┘   ▲ ▲      q+ q- ──[tia Q]── bbqp bbqn
         │ └─ MP: tank node → opposite input (positive feedback)          │ lo0 lo90 lo180 lo270 (25%, 50 ohm, 40 ps)
       [bias] mirror tree ◄── ibias 50 uA, en, b2 ──► lna, mixer LO buffers, tia I, tia Q
```

## Specification

Supply 1.62–1.98 V, −40 to 85 C. The check judges each row at four corners — tt (1.8 V, 27 C);
ss_hot (ss, 1.62 V, 85 C, poly resistors and MIMs high); ss_cold (ss, 1.62 V, −40 C, high);
ff_cold (ff, 1.98 V, −40 C, low) — unless the row names fewer, with the LNA and the tank
extracted from their layouts. The project adds a fifth corner, ss_hot_low (ss, 1.62 V, 85 C,
poly and MIMs low), at which every row is judged too.

| row | what | limit |
|---|---|---|
| tank_low | tank peak at the lowest code, untrimmed | ≤ 1.88 GHz |
| tank_high | tank peak at the highest code, untrimmed | ≥ 2.62 GHz |
| s11 | S11 at the tank peak, worst of the eight codes | ≤ −7 dB (−10 dB stretch) |
| fb_low, fb_high | g = gmMP·ZL in operation at tt, least and greatest over codes | 1/3 … 1/2 |
| fb_stable | g, greatest over codes, in operation and with the LO stopped | < 0.7 (also 10 mismatch samples) |
| lna_nf | LNA noise figure at the code-7 peak, ss_hot, source at 290 K, from .noise | ≤ 4.5 dB |
| gain_tt | conversion gain RF to baseband at tt, code nearest 2.3 GHz, on transistors | ≥ 24 dB |
| gain_bands | conversion gain at both edges of the seven bands, each with its fixed code | ≥ 24 dB |
| gain_mismatch | conversion gain at tt under mismatch, 4 samples | ≥ 24 dB |
| power | supply power at 1.8 V, 27 C, tt, LO buffers included | ≤ 24 mW |
| tia_pm, tia_cm_pm | phase margin of the TIA's OTA, differential and common-mode loops | ≥ 55° |
| lna_cm_pm | phase margin of the LNA's common-mode loop | ≥ 55° |
| startup_ring | tank ringing after a kick from start-up, every code, LO stopped, RF open | ≤ 1 mV |
| startup_bias | worst distance of a held common mode from its target after start-up | ≤ 50 mV |
| model_iip3 | cascade in-band IIP3, worst band, from the model | ≥ −16 dBm |
| model_nf, model_gain | cascade DSB NF estimate; model's conversion gain (stretch) | ≤ 6 dB; reported |
| goal model_gain_error_db | \|model_gain − gain_tt\| | ≤ 1 dB |
| lna_area, tank_area | drawn areas | reported |
| lna_cm_pm_block (signoff/lna.toml) | lnacm with only the LNA extracted | ≥ 55° |
| tank_high_block (signoff/tank.toml) | tune's code 7 with only the tank extracted | ≥ 2.62 GHz |

The project's own rows: startup_lo_last and startup_latch (held common modes after the LO
starts last, and after the TIA outputs were forced to vdd, ≤ 50 mV); lna_nf_crossed (lna_nf at
ss_hot_low, ≤ 4.5 dB); startup_bias_ff_hot and startup_ring_ff_hot (start-up at ff, 1.62 V,
85 C, poly and MIMs low).

## Results

The figures come from **run 7** (`signoff run` on signoff/lna.toml, signoff/tank.toml and
signoff/hunrx.toml at commit cccb2d5) and, for conversion gain and power, from **run 8** (conv
alone at every corner, band edge and mismatch sample, commit b0a778c, the same circuit with
conv's halves of at least 70 ns); `doc/runs.rst` has both. In both runs the LNA and the tank are
**extracted** from their layouts (capacitance only) and the mixer, TIAs and bias are schematics
with estimated wiring ("extracted core" below); signoff's own table labels these runs
"schematic" because three leaves have no layout. The model of errors and noise is not built yet.
Last lines of run 7: lna and tank `SIGNOFF PASS`; hunrx `SIGNOFF OPEN` — not signed off.

| row | limit | figure | worst at | source (run) | status |
|---|---|---|---|---|---|
| tank_low | ≤ 1.88 GHz | 1.771 GHz | ss_hot_low | extracted core (7) | met |
| tank_high | ≥ 2.62 GHz | 2.746 GHz | ss_hot | extracted core (7) | met |
| s11 | ≤ −7 dB | −7.49 dB | ff_cold, code 4 | extracted core (7) | met (stretch −10 dB missed) |
| fb_low / fb_high | 1/3 … 1/2 at tt | 0.367 / 0.463 | tt, codes 0 / 7 | extracted core (7) | met |
| fb_stable | < 0.7 | 0.610 | ff_cold, LO stopped | extracted core (7) | met |
| fb_stable_mismatch | < 0.7 | 0.525 | tt, sample 7 | extracted core (7) | met |
| lna_nf | ≤ 4.5 dB | 4.32 dB | ss_hot, code 7 at 2.75 GHz | extracted core (7) | met |
| gain_tt | ≥ 24 dB | 33.1 dB | tt, code 5 | extracted core (8) | met |
| gain_bands | ≥ 24 dB | 26.5 dB | ss_hot_low, band 39 lower edge | extracted core (8) | met (70 runs) |
| gain_mismatch | ≥ 24 dB | 33.0 dB | tt, sample 2 | extracted core (8) | met |
| power | ≤ 24 mW | 17.0 mW | tt, 2.62 GHz LO | extracted core (8) | met |
| tia_pm / tia_cm_pm | ≥ 55° | 64.4° / 72.7° | ss_hot_low | extracted core (7) | met |
| lna_cm_pm | ≥ 55° | 71.1° | ff_cold | extracted core (7) | met |
| startup_ring | ≤ 1 mV | 0.00005 mV | ff_cold | extracted core (7) | met |
| startup_bias | ≤ 50 mV | 7.4 mV | ss_cold | extracted core (7) | met |
| startup_lo_last / startup_latch | ≤ 50 mV | 7.3 / 7.3 mV | ss_cold | extracted core (7) | met |
| startup_bias_ff_hot / startup_ring_ff_hot | ≤ 50 mV / ≤ 1 mV | 2.1 mV / 0.000004 mV | ff, 1.62 V, 85 C, low | extracted core (7) | met |
| lna_nf_crossed | ≤ 4.5 dB | 4.59 dB | ss_hot_low, code 7 at 2.81 GHz | extracted core (7) | **unmet**, listed (below) |
| lna_cm_pm_block | ≥ 55° | 71.1° | ff_cold | LNA extracted, rest schematic (7) | met (signoff/lna.toml) |
| tank_high_block | ≥ 2.62 GHz | 2.842 GHz | ss_hot | tank extracted, rest schematic (7) | met (signoff/tank.toml) |
| lna_area / tank_area | reported | 33 672 / 7 950 um² | — | layout (7) | reported |
| model_iip3, model_nf, model_gain, goal | — | — | — | model, not built | **pending** |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with zero errors and
matches its xschem netlists in LVS (run 7). The planted faults are caught: a layout slip in the
tank (tests/faults/tank_row7_via.patch, caught by LVS in signoff/tank.toml) and a circuit slip in
the bias leaf (tests/faults/mp_mirror_ratio.patch, MP's mirror at the wrong ratio, caught by
fb_low: g 0.28 at tt).

Open items stand in `signoff/pending`, which CI prints: the model and its rows and fault (later
work), and lna_nf_crossed, whose best figure is 4.59 dB extracted (4.39 dB with the LNA a
schematic and the tank extracted) against 4.5 dB: at low-resistance poly the ID1 resistors and
vxref fall together, and the attempts of `doc/failures.rst` (F14, F17) did not close it.
lna_nf itself (ss_hot) is met at 4.32 dB.

The datasheet (`doc/datasheet.rst`) has the curves, the per-corner tables and both layouts.

## Using it

    make          # netlist every leaf, draw lna and tank, then run the receiver's conversion
                  # bench at the typical corner (signoff sim signoff/hunrx.toml conv --corner tt)
    make test     # what CI runs: netlists, layouts, the project's own tests (pytest), then
                  # signoff run, whole, on signoff/lna.toml, signoff/tank.toml, signoff/hunrx.toml

`signoff run`'s last line is the verdict: SIGNOFF PASS, OPEN (all that failed is on the pending
list), or FAIL. **Only SIGNOFF PASS is signed off.** Today signoff/lna.toml and signoff/tank.toml
end SIGNOFF PASS and signoff/hunrx.toml ends SIGNOFF OPEN (the model, and lna_nf_crossed).

Time (run 7, 8 cores): the three `signoff run`s together took 47 min of wall time and 325
CPU-minutes, over the 30-minute aim: with the LNA and the tank extracted one conv run takes
106–210 s of ngspice analysis time (166 s at tt, code 5; 38 CPU-s on the schematic), and there are
75 of them (192 CPU-min in run 8). `doc/runs.rst` has the time of `.ci/run`.

## Tools it needs

- `signoff` (the sign-off command on this machine; its last line is the verdict and only
  SIGNOFF PASS is signed off), ngspice 45, xschem, Magic, Netgen and KLayout (DRC, LVS and
  extraction through signoff), GNU make, Python 3 with numpy and pytest (`.ci/run` installs the
  Python packages), and the SKY130 kit in `$PDK_ROOT` (`sky130A/libs.tech/xschem/xschemrc`,
  `sky130A/libs.tech/magic/sky130A.magicrc`, the combined ngspice models).
- `make plots` draws the datasheet's PNGs: `doc/plots.py` needs matplotlib, `layout/png.py` the
  klayout Python module (`$PYTHON_EXE`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the five leaves, one a file (`lna.sch`, `tank.sch`, `mixer.sch`, `tia.sch`, `bias.sch`) |
| `layout/` | `lna.tcl`, `tank.tcl` (Magic scripts that draw the two leaves with the kit's device generators), `png.py` |
| `spice/` | levels above: `frontend.spice`, `hunrx.spice` (`hunrx_open` with every loop open on a port pair, and `hunrx`), `coil.spice`, `wire_loads.spice` (wiring of the schematic leaves and the tank bus), `bands.spice` |
| `benches/` | the ngspice decks (tune, fbloop, lnanoise, conv, tiastab, lnacm, startup), `measure.py` and `nf290.py` (the figures from each deck's data), `bandtable.py` (the band table from tune's data) |
| `signoff/` | `hunrx.toml`, `lna.toml`, `tank.toml`, the locked `*.limits.toml` (unchanged copies), `pending` |
| `tests/` | tests of the measurements, `cases/`, `faults/` (planted faults) |
| `doc/` | `datasheet.rst`, `design_review.rst`, `failures.rst`, `runs.rst`, `benches.rst`, plots |
