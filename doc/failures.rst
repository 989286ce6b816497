.. ============================================================================
.. failures.rst                 Design failures, their causes and fixes
.. ============================================================================

Design failures
===============

Each entry records a failure met in simulation, its cause and the fix. The run
that showed it is named with each entry.

1. Kit bipolar model and self-heating
-------------------------------------

The divider bench and the first loop runs stopped with "timestep too small"
after ngspice reported that the temperature limiting function received NaN.
The cause is the self-heating network of the kit's npn13G2 model in ngspice.
Every npn13G2 is now instantiated with selft=0. The heating left out is under
4 K at the currents used here. (divider bench at ss, loop deck at tt)

2. Divider chain operating point
--------------------------------

The operating point of the divider chain did not converge. With the level
converter output at mid-rail the counter's feedback has no DC state. The
divider bench holds the counter clock low and starts the counter at 000 with
.ic, and the loop deck starts from zero with its supplies ramped (uic),
because the counter, the TDC latch and the delay-line register have no unique
operating point. (divider bench and loop deck at tt)

3. Divider bench run time
-------------------------

The divider bench took 107 to 120 CPU seconds, over its budget, because of a
long start-up. It now starts from a known state and runs 3N + 10 input periods
instead of 5.3N. (divider bench at tt and ff)

4. TDC offset of about 30 ps
----------------------------

A plain StrongARM latch on rail-to-rail div and divb decided about 30 ps
after the clock edge, because the inputs swap during evaluation. Each input
now reaches the opposite side of the latch through one inverter, with a P/N
ratio trimmed to put the decision on the clock edge at the pins. The swapped
inputs then left both latch outputs near mid-rail, so a second cross-coupled
pair clocked about 20 ps after clk drives them to the rails. (TDC bench at tt)

5. TDC bench start and search
-----------------------------

The SR latch has no reset and the operating point settled at its metastable
point, so the bench starts it with .ic v(q)=0. A search for the decision
crossing that went back from the end of the run picked up a kickback glitch
(1.4 ps of error), so the first crossing from the start is taken instead.
(TDC bench at tt)

6. Bias bench load and start-up
-------------------------------

Load tails with no collector resistor (Vce about 2.7 V) pushed avalanche
current out of their bases into vtail and lifted it to 1.19 V. The bench loads
now sit at about 2 V. A sharp-cornered supply ramp stopped the run at ff and
105 C, so both supplies ramp together, linearly. Note that tails on vtail must
return less than about 90 uA of base current in total. (bias bench at tt, ss
and ff)

7. Ring band and fine banks
---------------------------

A multiplier on an instance of a subcircuit did not scale the m of the
resistors inside it in ngspice, so bit 4 of the band bank carried only part of
its current. It is now two separate slice instances. Unit load resistors in
parallel carried many times the parasitic capacitance of one resistor, which
left the fine range at 9% in the top band, so each band bit has one rhigh
resistor scaled in length. Gate leakage lifted the floating plates of a fine
switch placed between the two sides until it turned off, so every plate has
its own switch to vss. The fine range was then 22% and the average step too
large, so a coupling MIM now sits in front of the bank. The carry from 127 to
128 went down by 253 ppm although a small-signal table predicted +1.2 LSB,
so the carries are now measured by transient. (ring bench at tt)

8. Logic under co-simulation
----------------------------

ngspice hung at 1 ps with a 34-bit output vector, because the Icarus bridge
of d_cosim stalls on vectors wider than 32 bits, so the output vector holds 31
bits and the state goes to a file. The fine code was unknown, because a reset
declared with an initial value is no edge and the asynchronous resets never
ran, so the wrapper pulses reset. The edge tables were empty while the
co-simulation was open, so every line is flushed. (model loop at N = 24)

9. Transistor loop run time
---------------------------

The whole loop on transistors takes about 7 CPU seconds a simulated
nanosecond at tt, which projects to about an hour for a settling run of 300 ns
and more with the seeded noise at a 10 ps step (which doubled the time). The
delay line and its register dominate the matrix load. The loop bench therefore
uses the two-run form: the settling run on the behavioural loop fitted to the
corner's ring bench, and ten reference cycles on transistors. The noise source
now steps every 50 ps, and the deck uses KLU. (100 ns timing probe at tt)

10. Bias settling in the loop
-----------------------------

The first transistor loop ran near 3.2 GHz at codes set for 3.0 GHz and
never locked. With both supplies ramped over 4 ns, vtail overshot to 1.22 V
at 20 ns and then rang about its value of 1.094 V for more than 100 ns,
because the 10 pF decoupling capacitor made the replica loop of the bias slow
and underdamped. With 2 pF, vtail settles within 1 mV by 30 ns. The
transistor run starts the reference at 32 ns. (loop deck and bias settling
runs at tt)

11. Delay line steps and register clock
---------------------------------------

A pair of inverters for each coarse step gave 60 to 80 ps a step at tt,
because one kit inverter is about 22 ps and a mux input adds load. One
inverter now makes a step, with two chains of opposite polarity side by side,
and the mux reads whichever chain rises at that tap. The fine bank went
backwards, because ngspice ignores m on a subcircuit with inner nodes, so the
multiplier is written on each device. A switch that tied off plates to the
line node made the step from 31 to 32 1.5 times the LSB through gate
coupling, so it was removed (the fine node is low at every code change). The
register was first clocked from the mux output alone and could load while
late taps were still low, so it is clocked by the AND of the chain end and
the output. (delay-line bench at tt)

12. Pulse generator width
-------------------------

A long-channel delay chain made pulses of 257 ps, and a pass-gate branch for
inj_n could not follow a pulse of about 80 ps, so inj_n never crossed
mid-rail. Each pulse is now formed in its final NOR or NAND gate.
(pulse generator bench at tt)

13. Ring band plan over corners
-------------------------------

The first band plan failed at ff (lowest band at 2.22 GHz) because ff runs
1.33 times as fast as tt and ss 0.77 times, and with bands linear in current
the lowest step at ff passes 5% before the top band at ss reaches 3.0 GHz.
Each band bit now also switches a MIM cell out of every stage, which makes
the plan convex. The carry into bit 7 of the fine bank moved by 1.3 LSB from
tt to ss through the loss of the narrow switches, and a fine step at ss went
down by 24 ppm, so the switches are 0.6 um wide and the divider is trimmed
again. Switching the slice bases pulled vtail down by 41 mV for about 5 ns and
made bands read low at ss, so the bases stay on vtail and an NMOS opens each
slice's emitter resistor. (ring bench at tt, ss and ff; records in
doc/attempts/ring_1.rst and ring_2.rst)

