"""Per device of a judged run folder: peak of each class and the longest stretch over 1.32 V.
python3 devs.py FOLDER [PATTERN ...]  (patterns are substrings of device names; none lists the top 12)"""
import sys
import numpy as np
sys.path.insert(0, "/work/main")
from icetap import stress as S
folder = sys.argv[1]
pats = sys.argv[2:]
devs = S.devices(folder + "/run.sp")
v = S.read_raw(folder + "/stress.raw")
t = v["time"]
names, rows = S.terminal_waveforms(devs, v)
out = []
for kind in ("oxide", "channel"):
    for (dev, pair), w in zip(names[kind], rows[kind]):
        if pats and not any(p in dev for p in pats):
            continue
        k = int(np.argmax(w))
        ex = S.excursions(t, w, 1.32)
        longest = max((e - s for s, e in ex), default=0.0)
        held = S.held_levels(t, w[None, :])[0][0]
        out.append((w[k], dev, pair, t[k], longest, held))
out.sort(reverse=True)
for peak, dev, pair, tk, longest, held in out[: (40 if pats else 12)]:
    print(f"{dev:16s} {pair:16s} peak {peak:.4f} at {tk*1e9:7.3f} ns  held(100ps) {held:.4f}  longest>1.32 {longest*1e12:7.1f} ps")
