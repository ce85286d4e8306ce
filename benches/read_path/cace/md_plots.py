#!/usr/bin/env python3
"""md_plots.py DATASHEET.md TABLE.tsv NAME COLUMN[:LIMIT]... - a published CACE datasheet's "## Plots" section
replaced by the project's plots (rp_plot.py, already drawn into NAME_cace/COLUMN.png beside the markdown) and the
per-condition table (summary.py's TABLE.tsv) appended. CACE 2.5.6 draws the raw SI values under the display unit's
label, so its own plots are not published. Temp file first, then rename."""
import csv
import os
import sys


def main(argv):
    if len(argv) < 4:
        print("usage: md_plots.py DATASHEET.md TABLE.tsv NAME COLUMN[:LIMIT]...", file=sys.stderr)
        return 2
    md, tsv, name, plots = argv[0], argv[1], argv[2], argv[3:]
    try:
        text = open(md).read()
        rows = list(csv.reader(open(tsv), delimiter="\t"))
    except OSError as e:
        print(f"md_plots: {e}", file=sys.stderr)
        return 1
    text = text[: text.index("## Plots")] if "## Plots" in text else text
    text = text.rstrip("\n") + (
        "\n\n## Plots\n\nDrawn by the project from the same CACE run (benches/read_path/cace/rp_plot.py; CACE 2.5.6 "
        "draws the raw SI values under\nthe display unit). Solid 27 C, dashed 85 C; a triangle is a censored value "
        "(not reached in the simulated window); dotted: the limit.\n")
    for p in plots:
        col = p.split(":")[0]
        if not os.path.isfile(os.path.join(os.path.dirname(md), f"{name}_cace", col + ".png")):
            print(f"md_plots: no plot {name}_cace/{col}.png beside {md}", file=sys.stderr)
            return 1
        text += f"\n### {col}\n\n![{col}]({name}_cace/{col}.png)\n"
    text += f"\n## Every condition (build/reports/{os.path.basename(tsv)})\n\n| " + " | ".join(rows[0]) + " |\n|" + "---|" * len(rows[0]) + "\n"
    for r in rows[1:]:
        text += "| " + " | ".join(r) + " |\n"
    with open(md + ".tmp", "w") as f:
        f.write(text)
    os.replace(md + ".tmp", md)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