14. Free-running ring inside the loop
-------------------------------------

At the fine code that the first ring bench gave for 3.0 GHz (run before
selft=0 and the bias change), the ring inside the whole IP ran at 3.06 GHz,
2% fast, which is outside the lock range of the injection, so the count
alternated between 24 and 25. Which of the changes moved it was not
separated. With the second ring, the whole IP runs its ring 3.4% faster than
benches/ring_preset.sp at the same codes (sign-off run at tt). One suspected
cause is the floating plates of the off fine switches, which the supply ramp
charges through their MIM capacitors in a run started from zero, where the
ring bench starts from an operating point. It is not confirmed. The loop bench now runs
the whole IP with injection off up to the first reference edge, measures the
free-running ring over its last 4 ns and moves the fine code by the fine gain
of the ring bench before the transistor run. (loop deck at tt)

15. Plates of the switched capacitors
-------------------------------------

An off band plate had no DC path other than its switch, so a 4 ns supply
ramp lifted the band plates to 2.64 V and the plates behind the fine bank
node to 1.66 V. A rhigh pull-down of 200 kohm a unit held the plates, but its
parasitic capacitance cut the fine range to 6.4%, and with one resistor a cell
scaled in length the carry from 127 to 128 fell by 4500 ppm. A minimum NMOS
tied as a diode on every plate now clamps it near 0.55 V during the ramp and
returns it to vss. The carry into bit 7 then dropped to +8 ppm at tt and
-46 ppm at ss, so the first divider capacitor is trimmed to 98.74 units. (ring
start runs at tt, carry runs at tt and ss, schematic)

16. Output buffer load on the ring
----------------------------------

The ring inside the whole IP ran 3.4% faster than the ring bench at the same
codes. About 1.1% came from the lifted band plates (entry 15) and 2.0 to 2.2%
from the converter clock input on the output buffer, which the ring bench had
left unloaded, because the buffer's input capacitance depends on its load.
The ring benches now carry the loop deck's converter load. The divider chain
and the vtail route moved the ring by 0.01%. What remains at tt is 0.5% over
28 to 32 ns, while the bias is still settling, and 0.14% over 36 to 46 ns,
which was not separated. (whole-IP runs with injection off and ring-only runs
at tt, band 21, schematic)

17. Band plan after the load change
-----------------------------------

With the converter load on the output buffer, band 1 at ff rose to 2.03 GHz
at fine code 0 and the cover of 2.0 GHz fell to one band. The base load and
tail are now 3.5% weaker. (ring bench at ff and ss, schematic)

18. Band settling in the ring sweep
-----------------------------------

With a flat band settling time of 0.9 ns the step from band 16 to band 15 read
band 15 4% high at ss, which broke the band order, and a fixed window of
0.36 ns missed a half cycle of band 30 at ss. The settling time now grows with
the number of band bits that flip, and the window is wider at the low bands.
(ring bench at ss, schematic)

19. Injection strength at ff
----------------------------

Pulses 7 3/8 ring periods apart all landed at the same phase once each pulse
had reset the ring's phase, so no zero crossing of the phase shift was found
and beta was never measured at ff. The pulses are now 7 + j/8 periods apart.
(ring bench at ff and tt, schematic)

20. Divider bench at ss
-----------------------

The chain counted exactly at 5 GHz at ss. The 1.2 GHz transients stopped with
a time step too small in the npn13G2 of the bias, and the short waveform
tables read as a divider failure, because the bench did not check that each
run reached its stop time. Steps of 20 ps and more let Newton fail in the kit's
bipolar model. The bench now limits the step to 15 ps and fails a run that
ends early. (divider bench at tt and ss, schematic)

21. Initial phase error of the model
------------------------------------

The first divided edge of the phase model came out at +75 ps where +30 ps was
set, because the ring integrated the undefined mid-range codes present before
the presets were written. Both phases are now held on their nominal ramp until
the first reference edge. (phase model settling run at tt)

22. Time steps of the phase model
---------------------------------

The first phase-model deck took 219 time steps a reference period. Every
change of a trrandom source is a breakpoint that restarts the step from about
1 fs, and a step that ends inside a bounded-step window is rejected and
restarts small. Both noise sources now change once a reference period, the
TDC window is 50 ps wide, and the reference is a smooth step inside the model
rather than a pulse source, which gives about 76 steps a period without
noise. (phase model runs at tt)

23. Calibration from an inaccurate fine code
--------------------------------------------

The fine code was frozen for CALIBRATE from the integral of the bang-bang
loop, which sat 8 to 13 codes off. CALIBRATE absorbed that frequency error as
5 to 10 ps of injection offset and TRACK lost lock. The fine code is now frozen
at its mean over the last two lock-detector windows, and ACQUIRE steps its
bang-bang gains down in three gears (Kp 16, 4 and 1 codes, Ki 1/4, 1/16 and
1/64), because a fixed Kp of 4 codes wandered over about 25 codes for about
1000 cycles. (logic bench, reference-rate phase model)

24. Lock detector on a slewing loop
-----------------------------------

A detector window could hold a balanced count of early and late decisions
while the loop slewed through its edge. The detector now also needs at least
8 sign changes in the window. (logic bench, reference-rate phase model)

25. Period scan from a stale base code
--------------------------------------

The base delay code of the period scan was stored by a non-blocking assignment
in the cycle that started the scan, so the first jump came from the old code,
pulled the ring a whole period off, and the period measurement went wrong,
which left a fast-corner start in cal_fail. The base is now stored before the
scan starts. A jump near half a period also let the ring return slowly and
slip a cycle, so the return now waits again, up to three times, while the
decisions at the calibrated code are all of one sign. (logic bench, fast-corner
delay steps)

26. Carry at an unmeasured ratio
--------------------------------

With the nominal coarse-to-fine ratio of 48 against a true 54.6, a carry left
a 2.7 ps step, two unlocked detector windows followed, and the loop fell back
to ACQUIRE again and again. Lock is now declared lost after four unlocked
windows or a count slip. (logic bench, temperature ramp case)

27. Sequence after a write of N
-------------------------------

The preset start of the calibration search was kept after a write of N, which
set cal_fail after the change (the case of review finding DR7). The preset
search now applies to forced starts only. A CONTROL write that cleared start
also went to BAND before RESET, so a stop now has priority, and a forced
TRACK left at once because the count check compared against a stale mark
during the preset burst, so the check now waits 15 cycles. (logic bench and
RTL sequence tests)

28. Trim wander at the slow-corner step
---------------------------------------

