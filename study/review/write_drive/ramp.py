"""Worst oxide and channel voltage of any device before a time (the ramp part of a start-up run).
python3 ramp.py FOLDER TEND_S [TSTART_S]"""
import sys, numpy as np
sys.path.insert(0, "/work/main")
from icetap import stress as S
folder, tend = sys.argv[1], float(sys.argv[2]); t0 = float(sys.argv[3]) if len(sys.argv) > 3 else -1
devs = S.devices(folder + "/run.sp")
v = S.read_raw(folder + "/stress.raw"); t = v["time"]; m = (t < tend) & (t > t0)
names, rows = S.terminal_waveforms(devs, v)
for kind in ("oxide", "channel", "junction"):
    r = rows[kind][:, m]; k = np.unravel_index(np.argmax(r), r.shape)
    print(f"{kind}: max {r[k]:.4f} V on {names[kind][k[0]][0]} {names[kind][k[0]][1]} at {t[m][k[1]]*1e6:.2f} us")
