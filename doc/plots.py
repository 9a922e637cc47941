# ----------------------------------------------------------------------------------------------
# plots.py -- the datasheet's curves from named runs
# ----------------------------------------------------------------------------------------------
"""Usage: python3 doc/plots.py [TUNE_FOLDER [CONV_FOLDER [P1DB_CSV]]]

Defaults: build/signoff/hunrx, TUNE_FOLDER, doc/records/p1db.csv (doc/p1db.py)."""
import csv
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

import p1db  # noqa: E402

DOC = Path(__file__).parent
DPI = 90
COLOURS = 96                    # palette of the saved PNG
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low")
BANDS = {33: (1.90, 1.92), 34: (2.010, 2.025), 36: (1.93, 1.99), 37: (1.91, 1.93),
         38: (2.57, 2.62), 39: (1.88, 1.92), 40: (2.30, 2.40)}
GAIN_MIN_DB = 24                # gain rows' limit
LEVEL_TICKS_MV = (200, 300, 500, 1000, 2000)


# ---- provenance -------------------------------------------------------------------------------
def run_name(folder: Path) -> str:
    m = re.match(r"run(\d+)", Path(folder).name)
    return f"run {m.group(1)}" if m else Path(folder).name


def netlist(folder: Path, bench: str) -> str:
    try:
        return p1db.netlist_kind(folder / "spec" / bench / "tt" / "cells.spice")
    except p1db.P1dbError as e:
        raise SystemExit(f"plots: {e}") from None


def save(fig, out: Path) -> None:
    # matplotlib's antialiased RGBA PNG of the tank plot is some 80 kB; a palette keeps it small
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI)
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(COLOURS, method=Image.Quantize.MEDIANCUT)
    img.save(out, optimize=True)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


# ---- tank response ----------------------------------------------------------------------------
def tank_response(run: Path, out: Path) -> None:
    fig, axes = plt.subplots(1, 3, figsize=(10.5, 3.4))
    ax, ax_s = axes[0], axes[1]
    for code in range(8):
        d = np.loadtxt(run / "spec" / "tune" / "tt" / f"tune_{code}.dat")
        if d.ndim != 2 or d.shape[1] != 6:
            raise SystemExit(f"tune_{code}.dat: expected frequency, h and Zin columns")
        h = np.abs(d[:, 1] + 1j * d[:, 2])
        ax.plot(d[:, 0] / 1e9, 20 * np.log10(h), lw=1, label=f"{code}")
        zin = d[:, 4] + 1j * d[:, 5]              # behind the 100 ohm source, as tune takes it
        ax_s.plot(d[:, 0] / 1e9, 20 * np.log10(np.abs((zin - 100) / (zin + 100))), lw=1)
    for lo, hi in BANDS.values():
        ax.axvspan(lo, hi, color="0.85", lw=0)
    ax.set_xlabel("frequency / GHz")
    ax.set_ylabel("|v(tank) / v(source EMF)| / dB")
    ax.set_title("tank response per code, tt (LTE bands shaded)", fontsize=9)
    ax.set_ylim(-24, None)
    ax.legend(fontsize=6, ncol=4, title="code", title_fontsize=6, loc="lower center")
    for lo, hi in BANDS.values():
        ax_s.axvspan(lo, hi, color="0.85", lw=0)
    ax_s.axhline(-7, color="k", lw=0.6, ls="--")
    ax_s.set_xlim(1.5, 3.0)
    ax_s.set_ylim(-16, 0)
    ax_s.set_xlabel("frequency / GHz")
    ax_s.set_ylabel("S11 / dB")
    ax_s.set_title("S11 per code, tt (-7 dB dashed)", fontsize=9)
    ax = axes[2]
    for corner in CORNERS:
        peaks = []
        for line in (run / "spec" / "tune" / corner / "post.log").read_text().splitlines():
            m = re.match(r"code (\d): peak ([\d.]+) GHz", line)
            if m:
                peaks.append(float(m.group(2)))
        if len(peaks) != 8:
            raise SystemExit(f"{corner}: {len(peaks)} peaks in the tune post log, expected 8")
        ax.plot(range(8), peaks, marker="o", ms=3, lw=1, label=corner)
    ax.axhline(1.88, color="k", lw=0.6, ls="--")
    ax.axhline(2.62, color="k", lw=0.6, ls="--")
    ax.set_xlabel("code")
    ax.set_ylabel("tank peak / GHz")
    ax.set_title("peak per code and corner (band ends dashed)", fontsize=9)
    ax.legend(fontsize=6, loc="upper left")
    fig.suptitle(f"tune bench, {run_name(run)}, {netlist(run, 'tune')}", fontsize=9)
    fig.tight_layout()
    save(fig, out)


