read-out of the 16-cell row: offset and gain of every cell by correlated double sampling
* One run per input level. The row is cleared (SBUS_EN, RST and every read select high), the
* input is written into all cells at one DC level through rsource and 50 ohm standing for Sin,
* INB is clamped to VB for the hold, and each cell is read in a cycle of 3 ns: Trst opens, the
* reset level is sampled, the read select rises, the settled level is sampled, the select
* falls and Trst closes. The amplifier is an ideal voltage-controlled source with its + input
* at VR, its - input on RDB and its output on AOUT. Sin is on for the operating point and the
* first 100 ps, so that INB starts from a defined level.
* The write lines come from sources, one interval (interval_lo) apart with three lines high at
* once. Their high level and falling edge are those of the drawn write driver at the slow,
* typical and fast corners (signoff/sca_chain.toml): high 1.60, 1.62 and 1.63 V, fall 90 to
* 10 % in 400, 250 and 200 ps, each the slower of the two corners of a supply where there are
* two. They rise 10 to 90 % in 0.96 ns at the typical and slow corners and 0.75 ns at the fast
* ones. The drawn driver's 1.25 ns at the slow corners would not reach its high level within
* the three intervals of 0.5 ns (the chain's window there is 3.1 ns at istarve_min), so the
* slow corners take the typical rise.
* Printed per cell: gain_K (the line's slope); over the row: gain_mean, gain_sigma_pct,
* offset_sigma_mv (referred to the input through the mean gain), the same two over cells 0 to
* 13 with the last two taken as dummies written after the others, residual_uv (the largest
* change of AOUT over the last 300 ps before the settled sample, referred to the input) and
* run_time_s. A level whose transient stops short prints no figure.
* stress=1 keeps every node of the vin_lo level for the device stress check; the mismatch
* samples run with stress=0 and keep AOUT alone.
.param level=0
.param stress=1
.param vin={level ? vin_hi : vin_lo}
.param whigh={vdd < 1.1 ? 1.60 : vdd > 1.3 ? 1.63 : 1.62}
.param wrise={(vdd > 1.3 ? 0.75n : 0.96n) / 0.8}
.param wfall={(vdd < 1.1 ? 400p : vdd > 1.3 ? 200p : 250p) / 0.8}
.param dt={interval_lo}
.param edge=50p
* TIMING, s
* The clear closes Trst and Sbus first and the read switches 1.5 ns later, and releases the read
* switches first, so that neither switch carries the whole swing of AOUT or INB.
.param tclear=3.7n
.param tsin={tclear + 0.8n}
.param twrite={tsin + 0.2n}
.param thold={twrite + 19 * dt + 0.5n}
.param tread={thold + 2n}
.param cycle=3n
* Within a cycle: RST falls at 0 and Trst opens; the reset level is sampled and the read
* select rises at rup; the settled level is sampled at sample, where the select falls and RST
* rises. RST may not rise earlier: GR's first step couples into RDB through Trst's overlap
* and moves AOUT by about 10 mV before Trst conducts.
.param rup=0.5n
.param sample=2.25n
.param rst_on={sample}
.param tstop={tread + 16 * cycle}
* reltol 1e-3 and the KLU solver: against reltol 3e-4 and the default solver at typ, gain
* sigma moved by under 0.001 % and offset sigma by under 2 uV, in about two thirds of the time.
.options rshunt=1e12 reltol=1e-3 klu

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvb vb 0 {vb}
vvh vh 0 {vh}
vvr vr 0 {vr}
vtread tread_at 0 {tread}
vtstop tstop_at 0 {tstop}
vtrup trup_at 0 {rup}
vtsample tsample_at 0 {sample}
vstress stress_kept 0 {stress}

* SOURCE, SIN AND AMPLIFIER
vsrc src 0 {vin}
rsrc src sin_a {rsource}
* Sin conducts as 50 ohm scaled by sin_on, which moves between 0 and 1 in 50 ps.
bsin sin_a inb i = v(sin_on) * (v(sin_a) - v(inb)) / 50
vsinon sin_on 0 pwl(0 1 0.1n 1 {0.1n + edge} 0 {tsin} 0 {tsin + edge} 1 {thold} 1 {thold + edge} 0)
* The amplifier saturates 0.55 V either side of VR, inside the rails as a real one would; its
* gain is 1e4 near VR. For the operating point and the first 100 ps, 1 kohm joins RDB to AOUT
* as a closed Trst would, so that the run starts with the loop closed and AOUT at VR; after
* that 1 Tohm keeps a DC path.
bamp aout 0 v = v(vr) + 0.55 * tanh(1e4 * (v(vr) - v(rdb)) / 0.55)
bstart rdb aout i = v(start_on) * (v(rdb) - v(aout)) / 1k
vstart start_on 0 pwl(0 1 0.1n 1 {0.1n + edge} 0)
rdc rdb aout 1e12

* CONTROLS
vrst rst 0 pwl(0 0 0.2n 0 {0.2n + edge} {vdd}
+ {tread + 0 * cycle} {vdd} {tread + 0 * cycle + edge} 0 {tread + 0 * cycle + rst_on} 0 {tread + 0 * cycle + rst_on + edge} {vdd}
+ {tread + 1 * cycle} {vdd} {tread + 1 * cycle + edge} 0 {tread + 1 * cycle + rst_on} 0 {tread + 1 * cycle + rst_on + edge} {vdd}
+ {tread + 2 * cycle} {vdd} {tread + 2 * cycle + edge} 0 {tread + 2 * cycle + rst_on} 0 {tread + 2 * cycle + rst_on + edge} {vdd}
+ {tread + 3 * cycle} {vdd} {tread + 3 * cycle + edge} 0 {tread + 3 * cycle + rst_on} 0 {tread + 3 * cycle + rst_on + edge} {vdd}
+ {tread + 4 * cycle} {vdd} {tread + 4 * cycle + edge} 0 {tread + 4 * cycle + rst_on} 0 {tread + 4 * cycle + rst_on + edge} {vdd}
+ {tread + 5 * cycle} {vdd} {tread + 5 * cycle + edge} 0 {tread + 5 * cycle + rst_on} 0 {tread + 5 * cycle + rst_on + edge} {vdd}
+ {tread + 6 * cycle} {vdd} {tread + 6 * cycle + edge} 0 {tread + 6 * cycle + rst_on} 0 {tread + 6 * cycle + rst_on + edge} {vdd}
+ {tread + 7 * cycle} {vdd} {tread + 7 * cycle + edge} 0 {tread + 7 * cycle + rst_on} 0 {tread + 7 * cycle + rst_on + edge} {vdd}
+ {tread + 8 * cycle} {vdd} {tread + 8 * cycle + edge} 0 {tread + 8 * cycle + rst_on} 0 {tread + 8 * cycle + rst_on + edge} {vdd}
+ {tread + 9 * cycle} {vdd} {tread + 9 * cycle + edge} 0 {tread + 9 * cycle + rst_on} 0 {tread + 9 * cycle + rst_on + edge} {vdd}
+ {tread + 10 * cycle} {vdd} {tread + 10 * cycle + edge} 0 {tread + 10 * cycle + rst_on} 0 {tread + 10 * cycle + rst_on + edge} {vdd}
+ {tread + 11 * cycle} {vdd} {tread + 11 * cycle + edge} 0 {tread + 11 * cycle + rst_on} 0 {tread + 11 * cycle + rst_on + edge} {vdd}
+ {tread + 12 * cycle} {vdd} {tread + 12 * cycle + edge} 0 {tread + 12 * cycle + rst_on} 0 {tread + 12 * cycle + rst_on + edge} {vdd}
+ {tread + 13 * cycle} {vdd} {tread + 13 * cycle + edge} 0 {tread + 13 * cycle + rst_on} 0 {tread + 13 * cycle + rst_on + edge} {vdd}
+ {tread + 14 * cycle} {vdd} {tread + 14 * cycle + edge} 0 {tread + 14 * cycle + rst_on} 0 {tread + 14 * cycle + rst_on + edge} {vdd}
+ {tread + 15 * cycle} {vdd} {tread + 15 * cycle + edge} 0 {tread + 15 * cycle + rst_on} 0 {tread + 15 * cycle + rst_on + edge} {vdd})
vsbus sbus_en 0 pwl(0 0 0.2n 0 {0.2n + edge} {vdd} {tclear + 0.6n} {vdd} {tclear + 0.6n + edge} 0
+ {thold + 0.1n} 0 {thold + 0.1n + edge} {vdd})
.subckt select r clear_end=3n start=16n width=1.9n vdd=1.2 edge=50p
vr r 0 pwl(0 0 1.7n 0 {1.7n + edge} {vdd} {clear_end} {vdd} {clear_end + edge} 0
+ {start} 0 {start + edge} {vdd} {start + width} {vdd} {start + width + edge} 0)
.ends select
xr0 r0 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 0 * cycle + rup}
xr1 r1 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 1 * cycle + rup}
xr2 r2 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 2 * cycle + rup}
xr3 r3 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 3 * cycle + rup}
xr4 r4 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 4 * cycle + rup}
xr5 r5 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 5 * cycle + rup}
xr6 r6 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 6 * cycle + rup}
xr7 r7 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 7 * cycle + rup}
xr8 r8 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 8 * cycle + rup}
xr9 r9 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 9 * cycle + rup}
xr10 r10 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 10 * cycle + rup}
xr11 r11 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 11 * cycle + rup}
xr12 r12 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 12 * cycle + rup}
xr13 r13 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 13 * cycle + rup}
xr14 r14 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 14 * cycle + rup}
xr15 r15 select vdd={vdd} edge={edge} width={sample - rup} clear_end={tclear} start={tread + 15 * cycle + rup}