With a fine delay step of 2 ps and the fine delay code stepping after 4
agreeing skips, the background trim wandered to 5.6 ps over a long TRACK with
dither and noise. The code now steps after 8 agreeing skips, which gives a
worst offset of 2.95 ps in the same case and a largest trim slew of one code
in 960 reference cycles. (logic bench, long TRACK case)

29. Divided edge of the transistor run off ref_d
------------------------------------------------

With the transistor run started from the settling run's codes and its first
reference edge placed on a divided edge, the divided edge settled 40 ps before
ref_d with a spread of 4.4 ps and no count error, so every decision was early
and the fine code walked down by about one code in four cycles (old model and
logic). On the phase-domain model and the new logic it settles 58.4 ps early
at tt, 3.5 ps early at ss and 87.7 ps early at ff (sign-off run). The injection sets the ring's phase at the delay code that the model
chose, and no trim acts on transistors, so the model's path-delay error shows
as offset. The lock measurement now needs the mean divided edge within 10 ps
of ref_d, which gives lock = 0 at tt. The last steps of the fine delay search
must run on transistors. (loop bench at tt, ss and ff, transistor runs,
schematic)

30. Ring and divider start-up in the whole IP
---------------------------------------------

In the whole IP started from a supply ramp, the free-running ring read 3.39,
2.99 and 3.11 GHz in 2 ns windows between 14 and 32 ns at one code, and the
divider gave its first rising edge only at about 30 ns. A 4 ns window before
the first reference edge therefore sets the fine code only to within several
codes, and at most one divided edge exists to place the first reference edge
on. The cause in the ring is the bias still settling. The divider's late start
is not explained yet. (loop bench at tt, free-running and transistor runs,
schematic)

31. Delay-line bench time and fine-step noise
---------------------------------------------

The first delay-line bench took 15.6 to 20.4 CPU minutes a corner, because it
ran 104 whole-line cycles and the inverter chains need trtol=2 (with the
default, the delay at code 30 read 243 ps long at tt). Its fine steps also
carried about 0.3 ps of interpolation noise, so it read 1.32 ps at tt and
1.99 ps at ss where a 5 ps time step on the fine stage reads 1.05 and 1.63 ps
on the same circuit. The fine stage is now its own subcircuit, swept over its
64 codes with the kit mux in front and the pulse generator behind, and the
whole line runs one cycle a coarse code plus the worst code changes. The bench
still takes 5.5 to 6.1 CPU minutes a corner. (delay-line bench at tt, ss and
ff, old and new circuit, schematic)

32. Fine range of the delay line at ff
--------------------------------------

The fine range was 1.17 coarse steps at ff, short of 1.25, because the coarse
step from 30 to 31 is the largest (33.4 ps against a mean of 26.1 ps). The tap
delays move by about 9 ps with the mux select bits, because a selected mux
input loads its tap more than an idle one. The fine MIM unit is now 1.22 um
square, which gives 1.33 coarse steps at ff and a largest fine step of 1.86 ps
at ss. (delay-line bench at tt, ss and ff, schematic)

33. Injection strength and the model's pull law
-----------------------------------------------

The ring bench measured beta as a secant over 45 degrees of injection phase on
a ring away from its locked point, and printed 2.305 at ff, which no stable
injection-locked ring can have. The model's pull law, a decay with
lambda = -ln(1 - beta), was undefined for beta of 1 or more. beta is now the
slope at the locked point, from two pulses displaced by 5 ps either way after
a close pulse train has locked the ring, and the model holds the error before
each injection and pulls by beta times the held error, so one injection leaves
(1 - beta) of it with overshoot above 1. Pulses seven periods apart left the
ring 5 ps off lock after six pulses at ss, so the train is three periods apart.
The measured beta is 1.04 at tt, 0.56 at ss and 1.74 at ff, so at ff each
injection overshoots and leaves -0.74 of the error. (ring bench at tt, ss and
ff, schematic)

34. Reference placed on the divider's first edge
------------------------------------------------

The transistor run placed its first reference edge one reference period after
the last divided edge seen in start-up. The divider's first period after the
supply ramp is short (7.75 ns at tt and ss, 7.90 ns at ff), so the reference
landed 250 ps late at tt and the loop settled one ring period off, with the
divided edge 389 ps before ref_d, and at ss no divided edge existed before
30 ns. The run now starts at 48 ns and places the reference from the last
divided edge before 46 ns, and the free-running correction run is gone,
because its 28 to 32 ns window was still settling. At the settled codes the
free-running ring is within 0.04% at tt and 0.06% at ss of 3.0 GHz. (loop
bench at tt and ss, transistor runs, schematic)

35. Ring sweep under mismatch
-----------------------------

In mismatch sample 2 at tt the ring bench inside the loop bench found no half
cycle in the sweep slot of band 29 at fine code 0, so it wrote no tuning
table and the loop bench of that sample stopped before its model fit. The
cause is not found yet. The slot's window of about 0.45 ns holds several half
cycles of a ring running near 3.8 GHz, so either the ring had not settled
after the band step or it had stopped in that slot. The cause was found
later and is in note 37. (loop bench of the sign-off run, tt, mismatch
sample 2, schematic)

36. Free-running ring of a mismatch sample
------------------------------------------

In mismatch sample 1 at tt the whole IP's free-running ring ran at 2.967 GHz
at the codes that the settling run chose from the same sample's ring bench,
1.1% slow, and the transistor run counted two wrong periods. The ring bench
and the whole IP are separate decks, and whether their devices draw the same
mismatch was not checked, so the cause is not found. (loop bench of the
sign-off run, tt, mismatch sample 1, schematic)

37. Sweep slots without a half cycle
------------------------------------

The ring bench wrote no tuning table with the band-slip fault at ss and in
mismatch sample 2 at tt. With the fault, bands 25, 17 and 16 ran at 1.46 to
1.96 GHz, too slow for windows that are sized for a band plan in order. In
the mismatch sample, band 29 at code 0 ran at 3.32 GHz with half cycles that
alternate between 148 and 153 ps, and the crossing that closes the counted
cycle fell 1 ps after the window. Every band with such a slot is now
measured again at codes 0, 1024 and 2047 in runs of its own from the
operating point, read over whole cycles from 3 to 5 ns, and only a band that
still gives no cycle stops the bench. The healthy ring gives the same table
as before at tt, ss and ff. (ring bench at ss with the fault and at tt in
mismatch sample 2, schematic)

38. Injection path of the model
-------------------------------

