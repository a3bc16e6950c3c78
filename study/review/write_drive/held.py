"""Largest held (100 ps) level per device of a judged run, oxide and channel, top N, with a name filter.
python3 held.py FOLDER N [PATTERN]"""
import sys, numpy as np
sys.path.insert(0, "/work/main")
from icetap import stress as S
folder, n = sys.argv[1], int(sys.argv[2]); pat = sys.argv[3] if len(sys.argv) > 3 else ""
devs = [d for d in S.devices(folder + "/run.sp") if pat in d.name]
v = S.read_raw(folder + "/stress.raw"); t = v["time"]
names, rows = S.terminal_waveforms(devs, v)
res = []
for kind in ("oxide", "channel"):
    held, start = S.held_levels(t, rows[kind])
    for (dev, pair), h, s in zip(names[kind], held, start):
        res.append((h, dev, pair, s))
res.sort(reverse=True)
for h, dev, pair, s in res[:n]:
    print(f"{dev:16s} {pair:16s} held {h:.4f} from {s*1e9:.3f} ns")
