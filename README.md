# maglock-sampleclock

maglock-sampleclock is an injection-locked digital PLL for IHP SG13G2. It is the
sampling-clock IP of a 6-to-8-bit data converter and delivers 2.0, 2.5 or 3.0 GHz
from a 125 MHz reference (N = 16, 20 or 24). A three-stage npn13G2 CML ring is
injection-locked to each reference edge, so its phase noise is cleaned once a
reference period, and a digital frequency-tracking loop holds the ring's
free-running frequency at N times the reference through an 11-bit switched-MIM
fine bank. A StrongARM bang-bang TDC compares the delayed reference with the
divided ring edge, and the injection reaches the ring through a coarse-fine
delay line and a pulse generator, whose code the calibration sets so that the
injection lands where the frequency-locked ring's own edge would be.

## 1. Block diagram

```
 ref_in ─ REFBUF ─ ref_d ─┬────────────────────────────── TDC (clk) ─ tdc_q ─┐
  (50 ohm)   │            └─ PULSEGEN gate ─ DCDL ─ PULSEGEN ─ inj_p/n ─┐    │
             │                                 ▲                      ▼    │
             │                        delay code│       RING (band bank, fine bank)
             │                                 │               │     │     │
             │                                 │               │     └─ DIV2 ─ DIV2 ─ CML2CMOS ─ COUNTER ÷4/5/6 ─ div
             │                                 │               └─ OUTBUF ─ out_p/n (converter clock)
             └─ clk_logic ──────────── LOGIC (SystemVerilog, 125 MHz) ◄─ tdc_q, div
                                       band, fine, delay code, inj_en, mod_sel
```

## 2. Results

The following table gives the figure of each row of the specification at
each corner, with the run that made it and its source. Every analog figure
comes from the schematic with estimated wire loads; no block is drawn yet, so
no figure comes from an extracted layout. Rows that are not met or not built
stand in `signoff/pending` with their reasons, and CI prints that list.

The figures come from the sign-off run of CI at commit 24550bb (`signoff
run signoff/maglock.toml` on a clean clone).

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 2.0 | 1.417 | 1.082 | 1.891 | blocks bench, ring | schematic |
| range_high (GHz) | at least 3.0 | 3.944 | 3.054 | 5.284 | blocks bench, ring | schematic |
| band_overlap (bands) | at least 2 | 4 | 2 | 2 | blocks bench, ring | schematic |
| fine_step, own row (ppm) | at most 150 | 98.7 | 80.0 | 109.8 | blocks bench, ring | schematic |
| fine_delay_step (ps) | at most 2.0 | 1.19 | 1.87 | 0.82 | blocks bench, delay line | schematic |
| cold_start (us), worst of N = 16, 20, 24 | at most 25 | 20.62 | 18.25 | 19.37 | blocks bench, model cold starts | model |
| tdc_offset (ps), 20 mismatch samples | within 5 | 3 sigma band -2.37 to 2.96 | | | tdc deck | schematic |
| logic_bench (failed checks) | 0 | 0 | | | logic bench | RTL and model |
| logic_reset (unknown outputs) | 0 | 0 | | | logic bench, Icarus reset test | RTL |
| lock_typical (tt), lock_corners | 1 | 1 | 0, unmet (edge 9.5 ps after the threshold, spread 9.80 ps) | 0, unmet (spread 10.86 ps) | loop bench | model and schematic |
| power (mW) | at most 40 | 16.7 | 14.7 | 19.1 | loop bench, transistor run | schematic |
| inj_offset (ps) | within 5 | 6.99, unmet | not printed (lock 0) | not printed (lock 0) | loop bench, transistor run | schematic |
| inj_offset_mismatch (ps), samples 1 and 2 at tt | within 5 | not printed (lock 0 in both samples) | | | loop bench, transistor run | schematic |
| ref_spur (dBc) | at most -35 | -33.39, unmet | not printed | not printed | loop bench, transistor run | schematic |
| track_bandwidth (MHz) | 0.5 to 2 | 1.033 | 1.033 | 1.100 | loop bench, TRACK's loop gain in the settling run | model |
| track_peaking (dB) | at most 2 | 0.0 | 0.0 | 0.0 | loop bench, TRACK's loop gain in the settling run | model |
| model_agreement (%) | at most 20 | 29.9, unmet (phase 29.9, frequency 24.7) | not printed (lock 0) | not printed (lock 0) | loop bench, transistor run and model repeat | model and schematic |
| beta_agreement, own row (kick to ring bench) | 0.8 to 1.2 | 0.697, unmet | not printed | not printed | loop bench, transistor run | schematic |
| start_match, own row (%) | within 0.1 | +0.058 | -0.064 | +0.023 | ringstart bench | schematic |
| plate_stress, own row (V) | at most 1.32 | 1.21 | 1.15 | 1.27 | ringstart bench | schematic |
| chain_stress, own row (V) | at most 1.32 | 1.265 | 1.274 | 1.314 | divider chain start bench | schematic |
| jitter, flow rows | | not built | | | | |