# ---- conversion gain per band -----------------------------------------------------------------
def conv_bands(run: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(8.0, 3.2))
    labels = [f"{b}{'lu'[e]}" for b in BANDS for e in (0, 1)]
    for k, corner in enumerate(CORNERS):
        gains = []
        for b in BANDS:
            for e in (0, 1):
                folder = run / "spec" / "conv" / f"{corner}_band_{b}_edge_{e}"
                m = re.search(r"^gain_db = (\S+)", (folder / "post.log").read_text(), re.M)
                if not m:
                    raise SystemExit(f"{corner} band {b} edge {e}: no gain_db in the post log")
                gains.append(float(m.group(1)))
        ax.plot(np.arange(len(labels)) + 0.08 * (k - 2), gains, "o", ms=3, label=corner)
    ax.axhline(GAIN_MIN_DB, color="k", lw=0.6, ls="--")
    ax.set_xticks(range(len(labels)), labels, fontsize=7)
    ax.set_xlabel("band and edge (l lower, u upper), each band at its fixed code")
    ax.set_ylabel("conversion gain / dB")
    ax.set_ylim(GAIN_MIN_DB - 3, None)
    ax.set_title(f"conversion gain at the band edges, conv bench, {run_name(run)}, "
                 f"{netlist(run, 'conv')} (limit dashed)", fontsize=9)
    ax.legend(fontsize=6, ncol=5, loc="lower center")
    fig.tight_layout()
    save(fig, out)


# ---- input 1 dB compression -------------------------------------------------------------------
def p1db_plot(csv: Path, out: Path) -> None:
    try:
        head, rows = p1db.read_csv(csv)
        pin, gain, level, change = (np.array(c) for c in zip(*rows))
        g0, p1 = p1db.p1db(list(pin), list(gain))
    except p1db.P1dbError as e:
        raise SystemExit(f"plots: {e}") from None
    m = re.search(r"from (\S+) \(.*\); (.+)$", head)
    if not m:
        raise SystemExit(f"plots: {csv}: the first line names no run folder")
    source, kind = run_name(Path(m.group(1))), m.group(2)
    loose = change > p1db.SETTLED_PCT
    fig, ax = plt.subplots(figsize=(6.6, 3.6))
    ax.plot(pin, gain, "o-", ms=3, lw=1, color="C0", label="conversion gain")
    ax.plot(pin[loose], gain[loose], "o", ms=7, mfc="none", color="k",
            label=f"level still moving > {p1db.SETTLED_PCT:g} %")
    ax.axhline(g0 - 1, color="C0", lw=0.6, ls=":")
    ax.axvline(p1, color="k", lw=0.6, ls="--")
    ax.plot([p1], [g0 - 1], "kx", ms=7)
    ax.annotate(f"1 dB point\n{p1:.1f} dBm", (p1, g0 - 1), xytext=(6, 12),
                textcoords="offset points", fontsize=7)
    ax.set_xlabel("available input power / dBm (100 ohm differential source)")
    ax.set_ylabel("conversion gain / dB", color="C0")
    ax2 = ax.twinx()
    ax2.plot(pin, level * 1e3, "s-", ms=3, lw=1, color="C1", label="baseband level")
    ax2.set_yscale("log")
    ax2.set_ylim(120, 4000)
    ax2.set_yticks(LEVEL_TICKS_MV, [f"{t:g}" for t in LEVEL_TICKS_MV])
    ax2.minorticks_off()
    ax2.set_ylabel("baseband level |I + jQ| / mV", color="C1")
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.set_ylim(None, max(gain) + 5)
    ax.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper left")
    ax.set_title(f"input 1 dB compression, conv bench, {source}, {kind}", fontsize=9)
    fig.tight_layout()
    save(fig, out)


# ---- the model's records ----------------------------------------------------------------------
def read_record(csv_path: Path) -> tuple[str, list[dict]]:
    """A record's first line (what made it) and its rows."""
    try:
        lines = csv_path.read_text().splitlines()
    except OSError as e:
        raise SystemExit(f"plots: {e}") from None
    if not lines or not lines[0].startswith("# generated by"):
        raise SystemExit(f"plots: {csv_path}: no generator line")
    rows = list(csv.DictReader(ln for ln in lines[1:] if not ln.startswith("#")))
    if not rows:
        raise SystemExit(f"plots: {csv_path}: no rows")
    return lines[0], rows


def record_run(head: str) -> str:
    m = re.search(r"build/signoff/(run\d+)", head)
    if not m:
        raise SystemExit(f"plots: no run folder named in {head!r}")
    return run_name(Path(m.group(1)))