In the sign-off run the transistor run's divided edge settled 58.4 ps before
ref_d at tt and 87.7 ps before it at ff, at the delay code that put it on
ref_d in the model, while at ss it landed within 3.5 ps. A run of the whole
IP with the internal nodes saved (100 ns from the settling run's codes at
tt, ss and ff, schematic) showed two delays that the model left out: the
reference gate of the pulse generator from ref_d to the line input (101.5
ps at tt, 142.7 ps at ss, 74.3 ps at ff), and the ring's landing, the rising
edge at the divider input about half a ring period after the pulse. At ss
the two added up to almost a whole ring period, which hid them. The ring
bench also made its pulses with kit buffers 110 ps wide, against 69 to 131
ps from the pulse generator, so beta and the landing were measured with the
wrong pulse (beta 1.74 at ff with that pulse, 1.18 with the pulse
generator). The ring bench now drives the ring through the pulse generator
and prints the landing and the pulse delay into the ring, the pulse bench
prints the gate delay, and the model's fixed path is gate, pulse and
landing. The landing from the ring bench (173.6 ps at tt) and from the whole
IP (172 ps) agree within 2 ps. (ring and pulse benches at tt, ss and ff, and
transistor runs of the loop bench, schematic)

39. Time step of the delay-line tables
--------------------------------------

The delay line inside the whole IP ran 10.3 ps faster at tt and 17.5 ps
faster at ss than the delay-line bench's table at the same codes. The table
comes from one long transient with trtol=2 and a 0.5 ns step limit. The line
at coarse code 16 and fine code 0 gives 1256.4 ps with a 1 ps step and
reltol 1e-4, 1257.4 ps with a 5 ps limit, 1258.2 ps with the loop bench's
6.67 ps limit and 1268.7 to 1269.2 ps with limits of 20 ps to 0.5 ns (line
bench at tt, schematic), so the table was long by about 1%, up to 27 ps at
code 31 at tt and 42 ps at ss. Not mended: a 5 ps step limit costs the
delay-line bench 3.5 times its CPU time (20 CPU minutes a corner), and no
cheaper setting kept the table within 0.5 ps. The model carries the error,
which partly cancels against the pulse delay into the ring and the divider
delay, both a few picoseconds short in their benches; the trim on
transistors is meant to remove the sum.

40. Settling run one ring period off in a mismatch sample
----------------------------------------------------------

In mismatch sample 2 at tt the settling run on the model ended after 14 us
with its divided edge 331 ps after ref_d and did not lock. The edge tables
show the cause. CALIBRATE's period scan jumped from coarse code 17 to 12 at
4.66 us, and the ring took the neighbouring edge from the other side, so the
divided edge moved by +167 ps, half the 333 ps ring period. The return to
code 17 then pulled the edge a further +167 ps, and the ring stood one whole
cycle off the divider. A jump that lands on half a period leaves the ring
half a period from the base code whichever edge it took, so the direct
return can pull either neighbour, and 0.2 ps of ring noise decided it here.
Up to the scan's first turn, the return now first steps the coarse code by
two towards the ring's base position, up after an early sign and down after
a late one, and settles three cycles there. The settling runs lock with the
divided edge 0.84 ps (sample 2), 0.44 ps (tt) and -0.61 ps (sample 1) from
ref_d. A logic bench case (half_period) whose five-code jump is exactly half
a ring period slipped by 666 ps over four calibrations before the change and
by 1.6 ps after it, and the model cold start at tt became 0.1 to 0.3 us
longer. (settling runs of the loop bench at tt and in mismatch samples 1
and 2, and the logic bench, model)

41. Wrapper errors that did not stop the run
--------------------------------------------

A garbled line in the wrapper's cycle_writes.txt stopped Icarus alone with
$fatal, but under d_cosim ngspice ran on and ended with exit code 0, with
the writes before the bad line applied. The d_cosim bridge ends the run on
neither $finish nor $fatal. Every error message of the wrapper now starts
with "Error:", which the run-log checks of the benches fail on, and parsing
stops at the bad line. (wrapper tests of tests/test_rtl_logic.tcl, RTL)

42. A supply-ramp clock edge counted as a logic cycle
-----------------------------------------------------

In the transistor run clk_logic is the inverted reference, so it rises
during the supply ramp at 2.5 ns, before any reference edge, and the logic
takes one decision there (fine code 1258 to 1259 at tt). Register writes
by cycle counted from that edge would land one cycle earlier on
transistors than in the model, whose logic clock first rises after the
first reference edge. Cycles are now counted from the reference edges, and
a logic edge before the first has no cycle. (transistor run of the loop
bench at tt, schematic, and wrapper tests)

43. The free-running ring still settles before the first reference edge
-----------------------------------------------------------------------

The ring of the transistor run runs free from the supply ramp at 4 ns to
the first reference edge at 48 to 56 ns. A least-squares fit of its output
edges at tt ran 0.10% slow from 30 to 44 ns, where its period still drifts
by 0.4%, and 0.01% fast from 44 to 48 ns, against the ring bench at the
same codes. A correction of the fine code read from an early window would
move a sound corner by 6 to 18 codes. The ring is now measured from 36 to
47 ns, and the fine code is corrected only beyond 0.5%, half the
injection's hold range; mismatch sample 1, whose ring runs 1.1% slow, is
corrected. (transistor run of the loop bench at tt and in mismatch samples
1 and 2, schematic)

44. The transistor loop's equilibrium is not the model's
--------------------------------------------------------

With the frequency window and the settled cycles at TRACK's own gains (Ki
2^-5, Kp off) the transistor run at tt still held lock, but its fine code
moved from the model's 1258 to 1263 and stayed there, and the injection
offset read 17.0 ps and the spur -33.6 dBc, where the run with a Kp of one
code throughout had read 4.86 ps and -35.9 dBc. The decisions show the
cause. On transistors the TDC reads late down to a divided edge about 5 ps
early against the ref_d edge, while the model's TDC, fitted to the TDC
delay bench (0.33 ps), balances at 0. A Kp of one code had held the code
near the model's value by its dither, so the earlier figures came from a
loop away from its own equilibrium. The frequency window's response (about
1 ps in the model) is then lost in the transistor run's 2.5 ps settled
spread, and model_error_pct reads 104% there against 18.6% in the phase
window. Not mended: the loop's TDC threshold and the delay code must come
from the transistor loop (transistor_trim). (loop bench at tt, transistor
run on the schematic and model repeat)

45. A slow ring placed the first reference edge 150 ps off
----------------------------------------------------------

