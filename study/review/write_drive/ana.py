"""Figures of a write line from a run folder's stress.raw: python3 ana.py FOLDER W [W ...]
W is the line's node (wa0); the stage instance is x + its name without w (xa0)."""
import sys
import numpy as np
sys.path.insert(0, "/work/main")
from icetap.stress import read_raw
folder = sys.argv[1]
v = read_raw(folder + "/stress.raw")
t = v["time"]
def at(x, ts): return np.interp(ts, t, x)
def cross(x, lvl, rising, after=0.0):
    m = t >= after
    tt, xx = t[m], x[m]
    s = (xx[:-1] < lvl) & (xx[1:] >= lvl) if rising else (xx[:-1] > lvl) & (xx[1:] <= lvl)
    k = np.flatnonzero(s)
    if not len(k): return float("nan")
    k = k[0]
    return tt[k] + (lvl - xx[k]) / (xx[k+1] - xx[k]) * (tt[k+1] - tt[k])
for w in sys.argv[2:]:
    s = "x" + w[1:]
    W = v[f"v({w})"]
    top = W.max()
    up = cross(W, top/2, True); dn = cross(W, top/2, False, up)
    hi = at(W, (up+dn)/2)
    rb = cross(W, .1*hi, True); rt = cross(W, .9*hi, True)
    ft = cross(W, .9*hi, False, rt); fb = cross(W, .1*hi, False, ft)
    a, b = rt + 0.2e-9, ft - 0.05e-9
    m = (t >= a) & (t <= b)
    plateau = W[m]
    T = v[f"v({s}.t)"]; G = v[f"v({s}.g)"]
    pre = t < rb - 0.3e-9 if rb > 1e-9 else t < 0
    post = t > fb + 0.3e-9
    print(f"{w}: high {hi:.4f} peak {top:.4f} rise {1e12*(rt-rb):.0f} ps fall {1e12*(fb-ft):.0f} ps "
          f"window(half) {1e9*(dn-up):.2f} ns; plateau from {1e9*a:.2f} to {1e9*b:.2f} ns: "
          f"start {at(W,a):.4f} end {at(W,b):.4f} min {plateau.min():.4f} max {plateau.max():.4f}")
    print(f"   T at 0 {T[0]:.4f}, before rise {at(T, rb-0.1e-9):.4f}, end of run {T[-1]:.4f}, min after fall {T[post].min() if post.any() else float('nan'):.4f}; "
          f"G at 0 {G[0]:.3f}, in window {at(G,(up+dn)/2):.3f}, end {G[-1]:.3f}; M1/M2 mid {at(v[f'v({s}.m1)'],(up+dn)/2):.3f}/{at(v[f'v({s}.m2)'],(up+dn)/2):.3f}")
    if pre.any(): print(f"   idle before: W max {W[pre].max()*1e3:.2f} mV, T range {T[pre].min():.4f}..{T[pre].max():.4f}")
    if post.any(): print(f"   idle after:  W max {W[post].max()*1e3:.2f} mV, T range {T[post].min():.4f}..{T[post].max():.4f}")