The loop bench times the reference path in place
at the settling run's delay code and repeats the settling run with the
difference (section 5.1, failure note 70). At tt the settled divided edge
lies 0.66 ps from the model's TDC threshold, every judged decision is right
and the loop locks. The injection step there is the ring's own frequency
error after the correction at the first edge, which took the fine gain from
the law between codes 1024 and 2047 (`doc/attempts/loop_6.rst`). At ss the
edge settles 9.5 ps after the model's threshold with 4 of 12 judged
decisions wrong, because the rest of the path runs later in place than in
the model. At ff the mean lies 2.6 ps from the threshold with every judged
decision right, but the spread of 10.86 ps from the seeded ring noise, which
is not yet sized from .noise, passes the 10 ps of the lock rule. Both
mismatch samples settle 18.8 and 19.8 ps after ref_d and do not lock. The
tracking rows come from the loop gain that TRACK measured in the settling
run (section 4.1) and are met at every corner. The following table gives the
other figures of the loop bench from the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band and fine code from the settling run | 21, 1285 | 31, 1783 | 11, 1032 |
| TRACK's mean-sign change and Ki shift | 25, 3 | 17, 2 (half step) | 27, 3 |
| fine gain at the settled codes (ppm a code) | 68.1 | 62.2 | 73.3 |
| delay code of the first and the last settling run, and runs | (19, 3), (19, 10), 2 | (13, 21), (14, 5), 3 | (16, 31), (16, 40), 2 |
| reference path in place against the gate and tables (ps), residual at the last code (ps) | -7.59, 0.17 | -12.63, -0.10 | -6.32, -0.11 |
| fine-code correction at the first edge (codes) | -22 | -28 | -35 |
| first reference edge (ns) and first error (ps) | 46.07, -4.6 | 49.52, 31.8 | 42.80, -23.4 |
| settled divided edge against ref_d (ps) and spread (ps) | -5.18, 8.79 | 2.87, 9.80 | -0.21, 10.86 |
| model TDC threshold, in place (ps) | -4.52 | -6.66 | -2.77 |
| wrong decisions of those judged | 0 of 9 | 4 of 12 | 0 of 14 |
| settled slope (ps a cycle) and detrended spread (ps) | -0.45, 3.76 | -0.31, 4.19 | 0.20, 5.89 |
| phase and frequency window response against the floor (ps) | 19.9, 22.5 against 11.3 | 23.0, 33.3 against 12.6 | 19.0, 20.8 against 17.7 |
| injection step (ps) and the spur it gives (dBc) | 5.85, -35.11 | | |
| beta from the ring bench (loop mode) and from the kick | 0.838, 0.584 | 0.607 | 1.181 |
| mismatch samples 1 and 2: settled edge against ref_d (ps) and correction (codes) | 18.78, +77 and 19.79, +44 | | |