In mismatch sample 1 the loop's ring ran 1.2% slow before the first
reference edge (2.964 GHz against 3.000 GHz of its ring bench at the same
codes). The fine code was corrected by 189 codes at the first edge, but the
edge itself was placed one reference period after the last divided edge,
while the divided period was 97 ps longer, so the first timing error was
150 ps, near half a ring period. The ring then locked one ring period late
(divided edge 342 ps after ref_d) and lock was 0. The deck then placed the
first edge with the divided period measured from the last two divided
edges, where that lies within 2% of the reference period. In the sign-off
run this did not help. In sample 1 the measured period fell outside 2% and
the reference period stood, so the first error was again 150 ps. In sample 2
the measured period (7.855 ns) was the divider's short first period, inside
2%, so the first edge was placed 278 ps off and that sample too locked one
ring period late (334 ps). At tt and ff the placement moved the first error
from -13.9 to 8.6 ps and from -12.2 to 14.1 ps. Not mended: the period must
be measured between two divided edges after the first. (loop bench of the
sign-off run at tt, ff and in mismatch samples 1 and 2, schematic)

46. Level converter gates overstressed on the supply ramp
--------------------------------------------------------

On the divider chain start bench the level converter's input inverter gates
reached 2.22 V at tt, 2.18 V at ss and 2.25 V at ff at the end of the 4 ns
supply ramp (xc2c.xmn1p, gate to vss). Before the bias runs, the follower
sinks carry no current, so the emitters follow vcc to about 2.6 V, and the
100 fF coupling capacitors carry that rise onto gates held only by 230 kOhm
(25 ns). An lv NMOS switch now shorts each feedback resistor until an hv NMOS
on the tail bias pulls the switch gates low. The worst converter device is
now 1.24, 1.27 and 1.30 V at tt, ss and ff, with 5% more delay and the same
duty at tt. (divider chain start bench at tt, ss and ff, schematic)

47. TSPC dynamic nodes beyond the rails
---------------------------------------

On the same bench xcnt.xf1.xmn2 saw 1.45 V at tt, 1.37 V at ss and 1.52 V at
ff while the counter was clocked, because the clock couples onto the first
flip-flop's dynamic nodes, lifting y to 1.33 V and pulling x to -0.22 V at
tt. This is normal clocking, not the ramp. A counter of static pass-gate
flip-flops with weak holders brought it to 1.30, 1.23 and 1.36 V, with 7 more
MOS and 13 to 25 ps more clock-to-div delay, and was not kept, because at ff
a plain inverter driven from the counter clock already reaches 1.33 V. Not
mended (doc/attempts/chain_stress_1.rst). (divider chain start bench at tt,
ss and ff, schematic)

48. Code latches of the delay line that never loaded at ss
----------------------------------------------------------

The first hand-written code register of the delay line opened its static
latches with a NOR that drove all eleven pass gates through 0.3 um window
inverters. At ss the enable peaked at 0.81 V, the latch nodes reached only
0.45 V and no coarse code loaded (21 coarse reversals, check error 1486 ps).
The NOR now drives one inverter, an inverter pair drives the pass gates, and
the window inverters have 0.4 um gates, giving a window of 0.51 ns at ss and
0.26 ns at ff. (delay-line bench at ss and ff, schematic)

49. Delay-line fine sweep at 0.8 ns a code
------------------------------------------

A faster fine sweep changed the code 0.3 ns after the input edge, before the
loaded fine node had fallen, and at ss the fine table showed a largest step
of 14.1 ps with 5 reversals. The sweep keeps 1.4 ns a code with the change
0.6 ns after the edge. (delay-line bench at tt and ss, schematic)

50. Edge count cut at the end of the delay-line bench
-----------------------------------------------------

A run that ended at 90 ns caught input rise 12 at 89.2 ns without its output
fall, so dcdl_edge_errors read 1 on a clean line. The run ends at 89 ns,
before that rise. (delay-line bench at tt, schematic)

51. Coarse table from tap times on the kit mux
----------------------------------------------

The delay-line bench now reads the coarse table from the edges at codes 0 to
3 and the tap times of the same edge. On the old line this gave a check error
of 12 ps at tt, because a selected kit mux input loads its tap more than an
idle one. The clocked inverter of the new tap select has its tap on the rail
side, which brings the check error to 5.2 ps at tt, 3.5 ps at ss and 1.6 ps
at ff. (delay-line bench at tt, old and new line, schematic)

52. TDC threshold from identical drivers
----------------------------------------

With div and divb from identical drivers the TDC delay bench put the
threshold at +0.33, -0.80 and +0.48 ps at tt, ss and ff. Driven by the real
counter and reference buffer it lies at -2.93, -4.31 and -1.82 ps. The cause
is the counter's slow divb fall through its pass-gate path (79 ps against 47
ps for div's rise at tt); the crossing skew of div and divb is under 0.45 ps.
The bench now drives the TDC from the real counter and reference buffer with
their loads. (TDC delay bench at tt, ss and ff, schematic)

53. Divider and pulse generator benches under light loads
---------------------------------------------------------

The divider bench loaded div and divb with one 2 um gate each, so
div_delay_ps was 10.8, 14.3 and 8.1 ps short of the delay into the TDC's
input stage at tt, ss and ff. The pulse generator bench loaded its outputs
with an lv 6u/0.13u pair instead of the ring's hv 12u/0.45u injection pair,
which put pulse_delay_ps 6 to 13 ps short. Both benches now carry the real
next stage. (TDC delay, divider and pulse generator benches, schematic)

54. TRACK's Ki below the bandwidth row
--------------------------------------

At the register defaults TRACK ran at 0.16 to 0.62 MHz, because the gain
reference (32) and shift (5) were not derived from the crossover equation and
the bins were a factor of 2 apart. The reference (26) and reset shift (3) now
come from the equation for 1 MHz, the bins are half steps of the shift, and
a change near saturation adds one shift. The logic bench's cases at beta 0.5,
0.85 and 1.2 with 60 and 70 ppm a code give 0.91 to 1.19 MHz. (logic bench,
model plant)

55. The logic bench over its budget on a loaded machine
-------------------------------------------------------

The logic bench took 13.6 CPU-min against 10, 8.3 of them in the 9.6 ms
temperature ramp, because the plant visited all 24 ring edges of every
reference cycle and summed 64 offsets at every injection. The plant now
visits only the edges that move div and keeps a running sum, with the same
figures, and the bench takes 8.9 CPU-min. (logic bench)

56. Loop-mode ring preset read from early windows
-------------------------------------------------