* WRITE LINES
.subckt line w start=4n high=1.6 rise=1n fall=0.5n window=1.5n
* Where the rise outlasts the window, as at the slow corners, the fall starts at the top.
.param top={max(window, rise + 10p)}
vw w 0 pwl(0 0 {start} 0 {start + rise} {high} {start + top} {high} {start + top + fall} 0)
.ends line
xw0 w0 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 0 * dt}
xw1 w1 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 1 * dt}
xw2 w2 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 2 * dt}
xw3 w3 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 3 * dt}
xw4 w4 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 4 * dt}
xw5 w5 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 5 * dt}
xw6 w6 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 6 * dt}
xw7 w7 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 7 * dt}
xw8 w8 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 8 * dt}
xw9 w9 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 9 * dt}
xw10 w10 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 10 * dt}
xw11 w11 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 11 * dt}
xw12 w12 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 12 * dt}
xw13 w13 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 13 * dt}
xw14 w14 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 14 * dt}
xw15 w15 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 15 * dt}

* DUT
xrow inb vc rdb aout vb vh rst sbus_en w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 x0 x8 x15 vdd vss sca_row16

.control
set started = `date +%s`
let lo = vector(16) * 0
let hi = vector(16) * 0
let drift_lo = vector(16) * 0
let drift_hi = vector(16) * 0
let read_start = @vtread[dc]
let stop = @vtstop[dc]
let rup = @vtrup[dc]
let sample = @vtsample[dc]
let keep = @vstress[dc]
* vector(n) counts 0 to n - 1, so each starts from zeros.
let whole = vector(2) * 0