Other figures of the blocks bench at tt, ss and ff (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| beta, one injection at the locked point, through the pulse generator | 0.84 | 0.64 | 1.18 |
| largest band step within 2.0 to 3.0 GHz (%) | 4.07 | 3.56 | 4.42 |
| divider test frequencies (GHz), all counts exact | 4.34, 1.42 | 3.36, 1.08 | 5.81, 1.89 |
| divider delay into the TDC (ps), its start-up excess (ps) and duty at N = 20 | 607.5, 4.1, 0.40 | 861.0, 0.0, 0.40 | 418.8, 1.0, 0.40 |
| delay line range (ps) and fine range (coarse steps) | 1158, 1.57 | 1641, 1.82 | 841, 1.52 |
| TDC threshold driven by the counter and reference buffer (ps) | -4.52 | -6.66 | -2.77 |
| model cold start at N = 16, 20, 24 (us) | 20.62, 18.68, 18.43 | 18.25, 17.99, 18.22 | 19.37, 18.56, 18.92 |

### 2.1 Simulation time

The following table gives the CPU time of each command bench against its
budget, from the sign-off run named above.

| Bench | Budget (CPU-min) | tt | ss | ff |
|---|---|---|---|---|
| blocks, with three cold starts | 8 | 6.7 | 7.2 | 7.5 |
| ringstart, the ring from a ramp and from an operating point | | 1.7 | 1.7 | 2.3 |
| loop | 35 | 24.4 | 22.8 | 29.0 |
| loop, mismatch samples 1 and 2 | 20 | 18.8, 18.6 | | |
| model, one cold start of up to 26 us (three in the blocks bench) | 1 | 0.5 | 0.4 to 0.5 | 0.5 to 0.6 |
| logic (no corners) | 10 | 3.4 | | |

Inside the loop bench the block measurements took 2.9 to 3.0 CPU-min (ring
in its loop mode 0.9 to 1.1, delay line 1.1, divider 0.3 to 0.5), the
settling runs and the reference path runs 1.1 to 1.6 together (two or three
of each), and the transistor run 18 to 25 (1095 to 1496 CPU-s) with ten
settled cycles. The blocks bench spends most of its time in the ring bench,
whose sweep of 32 bands at three fine codes and ten carry runs set its cost,
the delay-line bench and the divider bench. Every bench of this run stayed
within its budget. A second sign-off run of CI at a2cd784 gave the same
figures in 46 minutes, with the loop bench at 25.6 to 31.4 CPU-min and the
mismatch samples at 21.0 and 20.8, over their budget of 20. A third, at 7c4a6c7, on the same
netlist, gave the same figures in 45 minutes, with the blocks bench at 7.8,
8.0 and 8.3 CPU-min (over its budget of 8 at ff), the loop bench at 25.0 to
30.5 and the mismatch samples at 20.4 and 19.9. A fourth, at 200bef9, gave the same
figures in 46 minutes with every bench within its budget: blocks 6.9 to 7.6
CPU-min, loop 23.8 to 29.1, mismatch samples 18.8 and 19.2, logic 3.2. The sign-off run of CI at b173c94 took about twice the
CPU time for each bench (loop bench 49.0 to 60.4 CPU-min against 22.8 to
29.0 here) on a netlist that differs from this one only by the div buffer
pair, so the budgets are not yet shown to hold on a slower machine and stand
in `signoff/pending` (bench_time).

### 2.2 CI

The sign-off run of CI at 24550bb (`.ci/run` on a clean clone with an empty
HOME, 8 cores) took 46 minutes: 1746 s for the specification rows, which the
loop bench at ff sets, and 971 s for the three planted faults, within the 70
minutes of the architecture and under the 120-minute cap. Its processes took
about 195 CPU-min in all, so a machine of 2 cores would need about 98
minutes. The unit tests gave 449 passed and 0 failed (450 with the sign-off
verdict), the three faults were caught, and the run ended in SIGNOFF OPEN,
with every failed item in `signoff/pending`.

The sign-off runs of CI at 7c4a6c7 and 200bef9, on the same netlist, took 45
and 46 minutes (1836 and 1752 s for the rows, 838 and 1010 s for the faults),
each with 450 unit tests passed, the three faults caught and the same verdict.

## 3. Start-up sequence

The logic runs on clk_logic, half a reference period after each ref_d edge,
so that no bank switches near an injection. Its sequencer steps through the
states below from a write of start. Every entry to BAND loads mid-range fine
and delay codes with injection off.

| State | Injection | Action | Leaves when |
|---|---|---|---|
| RESET | off | codes mid-range, bias settles | 128 cycles |
| BAND | off | 5-step binary search of the band from the count of div over 64 cycles (Gray crossing), the nearer of the last two bands kept | 6 counts done |
| ACQUIRE | off | frequency loop on the count difference of div and reference, then the bang-bang PI on tdc_q in three gears (Kp 64, 8 and 1 codes), which aligns the divider's phase | count within one for 32 cycles and the lock detector agrees; BAND on a time-out or a fine code at its limit |
| CALIBRATE | on | fine code frozen at its mean; coarse delay walk, fine successive approximation (searched once more from the next tap if it ends on a rail), average of 64 signs; coarse-to-fine ratio and ring period measured | done, or cal_fail at a delay code limit |
| TRACK | on | loop gain measured from a ±k fine step sets Ki; PI with fractional bits; background delay trim | lock lost (ACQUIRE), or fine code at a limit (BAND) |

The bang-bang loop of ACQUIRE starts with a Kp of 64 codes, above the 61
codes that one count of the count loop's last window of 256 cycles resolves,
so Kp holds the phase from the first decision and pulls the divider's phase
in at about 33 ps a cycle. Two locked windows in a row at one gear move the
loop to the next, with Kp 8 times and Ki 4 times smaller, and the integral is
loaded with the mean fine code of the second window. In CALIBRATE each probe
of the coarse walk, the fine searches and the period scan ends as soon as
the rest of its window (16 decisions, 8 in the scan) can no longer change
its majority, while the final average always takes its 64 signs. The period
scan starts at a jump of two coarse codes and jumps by two up to the first
turn of the sign, then one back. A target within the TDC's noise of a coarse
tap can turn the walk one tap late, so a fine search that ends on code 0 or
63 is repeated once from the neighbouring tap before cal_fail is set
(failure note 71).

In TRACK one injection is skipped at pseudo-random cycles never closer than
120 cycles apart (mean 184 in the logic bench), and the decision after a skip
goes to an up/down counter of the delay trim. The fine delay code steps after
8 agreeing skips, so the trim slews by at most one fine delay code in 960
reference cycles (0.26 ps/us at the slow corner's 2 ps step). It carries into
the coarse taps by the coarse-to-fine ratio measured in CALIBRATE and jumps by
one measured ring period near either end of the line. A calibration that
cannot succeed sets cal_fail and leaves the loop locked as a plain bang-bang
PLL with injection off. The cold start at the typical corner takes
2258 reference cycles at N = 24 on the logic bench's plant model (case
cold_n24: RESET 128, BAND 408, ACQUIRE 832, CALIBRATE 678, TRACK to lock
212). Until its first turn, the
period scan of CALIBRATE returns from each jump in two moves, first two
coarse codes towards the ring's base position and then to the base code,
because a jump that lands near half a ring period could otherwise leave the
ring one whole cycle off the divider.

Lock is held through a temperature change only while the ring's fine code
stays within its range at the band that BAND chose. A change that takes the
fine code to a limit restarts the sequence at BAND with injection off: locked
in STATUS clears, and the output is not injection-locked again until the
sequence has run through ACQUIRE and CALIBRATE back to TRACK, as after a cold
start (cold_start in section 2).

## 4. Registers

The registers sit in the clk_logic domain. Addresses 0 to 7 are read and
write, 8 to 15 read only. The following table lists them; the bit fields are
given in `rtl/maglock_regs.sv`.

| Address | Name | Content |
|---|---|---|
| 0 | CONTROL | N (00 = 16, 01 = 20, 10 = 24), inj_en, start, forced state and its enable |
| 1 | BAND | band preset |
| 2 | FINE | fine code preset |
| 3 | DELAY | coarse and fine delay presets |
| 4 | GAIN | Ki and Kp of ACQUIRE and TRACK |
| 5 | CALIBRATE | first search bit, ratio and period measurement, nominal ratio, gain reference |
| 6 | PERIOD | preset ring period in delay codes |
| 7 | TRIM | skips to agree, trim and loop-gain measurement enables, gain step, count-loop gain |
| 8 | STATUS | state, locked, inj_en, cal_fail, N, fine code at limit, measured flags |
| 9 | CODES | band and fine code |
| 10 | DELAYS | coarse and fine delay codes |
| 11 | LOOP_GAIN | mean-sign change of the gain measurement and the Ki in use |
| 12 | RATIO | coarse-to-fine ratio in use |
| 13 | PERIOD_OUT | ring period in use |
| 14 | SKIPS | injections skipped in TRACK |
| 15 | TRIM_OUT | shortest skip spacing and trim counter |

A write of N restarts the sequence at BAND. Setting inj_en moves a locked loop
to CALIBRATE, and clearing it drops the loop to ACQUIRE. A forced state with
presets lets a bench start the loop in lock, and a forced CALIBRATE starts its
search at a given bit from the delay preset. FINE and GAIN hold presets,
except in TRACK once its loop-gain measurement is over: there a FINE write
loads the tracking filter, so the fine code moves to the written value one
logic cycle later, and a GAIN write sets the Ki of TRACK at once.

### 4.1 Ki of TRACK

TRACK measures the loop gain before it tracks. The fine code is held k codes
above its mean for 8 reference cycles and the early decisions of the next W =
64 are counted, and then the same is done k codes below. The difference of
the two counts, the mean-sign change, gives the TDC's gain a fine code,
G = change / (W k). With injection the frequency-tracking loop is a type I
loop around a leaky phase integrator, and its crossover is

    f_c = Ki change fref / (2 pi W k)

The target is 1 MHz, the geometric middle of the 0.5 to 2 MHz row. At W = 64,
k = 1 and fref = 125 MHz this needs Ki change = 3.22. The reset Ki of TRACK
is 2^-3 (GAIN bits 10:7 = 3, bit 13 = 0), so the change for 1 MHz is 25.7,
and the gain reference is 26 (CALIBRATE bits 15:10), which gives 1.01 MHz at
the reference with no register written.

TRACK chooses Ki in half steps of the shift: Ki is 2^-shift codes a decision,
or 23/32 of that with the half step (2^-1/2 within 1.6%). The number of half
steps from the GAIN fields is round(2 log2(change / (reference k))), so each
bin spans a factor of 2^(1/2) in change and keeps the crossover between 0.84
and 1.21 MHz. A change of 60 or more (15/16 of W) means the TDC is near
saturation, where the change understates the gain 1.6 times or more, so one
shift is added. Ki stays between 2^-1 and 2^-12, and Kp is off in TRACK
(GAIN bits 12:11 = 0), because one code of Kp dithers every decision and does
not move the crossover. The following table gives the bins at the reset
values.

| Mean-sign change (k = 1) | Ki shift | Half step | Ki (codes a decision) | Crossover (MHz) |
|---|---|---|---|---|
| 1 to 7 | 1 | 0 | 1/2 | 0.16 to 1.09 |
| 8 to 10 | 1 | 1 | 0.359 | 0.89 to 1.12 |
| 11 to 15 | 2 | 0 | 1/4 | 0.85 to 1.17 |
| 16 to 21 | 2 | 1 | 0.180 | 0.89 to 1.17 |
| 22 to 30 | 3 | 0 | 1/8 | 0.85 to 1.17 |
| 31 to 43 | 3 | 1 | 0.0898 | 0.87 to 1.20 |
| 44 to 59 | 4 | 0 | 1/16 | 0.85 to 1.15 |
| 60 and 61 | 5 | 0 | 1/32 | 0.58 to 0.59 |
| 62 to 64 | 5 | 1 | 0.0225 | 0.43 to 0.45 |

LOOP_GAIN reads the change in bits 7:0 and the Ki in use in bits 11:8 (shift)
and bit 12 (half step), and a GAIN write in TRACK sets both from bits 10:7
and 13. The model writes each measurement to loop_gain.txt in its run folder
(time in s, change, W, k, Ki shift, half step), and `scripts/track.py` turns
it into the tracking figures, for example `python3 scripts/track.py --change
34 --window 64 --step 1 --ki_shift 3 --ki_half 1 --beta 0.84`. The module
needs Python 3 with numpy.

## 5. Model

The model is a phase-domain loop in ngspice (`model/phase.va` under OpenVAF,
`model/phase_loop.sp`) with the RTL under d_cosim. The ring's phase and the
divider's phase are nodes in cycles, so no 3 GHz waveform sets the time step.
Its tuning law is the ring bench's table over every band at fine codes 0,
1024 and 2047, and it takes beta, the delay-line tables, the divider and TDC
delays and the counter's duty at each N (0.40 at N = 20) from the block
benches of the same corner (`scripts/fit.tcl`). The divider delay is the
last period's of its bench run, because the level converter's self-bias
settles over the first 20 ns (7 ps at tt). The injection reaches the
counted ring edge after the delay line and a fixed path: the reference gate
of the pulse generator (pulse bench), the pulse into the ring's injection
pair and the ring's landing after the pulse, both from the ring bench, which
injects through the pulse generator itself. One injection leaves (1 - beta)
of the ring's timing error. In the loop bench the path also takes the
difference between the reference path timed in place and the gate and
line tables (section 5.1). The three cold starts of a corner, each run to
26 us, took 85 to 94 CPU seconds together in the blocks bench (26 to 34 s
each, sign-off run of CI at 24550bb), against the budget of one CPU minute
each. The blocks bench runs the cold start at N = 16, 20 and 24 at
every corner. A reference shift input moves the reference edge, the
injection and the TDC's sampling instant together, so that the model can
repeat the phase kicks of the transistor run (`scripts/coldstart.tcl --mode
repeat`). `make model N=20 CORNER=ss` runs the block benches of that
corner, the fit and one cold start, and prints the folder of the model run.

The logic bench (`scripts/logic.tcl`) closes the loops around two models with
the same equations: the ngspice phase model for the cold starts at each N and
the calibration that cannot succeed, and a reference-rate phase model in
SystemVerilog (`tests/maglock_plant.sv`) for the cases that need hundreds of
microseconds to milliseconds of TRACK (drift ramps, the temperature ramp of
145 ps, the long run with dither and noise), which the ngspice model cannot
run within the bench's budget. It prints failures and reset_unknowns, and
names every failed check on stderr.

### 5.1 Loop bench

The loop bench (`scripts/loop.tcl`) measures only what its model uses, near
the preset codes: the ring in the two bands that bracket 3.0 GHz at fine
codes 0, 1024 and 2047 with beta at the preset (`benches/ring.sp` in its loop
mode), the delay line, the pulse generator, the divider chain once at 3.0 GHz
and N = 24, and the TDC threshold with the counter and the reference buffer
driving it. It fits the model to them and makes two runs. The settling run
on the model is a forced CALIBRATE from the fitted presets with the divided
edge 30 ps late, through the delay search and TRACK's loop-gain measurement
into TRACK. The delay line's tables come from a bench at a looser time step
than the transistor run's, and the line ran 8 ps shorter in place at tt
(failure note 70). The reference path bench (`benches/refpath.sp`: the
reference buffer from its 50 ohm source with the TDC clock load, the gate,
the line from the IP's code buffers and the pulse generator into the ring's
injection pair, at the transistor run's step) therefore times the path at
the settling run's delay code. Its difference from the gate and the tables
joins the model's path, and the settling run is repeated until the path in
place at its code lies within one fine step of the model's, at most three
settling runs. The transistor run (`benches/loop.sp`, every block as
transistors, the RTL under d_cosim) starts in a forced TRACK from the codes
and the Ki that the settling run ended with. Its logic takes clk_logic,
tdc_q and div from pins of the IP, each behind a kit buffer, and divb
carries a dummy of the div buffer, so the TDC's two inputs see equal loads.
The deck counts divided edges
from 10 ns, takes the divided period between the second and the third, and
places the first reference edge one period after the third, because the
divider's first period after start-up is short. The reference edges of the
run are used as the following table gives.

| Reference edges | Window | Gains | Disturbance |
|---|---|---|---|
| 0 to 3 | run-in | Ki of TRACK, Kp off | none |
| 4 to 14 | settled, the last ten judged | Ki of TRACK, Kp off, as after a cold start | none |
| 15 to 17 | phase | Ki of TRACK, Kp one code | the reference moved 30 ps late at 15 |
| 18 to 22 | frequency | Ki 1, Kp off | the fine code loaded high by 30 ps of timing error |

A mismatch sample runs edges 0 to 14 only. The run-in holds four edges,
because the delay line loads its code register behind an edge that has
passed it, so the first injection runs at the register's power-up code
(failure note 65). Before the first reference edge the ring runs free, and
the fine code is corrected at the first edge by the difference between its
frequency from 36 ns to that edge and the ring bench's at the same codes.
The ring inside the IP ran 0.19% faster than the ring bench's at tt, and a
mismatch sample's ring can lie a percent away (failure note 66). Register writes reach the logic by
reference cycle through the co-simulation wrapper, in the transistor run and
in the model alike.

lock, the injection offset and the spur come from the settled edges of the
transistor run, and the offset divides the injection step by the ring
bench's beta. The kick of the phase window gives a second beta, and the own
row beta_agreement holds the ratio of the two to 0.8 to 1.2. The model
repeats the transistor run from its codes, its first divided-edge offset,
its kick and its register writes, and model_error_pct is the worse of the
two windows' RMS difference of the divided edge's timing error, relative to
the transistor run's, printed only where both windows' responses stand above
three times the detrended settled spread. The bench also prints the slope of
the divided edge over the settled edges and the model's TDC threshold beside
the transistor run's settled divided-edge mean.

The tracking bandwidth and peaking are model figures. They come from the
mean-sign change that TRACK measured in the settling run and the Ki it chose
(`loop_gain.txt`), with the ring bench's beta and a latency of 1.5 cycles,
through the loop's transfer functions in `scripts/track.py`. The model
carries 0.9 ps rms of ring noise and 0.5 ps rms of TDC noise
(`scripts/coldstart.tcl`), estimates that the noise budget will replace with
figures from .noise. Kbb and sigma from the transistor run's settled spread
are printed beside them as a check, with the seeded and TDC parts not yet
sized.

## 6. Using it

Two commands do the whole set-up and check on a fresh machine with the tools
below: `bash .ci/run` installs the packages and runs `make test`. The make
targets are:

| Command | What it does |
|---|---|
| `make test` | The unit tests of the measurements and the logic, then the whole sign-off run |
| `make loop` | The loop bench at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make blocks` | The block benches and the model's cold starts at one corner |
| `make model N=20 CORNER=ss` | One cold start of the model at that N and corner, with the block benches it is fitted to |
| `make logic` | The logic bench and the reset test |
| `make tdc` | The TDC offset bench with its mismatch samples |

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog,
Tcl 8.6 with tcllib, the IHP SG13G2 PDK in `$PDK_ROOT`, and the sign-off command
`signoff`, which the project uses as it is installed. `signoff run
signoff/maglock.toml` runs every bench at the typical, slow and fast corners,
the mismatch samples and the planted faults, and holds each figure to its
limit. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## 7. Repository

| Folder | Content |
|---|---|
| `spice/` | One hand-written subcircuit a block, and `maglock.sp` with the top level and the table of estimated wire loads |
| `benches/` | Plain ngspice decks, one a block, and the loop deck |
| `scripts/` | Tcl bench drivers, measurements, the model fit, the logic bench and the pin check of the top level |
| `rtl/` | SystemVerilog logic |
| `model/` | Phase-domain model: Verilog-A ring under OpenVAF, logic under d_cosim |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements, the logic and the top level's pins, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review, design failures and the records of design attempts |