The loop mode of the ring bench first read each code from 1 to 3 ns after
its operating point, where the ring still reads 0.07 to 0.19% fast, so the
preset came out 25 codes low at tt and beta 4% off. It now reads from 3 to
5 ns, as the band reruns of the full bench do. The full bench's own preset at
ss comes from band 31, the first slot of its sweep, 1.5 ns after the
operating point, and lies 39 codes below the settled one, where beta reads
0.639 against 0.607. (ring bench, full and loop mode, at tt and ss,
schematic)

57. Counter start in the TDC delay bench
----------------------------------------

At the operating point the level converter's self-biased gates sat at
mid-rail, so the counter's clock was at mid-rail and its first flip-flop
rose at time zero, and an initial condition on the modulus register did not
hold either. The converter's gate nodes now start half a swing either side
of mid-rail with the clock low, and the counter starts from 000, so its
first flip-flop rises on the first clock edge whatever the modulus. A
counter that had run for two divided periods put the threshold 0.38 ps
earlier at tt. (TDC delay bench at tt, schematic)

58. The loop bench outran its 90-minute limit
---------------------------------------------

With the settled cycles first, a phase window of two kicks and a frequency
window of eight cycles, the transistor run held 25 reference edges after a
first edge at 53.5 ns. At tt the full ring and delay-line benches inside the
loop bench took 23.1 CPU-min, the transistor deck about 14 CPU-s a simulated
ns before the first edge and 19 to 22 in lock on a loaded machine, and the
run was killed at its 90-minute limit near edge 17. The loop bench now runs
the ring and the divider in their loop modes, the leaner delay line, one
kick, and a frequency window of five edges. (loop bench at tt, schematic)

59. The first divided edge near 30 ns
-------------------------------------

In the transistor deck at tt vtail held at 0.15 V until 10 ns, the ring and
the dividers ran from about 16 ns, and the level converter stayed silent
until about 29 ns while its AC-coupled inputs recovered. The first reference
edge, placed one divided period after the third divided edge, then came at
53.5 ns. An operating-point start of the whole deck did not converge. The
level converter's start-up hold of note 46 now releases its inputs when the
bias runs. (transistor deck at tt, schematic)

60. Mismatch sample 1 still locks one ring period late
------------------------------------------------------

With the first reference edge placed from the second divided period, the
first error in mismatch sample 1 at tt was 25 ps, and the fine code was
corrected by 179 codes (ring 2.9658 GHz). The divided edge still drifted
about 22 ps a cycle and settled 352 ps late, one ring period off, so lock is
0 and no offset or spur is printed. The cause is not found. The sample's
delay code, from its own block benches, is the first suspect. (loop bench,
tt, mismatch sample 1, schematic)

61. The transistor loop settles 18 to 32 ps from the model's TDC threshold
--------------------------------------------------------------------------

With the delay code from the settling run, the transistor run's first
injection at tt moved the divided edge from -15.6 to -79.5 ps against ref_d,
and the edge then relaxed to about -31 ps over ten reference cycles while the
fine code stayed within one code of the settling run's. The injection
therefore lands about 30 ps earlier than the model puts it. The settled
divided edge lay 34.6, 33.7 and 20.0 ps before ref_d at tt, ss and ff,
against model TDC thresholds of -2.97, -4.31 and -1.82 ps, so lock is 0 at
every corner (spread 11.4 and 11.7 ps at tt and ss, 0.2 ps at ff). At
f114ea0 the same measurement gave 1.8 and 6.3 ps early and 3.0 ps late. In
between the model's divider delay grew by 26 ps at tt and 15 ps at ff (the
TDC as the divider bench's load and the level converter's start-up hold),
the delay line was redesigned and its coarse table is read from four edges,
and the level converter's self-bias, released when the bias runs, still
drifts for tens of ns after the first reference edge (settled slope 0.99 and
-1.32 ps a cycle at tt and ss). The divider bench's delay at ff also moved
from 427.5 to 420.3 ps between a 15 ps and a 10 ps step, and the loop mode
still takes 15 ps. The causes were found later (failure notes 65 and 66).
(sign-off run of CI at 685d061, loop bench at tt, ss and ff, schematic and
model)

62. Cold start over 25 us at tt
-------------------------------

The model's cold start at N = 16 took 25.80 us at tt: RESET and BAND to
4.26 us, ACQUIRE to 15.02 us, CALIBRATE to 24.10 us and TRACK to lock at
25.80 us. CALIBRATE took 9.09 us, where the logic bench at typical
parameters takes 7.1 us. The delay-line tables of the redesigned line and
the longer divider delay move the preset and the coarse walk of CALIBRATE;
N = 20 and 24 took 21.75 and 22.61 us, and ss 23.80 us. Not mended. (blocks
bench at tt and ss, run alone at 685d061 with the divider's count runs at a
10 ps step, model)

63. The divider bench stopped at tt
-----------------------------------

With a 15 ps step the high count run (4.34 GHz) of the divider bench at tt
stopped at 24.7 ns with a time step too small in the bias npn once the level
converter carried its start-up hold and the TDC load, so the blocks bench
gave no figure at tt. The count runs now take a 10 ps step, which ran at tt,
ss and ff in the blocks bench alone, and the loop mode keeps 15 ps. The
divider delay at ff moved from 427.5 to 420.3 ps with the shorter step. (sign-off run of CI at 685d061,
blocks bench at tt, schematic)

64. Slow pull-in and period scan in the cold start
--------------------------------------------------

At N = 16 and tt the model spent 1344 reference cycles in ACQUIRE and 1136 in
CALIBRATE. The count loop took 512 cycles and left the integral 22 codes
below the frequency-locked code, more than the first gear's Kp of 16 codes,
so the divider phase kept slipping until Ki caught up. The bang-bang loop
needed 512 cycles to its first locked window and 320 more for the gears,
one window failing at the last gear because each change left the integral
up to half the old Kp away. In CALIBRATE the coarse walk took 8 probes of 24
cycles, the target, ratio and period searches 144 cycles each, the final
average 72, and the period scan 424. At 2.0 GHz the ring period spans about
14 coarse codes, and the scan stepped one code at a time to its first turn
at 8, each jump costing about 53 cycles with its return. At N = 24 the walk
took 4 probes and the first turn came at 5, which is why the logic bench,
whose cycle count is given at N = 24, spends about 2 us less in CALIBRATE.

ACQUIRE now starts the bang-bang loop with a Kp of 64 codes (GAIN bits 6:4
reset to 7), above the count loop's resolution of 61 codes. A gear changes
after two locked windows in a row in it, Kp by 8, and loads the integral
with the mean fine code of the second window, fraction included. The probes
of the walk, the searches and the period scan end once the rest of the
window cannot change the majority, which gives the same decision as the
whole window. The scan starts at a jump of two coarse codes and jumps two at
a time to the first turn, then one back. The following table gives the
model's cold starts before and after, from the block figures of the blocks
bench runs at 685d061 (`scripts/coldstart.tcl` run alone, model).

