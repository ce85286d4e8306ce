#!/usr/bin/env python3
"""limits.py YAML TABLE.tsv... - a read-path CACE datasheet's limits must equal the project's tables.

Every result of the datasheet (benches/read_path/cace/*.yaml, `parameters: P: spec: RESULT:`) that carries a
numeric bound (`minimum|maximum: {value: X, fail: true}`) must be a row named RESULT in one of the tables
(spec/spec.tsv, spec/derived/*.tsv) with the same bound and unit: table ">=X" or ">X" = CACE minimum X,
"<=X" or "<X" = maximum X (CACE's bounds are inclusive; a strict table bound is still held strict by the
project's spec check), "A..B" = both. A bound without `fail: true` is refused (it would hold nothing); results
whose bounds are all `value: any` are reported figures, listed as such. Units: the result's own `unit:`, else its
parameter's. With -rows FILE (repeatable): every row of FILE must be a held result of the datasheet.
Prints one line per result (same / DIFFER / reported) and exits 1 on any difference.
"""
import csv
import re
import sys

import yaml


def die(msg):
    print("limits: " + msg, file=sys.stderr)
    sys.exit(2)


def bound(text, where):
    m = re.fullmatch(r"(-?[0-9.]+)\.\.(-?[0-9.]+)", text)
    if m:
        return {"minimum": float(m.group(1)), "maximum": float(m.group(2))}
    m = re.fullmatch(r"(<=|>=|<|>)(-?[0-9.]+)", text)
    if m:
        return {("maximum" if m.group(1)[0] == "<" else "minimum"): float(m.group(2))}
    die(f"{where}: limit '{text}' is not a bound (>=X, >X, <=X, <X or A..B)")


def main(argv):
    owns = []
    while len(argv) >= 2 and argv[0] == "-rows":
        owns.append(argv[1])
        argv = argv[2:]
    if len(argv) < 2:
        die("usage: limits.py [-rows TABLE]... YAML TABLE.tsv...")
    ypath, tables = argv[0], argv[1:]
    try:
        with open(ypath) as f:
            ds = yaml.safe_load(f)
    except (OSError, yaml.YAMLError) as e:
        die(f"cannot read datasheet {ypath}: {e}")
    rows = {}
    for t in tables:
        try:
            with open(t) as f:
                for r in csv.DictReader(f, delimiter="\t"):
                    rows[r["parameter"]] = (r, t)
        except OSError as e:
            die(f"cannot read table {t}: {e}")
    bad = 0
    held = set()
    params = ds.get("parameters") or {}
    if not params:
        die(f"{ypath}: no parameters")
    for pname, p in params.items():
        for res, spec in (p.get("spec") or {}).items():
            unit = spec.get("unit", p.get("unit", ""))
            lim = {}
            for k in ("minimum", "maximum", "typical"):
                if k not in spec:
                    continue
                v = spec[k].get("value")
                if v == "any":
                    continue
                if k == "typical":
                    print(f"DIFFER: {pname}.{res}: a typical target {v} is not a project limit")
                    bad = 1
                    continue
                if spec[k].get("fail") is not True:
                    print(f"DIFFER: {pname}.{res}: {k} {v} without fail: true holds nothing")
                    bad = 1
                    continue
                lim[k] = float(v)
            if not lim:
                print(f"reported: {pname}.{res} ({unit}, no limit)")
                continue
            held.add(res)
            if res not in rows:
                print(f"DIFFER: {pname}.{res} has a limit {lim} but no row '{res}' in {' '.join(tables)}")
                bad = 1
                continue
            r, t = rows[res]
            tb = bound(r["limit"], f"{t} row {res}")
            if tb != lim:
                print(f"DIFFER: {res}: {t} says {r['limit']} {r['unit']}, the datasheet {lim} {unit}")
                bad = 1
            elif r["unit"] != unit:
                print(f"DIFFER: {res}: unit {r['unit']} in {t}, {unit} in the datasheet")
                bad = 1
            else:
                print(f"same: {res} {r['limit']} {unit} ({t})")
    for own in owns:
        try:
            with open(own) as f:
                need = [r["parameter"] for r in csv.DictReader(f, delimiter="\t")]
        except OSError as e:
            die(f"cannot read table {own}: {e}")
        for n in need:
            if n not in held:
                print(f"DIFFER: row {n} of {own} is not a held result of {ypath}")
                bad = 1
    print(f"{ypath}: {len(held)} held results: " + ("DIFFERENT from the tables" if bad else "same limits and units as the tables"))
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