def nf_bands(records: Path, out: Path) -> None:
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), sharey=True)
    for ax, corner in zip(axes, ("tt", "ss_hot")):
        head, rows = read_record(records / f"nf_{corner}.csv")
        for k, b in enumerate(BANDS):
            sel = [r for r in rows if int(r["band"]) == b]
            f = [float(r["f_ghz"]) for r in sel]
            ax.plot(f, [float(r["nf_noise_db"]) for r in sel], "-", lw=2, color=f"C{k}",
                    label=f"{b}")
            ax.plot(f, [float(r["nf_eq3_db"]) for r in sel], "--", lw=1, color=f"C{k}")
        ax.set_xlabel("frequency / GHz")
        ax.set_title(f"{corner}: .noise (solid), equation 3 (dashed)", fontsize=8)
    axes[0].set_ylabel("LNA noise figure / dB (source at 290 K)")
    axes[0].legend(fontsize=6, ncol=4, title="band", title_fontsize=6, loc="center")
    fig.suptitle(f"LNA noise figure across each band at its code, model bench, "
                 f"{record_run(head)}, extracted core", fontsize=9)
    fig.tight_layout()
    save(fig, out)


def two_tone(records: Path, out: Path) -> None:
    head, rows = read_record(records / "twotone_tt.csv")
    m = re.search(r"band (\d+), IIP3 (\S+) dBm", head)
    if not m:
        raise SystemExit(f"plots: twotone_tt.csv: no band or IIP3 in {head!r}")
    pin = np.array([float(r["pin_dbm"]) for r in rows])
    fund = np.array([float(r["fund_out_dbv"]) for r in rows])
    im3 = np.array([float(r["im3_out_dbv"]) for r in rows])
    iip3 = float(m.group(2))
    fig, ax = plt.subplots(figsize=(6.0, 3.6))
    ax.plot(pin, fund, lw=1.5, label="fundamental, each tone")
    ax.plot(pin, im3, lw=1.5, label="third-order product")
    ax.axvline(iip3, color="k", lw=0.6, ls="--")
    ax.axvline(-16, color="C3", lw=0.6, ls=":")
    ax.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, float(np.interp(iip3, pin, fund))),
                xytext=(-70, 8), textcoords="offset points", fontsize=7)
    ax.annotate("limit -16 dBm", (-16, min(im3)), xytext=(4, 4), textcoords="offset points",
                fontsize=7, color="C3")
    ax.set_xlabel("available input power a tone / dBm")
    ax.set_ylabel("baseband level a tone / dBV")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title(f"two tones through the model, tt, band {m.group(1)}, records on "
                 f"{record_run(head)}", fontsize=9)
    fig.tight_layout()
    save(fig, out)


def iip3_bands(records: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(8.0, 3.2))
    where = {"lower": -0.25, "centre": 0.0, "upper": 0.25}
    for k, corner in enumerate(("tt", "ss_hot")):
        head, rows = read_record(records / f"iip3_{corner}.csv")
        x = [list(BANDS).index(int(r["band"])) + where[r["where"]] for r in rows]
        ax.plot(x, [float(r["iip3_dbm"]) for r in rows], "o", ms=4, color=f"C{k}",
                label=f"{corner}, cascade")
        ax.plot(x, [float(r["lna_iip3_dbm"]) for r in rows], "^", ms=3, color=f"C{k}",
                mfc="none", label=f"{corner}, LNA alone")
    ax.axhline(-16, color="k", lw=0.6, ls="--")
    ax.set_xticks(range(len(BANDS)), [str(b) for b in BANDS])
    ax.set_xlabel("band (lower edge, centre, upper edge), each at its code")
    ax.set_ylabel("IIP3 / dBm")
    ax.legend(fontsize=6, ncol=2, loc="center right")
    ax.set_title(f"in-band IIP3 from the model, records on {record_run(head)}, extracted core "
                 f"(limit dashed)", fontsize=9)
    fig.tight_layout()
    save(fig, out)


if __name__ == "__main__":
    tune_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/hunrx")
    conv_dir = Path(sys.argv[2]) if len(sys.argv) > 2 else tune_dir
    p1db_csv = Path(sys.argv[3]) if len(sys.argv) > 3 else DOC / "records" / "p1db.csv"
    tank_response(tune_dir, DOC / "tank_response.png")
    conv_bands(conv_dir, DOC / "conv_bands.png")
    p1db_plot(p1db_csv, DOC / "p1db.png")
    records = DOC / "records"
    nf_bands(records, DOC / "nf_bands.png")
    two_tone(records, DOC / "two_tone.png")
    iip3_bands(records, DOC / "iip3_bands.png")