.. list-table::
   :header-rows: 1

   * - Corner
     - ACQUIRE at N = 16 (cycles)
     - CALIBRATE at N = 16 (cycles)
     - N = 16 (us)
     - N = 20 (us)
     - N = 24 (us)
     - CPU-s a run
   * - tt
     - 1344 to 1088
     - 1136 to 771
     - 25.80 to 20.83
     - 21.75 to 18.72
     - 22.61 to 18.42
     - 61 to 64
   * - ss
     - 1344 to 896
     - 886 to 618
     - 23.80 to 18.07
     - 20.88 to 18.01
     - 19.72 to 17.46
     - 58 to 65
   * - ff
     - 1024 to 896
     - 1170 to 783
     - 23.51 to 19.39
     - 21.90 to 18.62
     - 19.68 to 18.86
     - 63 to 70

The calibrated delay codes stay within one fine code of the former ones at
every corner and N. The logic bench keeps 0 failed checks, and its plant
model's cold start at N = 24 takes 2258 reference cycles instead of 2533,
CALIBRATE 678 of them. (blocks bench figures at tt, ss and ff, run alone at
685d061, model cold starts at N = 16, 20 and 24; logic bench, RTL and
model)

65. The delay line's first edge runs at its power-up code
----------------------------------------------------------

The delay line loads its code register in a short window behind each edge
that has passed the whole line, and the injection gate in front of it passes
no edge while injection is off. In the transistor run the first reference
edge therefore went through the line at the code that the register took at
power-up: the line measured 1226.1 ps at that edge and 1293.6 ps at every
later one, at coarse code 18 and fine code 30. The first injection came 67 ps
early, moved the divided edge from -15.7 to -79.6 ps against ref_d, and the
ring took about five reference cycles to settle from it, so the first two
settled cycles were still 14 ps off. The loop bench now lets four edges pass
before the settled cycles, where it let two, and runs eight settled cycles
instead of ten, so the run is no longer. In the IP the same holds for the
first injection of CALIBRATE and for a code written during an injection skip,
which acts one injection late. Loading the register while injection is off
is not yet designed, and it stands in signoff/pending. (loop bench at tt
with the delay line, pulse generator, ring and divider nodes saved, run to
the seventh reference edge at ed1f190, schematic)

66. The ring inside the IP runs 0.19% faster than its law
----------------------------------------------------------

With every segment of the path measured in one transistor run at tt, the
settled divided edge sat 30 ps before the model's threshold for three
reasons. The ring ran at 3.0058 GHz between the injections against 3.0001
GHz from the ring bench's law at the same codes, so it gained 15 to 19 ps on
the reference in every cycle, and the co-simulation's correction was held
back below 0.5%. The divider bench gave the model its first period's delay,
607.3 ps, while the level converter's self-bias was still settling; the
chain settles to 600.0 ps in the bench and ran at 598.3 ps in the loop. The
line at coarse 18 and fine 30 ran 8.3 ps shorter than its table and the
reference gate 1.3 ps shorter. The pulse generator and the landing agreed
with the ring bench within 1 ps together (152.2 and 165.7 ps in the loop
against 145.3 and 173.5 ps), and the injection read a beta of 0.68 from the
seven injections against 0.84 from the ring bench. The loop bench now
corrects the fine code at the first edge at any size, and the divider bench
runs 108 input periods in the loop mode and gives the delay of its last
period, with the start-up excess printed beside it. The 9.6 ps of the line
and gate remain, and the loop's decisions then all point the same way. (loop
bench at tt with the internal nodes saved, and divider bench in the loop
mode run to 100 ns, at ed1f190, schematic)

67. Counter flip-flop nodes beyond the rails
--------------------------------------------

In normal clocking the TSPC flip-flop of the counter put 1.452, 1.373 and
1.522 V across xcnt.xf1.xmn2 at tt, ss and ff, against 1.32 V for an lv
device. Its precharged output and stack nodes float for a whole clock
phase, and at ff the clock and data edges lifted y to 1.40 V and drew x to
-0.24 V. The counter now uses a static flip-flop of four NAND gates and a
set-reset output stage, with the clock on the top transistor of each NMOS
stack and MIM capacitors of 3.4 to 6 fF on the stack nodes and on the
lightly loaded nodes (doc/attempts/chain_stress_2.rst). The worst device is
then 1.292 V at tt and 1.274 V at ss, with the divider delay within 1 ps.
At ff it is 1.358 V, which is not mended. (divider chain start bench at tt,
ss and ff, schematic)

69. Counter nodes beyond the rails at ff
----------------------------------------

