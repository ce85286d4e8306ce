#!/usr/bin/env python3
"""publish_fix.py DATASHEET.md - two fixes to a CACE markdown datasheet of the read path, in place (temp file
first): (1) a display text like |V(RBL) - V(RBL_ref)| or |mean| breaks the markdown table: written abs(...);
(2) the templates write a time that was not reached inside the simulated window as 1 s (the censoring sentinel,
benches/read_path/cace/templates/*.sch); CACE prints it as 1000000000.000 ns: it is written ">WINDOW ns (censored)"
(precharge 1.6 ns, read 8.5 ns), never as a number; (3) a result CACE printed as False (a variable named off read
as a YAML 1.1 boolean) is written off."""
import os
import re
import sys

WINDOW = {"rbl_precharge_time": "1.6", "read_cycle": "8.5", "sae_delay": "8.5"}


def main(path):
    try:
        text = open(path).read()
    except OSError as e:
        print(f"publish_fix: cannot read {path}: {e}", file=sys.stderr)
        return 1
    text = re.sub(r"(?<=\s)\|([A-Za-z][^|\n]*?[A-Za-z0-9)])\|(?=\s)", r"abs(\1)", text)
    out = []
    for line in text.split("\n"):
        # (3) a result named off in a YAML read as YAML 1.1 (before sa.yaml quoted it) is the boolean False
        # (CACE 2.5.6 printed it False or 0 and could not evaluate it: TypeError, the row shows Error)
        line = re.sub(r"^(\| [^|]* \| ngspice +\| )(False|0)( +\|)", r"\1off (read as a YAML boolean)\3", line)
        for res, w in WINDOW.items():
            if f"| {res} " in line:
                line = re.sub(r"1000000000(\.0+)? ns", f">{w} ns (censored)", line)
        out.append(line)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(out))
    os.replace(path + ".tmp", path)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: publish_fix.py DATASHEET.md", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
