#!/usr/bin/env python3
"""rp_plot.py TABLE.tsv OUTDIR COLUMN[:LIMIT]... - datasheet plots from summary.py's table, in the datasheet units.

One PNG per COLUMN (e.g. read_margin_mV:50) in OUTDIR/COLUMN.png: the figure against VDD, one line per corner and
temperature (27 C solid, 85 C dashed), the limit as a dotted line. A censored entry (">X": not reached in the
simulated window) is drawn as an upward triangle at X and is not joined by the line; so is nothing else.
(CACE 2.5.6 draws the raw SI values under the display unit's label - a time in s marked ns - so the datasheets
show these instead.) Temp file first, then rename: no half-written picture."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green", "sf": "tab:red", "fs": "tab:purple"}


def die(msg):
    print("rp_plot: " + msg, file=sys.stderr)
    sys.exit(2)


def main(argv):
    if len(argv) < 3:
        die("usage: rp_plot.py TABLE.tsv OUTDIR COLUMN[:LIMIT]...")
    tsv, outdir = argv[0], argv[1]
    try:
        rows = list(csv.DictReader(open(tsv), delimiter="\t"))
    except OSError as e:
        die(f"cannot read {tsv}: {e}")
    os.makedirs(outdir, exist_ok=True)
    for spec in argv[2:]:
        col, _, lim = spec.partition(":")
        if not rows or col not in rows[0]:
            die(f"column '{col}' is not in {tsv} ({' '.join(rows[0]) if rows else 'empty'})")
        name, _, unit = col.rpartition("_")
        fig, ax = plt.subplots(figsize=(7.5, 4.2))
        for (c, t) in sorted({(r["corner"], r["temp_C"]) for r in rows}, key=lambda k: (list(COLOURS).index(k[0]) if k[0] in COLOURS else 9, float(k[1]))):
            pts = sorted(((float(r["vdd"]), r[col]) for r in rows if r["corner"] == c and r["temp_C"] == t), key=lambda p: p[0])
            xs = [v for v, x in pts if x not in ("missing", "-") and not x.startswith(">")]
            ys = [float(x) for v, x in pts if x not in ("missing", "-") and not x.startswith(">")]
            style = "-" if float(t) < 50 else "--"
            ax.plot(xs, ys, style, marker="o", ms=4, color=COLOURS.get(c, "k"), label=f"{c} {float(t):g} C")
            cx = [v for v, x in pts if x.startswith(">")]
            cy = [float(x[1:]) for v, x in pts if x.startswith(">")]
            if cx:
                ax.plot(cx, cy, "^", ms=9, color=COLOURS.get(c, "k"), mfc="none")
        if any(r[col].startswith(">") for r in rows):
            ax.plot([], [], "^", color="k", mfc="none", label="censored (not reached in the window)")
        if lim:
            ax.axhline(float(lim), ls=":", color="k", label=f"limit {lim} {unit}")
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel(f"{name} ({unit})")
        ax.set_xticks(sorted({float(r["vdd"]) for r in rows}))
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, ncol=2, loc="best")
        fig.tight_layout()
        out = os.path.join(outdir, col + ".png")
        fig.savefig(out + ".tmp.png", dpi=90)
        plt.close(fig)
        os.replace(out + ".tmp.png", out)
        print(f"rp_plot: {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