At ff the static counter put 1.358 V across xcnt.xf3.xmn3b against 1.32 V
for an lv device. Where vdd is 1.26 V a node may move only about 50 mV past
a rail, and many counter nodes moved 50 to 96 mV with the edges that drive
them. s1, rising in the low clock phase, lifted s2 to 1.319 V through the
channel of xmn1a, while n3 and n4 were cut off at ground and held the
channel charge of xmn3c at -0.04 V. The other stack nodes took the charge of
their lower transistors in the same way, the falling clock drew s3 to
-0.075 V through xmn3a, and the aoi22's pa kept 1.35 V for a whole output
period while d1 was low. Small PMOS now hold n1, n2, n4 and na1 at vdd while
the transistor below is off, and s2 drives the lower transistor of the s1
gate. The holding PMOS xmp1b, xmp3c and xmp4a and the clocked reset NMOS
xmn3a are smaller, MIM capacitors sit on s1, n4, qb and the feedback and
modulus nodes, and xmps is 1.7 um to keep the clock-to-div delay (Divider
chain device stress, attempt 3). The worst device is then 1.314 V at ff,
1.265 V at tt and 1.274 V at ss (the converter's), every count is exact at
N = 16, 20 and 24, and the delay moves by 1.3, 1.2 and 4.0 ps. (divider chain
start bench and divider chain bench at tt, ss and ff, schematic)

70. The delay line's table runs long against the transistor run
----------------------------------------------------------------

With the ring's frequency corrected and the divider's settled delay in the
model, the transistor run's divided edge still settled 10.6, 10.8 and 5.6 ps
before ref_d at tt, ss and ff, 4 to 8 ps before the model's TDC threshold.
The delay-line bench builds its tables with trtol=2 and no limit on the time
step, which it needs for its CPU time, and a line run at a 5 ps step comes
out shorter by 4 to 27 ps over the codes at tt. The transistor run steps at
most a fiftieth of a ring period (6.7 ps at 3.0 GHz), so the line in place
ran shorter than its table at the preset code. The loop bench now times the
reference path in place (benches/refpath.sp: reference buffer from a 50 ohm
source, TDC clock load, injection gate, delay line from the IP's code
buffers, pulse generator into the ring's injection pair) at the transistor
run's step and at the code of a first settling run. The difference from the
gate and the line tables, -7.53 ps at tt, -19.04 ps at ss and -6.30 ps at
ff, joins the model's injection path, and the settling run is repeated with
it. At tt the settled edge then lay 0.71 ps from the model's threshold and
the loop locked. At ss the difference changed by 6.4 ps from coarse tap 13
to 14, so the bench now repeats the round at each new code, at most three
settling runs. The rest of the path at ss still runs about 9.5 ps late
against the model, which is not mended (doc/attempts/loop_6.rst). (loop
bench at tt and ss at fb06861 and 7ca7a8d and at ff at 1ffba02, schematic)

71. Calibration failed with its target next to a coarse tap
-----------------------------------------------------------

In the model's settling run at ff the calibration target lay at coarse 16
fine 39, the same delay as coarse 17 fine 1. The coarse walk stepped from 16
through 17 to 18, where the mean sign turned, and the search from tap 17
ended at fine code 0, because the target lay within the TDC's noise of that
tap and no trial code was decided early. A search that ended on either rail
was taken as a target out of reach, so CALIBRATE set cal_fail and turned
injection off. (settling run of `scripts/coldstart.tcl` at ff on the loop
bench's ff block figures, RTL of fb06861, model)

A target search that ends on a rail is now run once more from the
neighbouring tap, one tap down after code 0 and one tap up after code 63.
Calibration fails only when that search also ends on a rail or no tap is
left beyond the line's end. The flag search_retried allows one repeat and is
cleared at every entry to CALIBRATE. The same settling run then calibrated
at coarse 16 fine 40 and locked. (the same run with the RTL of 1ffba02)

Two cases of the logic bench at N = 24 on the reference-rate plant cover the
change. In cal_near_tap an extra path delay of 26.58 ps puts the target half
a fine step above coarse tap 19. This lies in the middle of the span of
26.44 to 26.71 ps over which the walk turns at tap 20 and the search from
tap 19 ends at code 0 (scan of the extra delay in 0.01 ps steps at seed 1,
RTL of fb06861). The case requires the first search at tap 19, a calibrated
coarse code of 18, a delay code within 1.5 fine steps of the target and lock
with injection within 25 us. In cal_gap a fine step of 0.3 ps leaves a gap
of 16 ps above the reach of every coarse tap, and the target lies in the gap
above tap 19. Calibration must then search from taps 19 and 20 and end in
cal_fail, with the loop locked without injection. The case cal_impossible,
a line too short to reach any ring edge, still ends in cal_fail in the walk.

The following table gives both cases and the whole logic bench with the RTL
before and after the change. The run with the RTL of fb06861 was made in a
copy outside the repository beside another run, which raised its CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL of fb06861
     - RTL of 1ffba02
   * - cal_near_tap, first searched coarse tap
     - 19
     - 19
   * - cal_near_tap, calibrated coarse and fine code
     - none
     - 18 and 51
   * - cal_near_tap, calibrated code from the target (fine steps)
     - none
     - 0.5
   * - cal_near_tap, cal_fail
     - 1
     - 0
   * - cal_near_tap, lock with injection (us)
     - never
     - 19.70
   * - cal_gap, target searches
     - 1
     - 2
   * - cal_gap, cal_fail
     - 1
     - 1
   * - cal_gap, lock without injection (us)
     - 13.46
     - 14.22
   * - Logic bench, failed checks
     - 6
     - 0
   * - Logic bench, CPU time (min)
     - 7.67
     - 6.42

With the old RTL five checks of cal_near_tap failed (lock time, calibrated
code, code from the target, cal_fail and injection) and the search count of
cal_gap. With the new RTL the bench gave 0 failed checks and 0 unknown
outputs after reset, in 6.42 CPU-min against its budget of 10. The other
thirteen cases on the plant gave the same figures with the bench before and
after the two cases were added. (logic bench through `signoff sim` at
ba62e54 and `scripts/logic.tcl` with the RTL of fb06861, RTL and model, and
the plant cases at seed 1 with both benches on the RTL of 1ffba02)

72. The top level had no pin for the divided clock
--------------------------------------------------

The logic counts div in the band search, the count loop of ACQUIRE, the lock
detector and the count check of TRACK, but the top subcircuit brought out
only clk_logic and tdc_q. div stayed a net between the counter and the TDC,
so the IP could not be wired to its own logic, at any corner or setting. The
loop bench read the internal node through an adc_bridge, which has no load
and needs no pin, and no test compared the logic's ports with the pins of
the top level. With the loop bench taking div from a pin, its transistor run
stopped with "Too many parameters for subcircuit type maglock", and the pin
check printed "pin div missing" (loop bench through `signoff sim` at tt and
`tclsh tests/run.tcl`, both at 938261f).

A kit buffer (sg13g2_buf_1) at the counter now drives a div pin, with its
route to the logic in the wire table (12 fF). divb carries a dummy buffer
with the same route, so the TDC's two inputs keep equal loads. The TDC
delay, divider chain and divider start benches carry the same pair, and the
pin check (`scripts/pins.tcl`, test pins-1.1) fails whenever an input of the
logic that an analog block drives is not a pin of the top level driven by a
kit cell. The load moved the TDC threshold in place from -3.45, -5.08 and
-2.06 ps to -4.52, -6.66 and -2.77 ps at tt, ss and ff, and the divider
delay into the TDC by 2.5, 3.3 and 1.9 ps. At tt the loop still locked, with
the settled divided edge 0.66 ps from the model's threshold, an injection
offset of 6.99 ps and a spur of -33.39 dBc. At ss the edge settled 9.5 ps
after the threshold and at ff the spread was 10.86 ps, so neither locks, as
before. (blocks and loop benches through `signoff sim` at tt, ss and ff on
the tree of 58c12c3, and the sign-off run of CI at 24550bb with the same
figures, schematic; the earlier figures are from the sign-off run of CI at
b173c94) In that run mismatch sample 1 ran through its divider run, which
had stopped at 24.3 ns with a time step too small in the two sign-off runs
before, and settled 18.8 ps after ref_d with lock 0.
