#!/usr/bin/env python3
"""summary.py PROJECT_DIR OUT.tsv - every condition of the last CACE run of a datasheet as a table (read path, sa).

Reads PROJECT_DIR/<name>.yaml (the datasheet) and the newest PROJECT_DIR/runs/RUN_*/parameters/*/run_*/
(conditions.yaml and the .data line) and writes one row per condition: corner, temp_C, vdd, then each result in
its datasheet unit (ns, mV, V; one column per result, all parameters; '-' = not run there). A result written as the censoring sentinel (1 s for a time: not reached in the
simulated window) is printed ">window" with the window the template states (precharge 1.6 ns, read 8.5 ns).
Rows sorted by corner, temperature, VDD. Written to OUT.tsv.tmp first (no half-written table).
"""
import glob
import os
import sys

import yaml

SCALE = {"ns": 1e9, "mV": 1e3, "V": 1.0, "s": 1.0, "uA": 1e6, "dB": 1.0, "deg": 1.0}
WINDOW = {"rbl_precharge_time": ">1.6", "read_cycle": ">8.5", "sae_delay": ">8.5"}


def die(msg):
    print("summary: " + msg, file=sys.stderr)
    sys.exit(2)


def main(argv):
    if len(argv) != 2:
        die("usage: summary.py PROJECT_DIR OUT.tsv")
    pdir, out = argv
    ys = glob.glob(os.path.join(pdir, "*.yaml"))
    if len(ys) != 1:
        die(f"{pdir}: {len(ys)} datasheet YAMLs (1 expected)")
    ds = yaml.safe_load(open(ys[0]))
    runs = sorted(glob.glob(os.path.join(pdir, "runs", "RUN_*")))
    if not runs:
        die(f"{pdir}: no CACE run")
    table = {}
    cols = []
    for pname, p in ds["parameters"].items():
        # YAML 1.1 reads a variable named off/on/yes/no as a boolean (sa.yaml's `off`): the name back
        var = [{False: "off", True: "on"}.get(v, v) if isinstance(v, bool) else v for v in p["tool"]["ngspice"]["variables"]]
        spec = {({False: "off", True: "on"}.get(k, k) if isinstance(k, bool) else k): x for k, x in p["spec"].items()}
        units = [spec.get(v, {}).get("unit", p.get("unit", "")) if v else "" for v in var]
        for v, u in zip(var, units):
            if v and f"{v}_{u}" not in cols:
                cols.append(f"{v}_{u}")
        for r in sorted(glob.glob(os.path.join(runs[-1], "parameters", pname, "run_*"))):
            c = yaml.safe_load(open(os.path.join(r, "conditions.yaml")))
            d = glob.glob(os.path.join(r, "*.data"))
            vals = open(d[0]).read().split() if d else []
            key = (str(c["corner"]), str(c["temperature"]), str(c["vdd"]))
            row = table.setdefault(key, {})
            for i, (v, u) in enumerate(zip(var, units)):
                if not v:
                    continue
                if i >= len(vals):
                    row[f"{v}_{u}"] = "missing"
                    continue
                x = float(vals[i])
                if u == "ns" and x >= 0.5:
                    row[f"{v}_{u}"] = WINDOW.get(v, ">window")
                else:
                    row[f"{v}_{u}"] = f"{x * SCALE.get(u, 1.0):.4g}"
    rows = [list(k) + [table[k].get(c, "-") for c in cols] for k in table]
    if not rows:
        die(f"{runs[-1]}: no run directories")
    order = {"tt": 0, "ss": 1, "ff": 2, "sf": 3, "fs": 4}
    rows.sort(key=lambda r: (order.get(r[0], 9), float(r[1]), float(r[2])))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write("\t".join(["corner", "temp_C", "vdd"] + cols) + "\n")
        for r in rows:
            f.write("\t".join(r) + "\n")
    os.replace(out + ".tmp", out)
    print(f"summary: {len(rows)} conditions -> {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
