#!/usr/bin/env python3
"""limits.py YAML SPEC DERIVED - the CACE datasheet's limits must equal the project's tables.

Every parameter of the datasheet (benches/wwl_ls/cace/wwl_ls.yaml) must be a row of spec/spec.tsv or
spec/derived/wwl_ls.tsv with the same limit and unit ("-360..-240" = minimum -360 and maximum -240,
"<=X" = maximum X, ">=X" = minimum X), and every wwl_* row of those tables must be in the datasheet.
Prints one line per parameter (ok / MISMATCH) and exits 1 on any mismatch.
"""
import csv
import re
import sys

import yaml


def table(path):
    with open(path) as f:
        return {r["parameter"]: r for r in csv.DictReader(f, delimiter="\t")}


def limits_of(text):
    m = re.fullmatch(r"(-?[0-9.]+)\.\.(-?[0-9.]+)", text)
    if m:
        return float(m.group(1)), float(m.group(2))
    m = re.fullmatch(r"(<=|>=)(-?[0-9.]+)", text)
    if m:
        v = float(m.group(2))
        return (None, v) if m.group(1) == "<=" else (v, None)
    raise ValueError("unparsable limit " + text)


def main():
    ds = yaml.safe_load(open(sys.argv[1]))
    rows = {}
    for t in sys.argv[2:]:
        rows.update({k: v for k, v in table(t).items() if k.startswith("wwl_")})
    bad = 0
    params = ds.get("parameters", {})
    for name, p in params.items():
        spec = p.get("spec", {})
        # CACE 5.2: spec keyed by the named result (one per parameter here)
        res = next(iter(spec.values()), {}) if spec else {}
        lo = res.get("minimum", {}).get("value")
        hi = res.get("maximum", {}).get("value")
        if name not in rows:
            print(f"MISMATCH {name}: no row in the project's tables")
            bad = 1
            continue
        want = limits_of(rows[name]["limit"])
        got = (None if lo is None else float(lo), None if hi is None else float(hi))
        unit_ok = p.get("unit") == rows[name]["unit"]
        if got != want or not unit_ok:
            print(f"MISMATCH {name}: datasheet {got} {p.get('unit')} vs table {want} {rows[name]['unit']}")
            bad = 1
        else:
            print(f"ok {name}: {got} {p.get('unit')}")
    for name in rows:
        if name not in params:
            print(f"MISMATCH {name}: table row missing from the datasheet")
            bad = 1
    sys.exit(bad)


main()