* LEVELS
foreach run 0 1
  if $run eq 1
    alterparam level=1
    reset
  end
  if $run eq 1 or keep eq 0
    save v(aout)
  end
  * The mismatch samples measure gain and offset alone. trtol=20 takes 13 % fewer iterations;
  * over the 30 samples offset sigma moved by at most 0.031 mV and gain sigma by 0.0096 %.
  if keep eq 0
    option trtol=20
  end
  tran 50p $&stop
  * A run that stops short, or has no time vector at all, prints no figure.
  let reached = 0
  let reached = time[length(time) - 1]
  if reached > stop - 1p
    let whole[$run] = 1
  else
    echo "read: level $run stopped at $&reached s of $&stop s"
  end
  if $run eq 0 and keep eq 1
    write stress.raw
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_reset = read_start + $k * 3n + rup
    let t_settle = read_start + $k * 3n + sample - 10p
    let t_early = t_settle - 0.3n
    meas tran a_reset find v(aout) at=$&t_reset
    meas tran a_settle find v(aout) at=$&t_settle
    meas tran a_early find v(aout) at=$&t_early
    if $run eq 0
      let lo[$k] = a_settle - a_reset
      let drift_lo[$k] = a_settle - a_early
    else
      let hi[$k] = a_settle - a_reset
      let drift_hi[$k] = a_settle - a_early
    end
  end
end

* LINES AND FIGURES
let span = 0.6
let gains = (hi - lo) / span
let gain_mean = mean(gains)
let mid = (lo + hi) / 2
let offsets = (mid - mean(mid)) / gain_mean
let offset_sigma_mv = 1000 * sqrt(mean(offsets^2) * 16 / 15)
let gain_sigma_pct = 100 * sqrt(mean((gains - gain_mean)^2) * 16 / 15) / gain_mean
let g14 = gains[0,13]
let m14 = mid[0,13]
let gain14 = mean(g14)
let offsets14 = (m14 - mean(m14)) / gain14
let offset_sigma_first14_mv = 1000 * sqrt(mean(offsets14^2) * 14 / 13)
let gain_sigma_first14_pct = 100 * sqrt(mean((g14 - gain14)^2) * 14 / 13) / gain14
let residual_uv = 1e6 * max(vecmax(abs(drift_lo)), vecmax(abs(drift_hi))) / gain_mean
if whole[0] * whole[1]
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let g = gains[$k]
    echo "gain_$k = $&g"
  end
  echo "gain_mean = $&gain_mean"
  echo "gain_sigma_pct = $&gain_sigma_pct"
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "gain_sigma_first14_pct = $&gain_sigma_first14_pct"
  echo "offset_sigma_first14_mv = $&offset_sigma_first14_mv"
  echo "residual_uv = $&residual_uv"
end
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
