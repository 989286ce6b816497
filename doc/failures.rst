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
