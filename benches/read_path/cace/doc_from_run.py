#!/usr/bin/env python3
"""doc_from_run.py PROJECT_DIR - CACE's markdown datasheet from a finished run, without simulating again.

CACE (2.5.6) writes documentation/<name>_rcx.md only when every limit passes, unless run with --nofail (which
run_cace.sh now passes). For a run made without it, this writes the same file from the run's own records:
runs/RUN_<newest>/summary.md (the summary table CACE printed) and the plots CACE drew into
runs/RUN_<newest>/parameters/<parameter>/<plot>.png, copied to documentation/<name>/rcx/ and linked under
"## Plots" as CACE does. Temp file first: no half-written datasheet."""
import glob
import os
import shutil
import sys

import yaml


def main(pdir):
    ys = glob.glob(os.path.join(pdir, "*.yaml"))
    if len(ys) != 1:
        print(f"doc_from_run: {pdir}: {len(ys)} datasheet YAMLs (1 expected)", file=sys.stderr)
        return 2
    ds = yaml.safe_load(open(ys[0]))
    name = ds["name"]
    runs = sorted(glob.glob(os.path.join(pdir, "runs", "RUN_*")))
    if not runs or not os.path.isfile(os.path.join(runs[-1], "summary.md")):
        print(f"doc_from_run: {pdir}: no finished run (runs/RUN_*/summary.md)", file=sys.stderr)
        return 1
    run = runs[-1]
    text = open(os.path.join(run, "summary.md")).read().rstrip("\n") + "\n\n## Plots\n"
    pdoc = os.path.join(pdir, "documentation", name, "rcx")
    os.makedirs(pdoc, exist_ok=True)
    for pname, p in ds["parameters"].items():
        for plot, spec in (p.get("plot") or {}).items():
            fn = plot + spec.get("suffix", ".png")
            src = os.path.join(run, "parameters", pname, fn)
            if os.path.isfile(src):
                shutil.copy(src, os.path.join(pdoc, fn))
                text += f"\n## {plot}\n\n![{plot}](./{name}/rcx/{fn})\n"
    out = os.path.join(pdir, "documentation", f"{name}_rcx.md")
    with open(out + ".tmp", "w") as f:
        f.write(text)
    os.replace(out + ".tmp", out)
    print(f"doc_from_run: {out} from {run}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: doc_from_run.py PROJECT_DIR", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
