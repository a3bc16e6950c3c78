"""Make a run folder: corner header + body + cells, then run ngspice and (optionally) the stress check.
usage: python3 gen.py BODY CORNER [NAME=VALUE ...] [--tag TAG] [--cells FILE] [--nostress]"""
import subprocess, sys, shutil, time
from pathlib import Path
here = Path(__file__).resolve().parent
args = sys.argv[1:]
body, corner = args[0], args[1]
tag, cells, stress = "", "cells_base.spice", True
subs = {}
rest = args[2:]
i = 0
while i < len(rest):
    a = rest[i]
    if a == "--tag": tag = rest[i+1]; i += 2; continue
    if a == "--cells": cells = rest[i+1]; i += 2; continue
    if a == "--nostress": stress = False; i += 1; continue
    k, v = a.split("=", 1); subs[k] = v; i += 1
name = f"{body}_{corner}" + (f"_{tag}" if tag else "")
folder = here / "runs" / name
if folder.exists(): shutil.rmtree(folder)
folder.mkdir(parents=True)
text = (here / "bodies" / f"{body}.sp").read_text()
for k, v in subs.items():
    text = text.replace("@" + k + "@", v)
head = (here / "hdr" / f"{corner}.sp").read_text()
(folder / "run.sp").write_text(head + ".include cells.spice\n" + text)
shutil.copy(here / cells, folder / "cells.spice")
shutil.copy(here / "spiceinit", folder / ".spiceinit")
t0 = time.time()
r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
(folder / "run.log").write_text(r.stdout + r.stderr)
print(f"== {name}  ngspice rc={r.returncode}  {time.time()-t0:.0f} s")
for line in (r.stdout).splitlines():
    if line.startswith("R:") :
        print(line)
if stress and (folder / "stress.raw").exists():
    s = subprocess.run([sys.executable, "-m", "icetap.stress", str(folder)], cwd="/work/main", capture_output=True, text=True)
    (folder / "stress.log").write_text(s.stdout + s.stderr)
    print("\n".join("S: " + l for l in s.stdout.splitlines()))
