# maglock-sampleclock

maglock-sampleclock is an injection-locked digital PLL for IHP SG13G2. It is the
sampling-clock IP of a 6-to-8-bit data converter and delivers 2.0, 2.5 or 3.0 GHz
from a 125 MHz reference (N = 16, 20 or 24). A three-stage npn13G2 CML ring is
injection-locked to each reference edge, so its phase noise is cleaned once a
reference period, and a digital frequency-tracking loop holds the ring's
free-running frequency at N times the reference through an 11-bit switched-MIM
fine bank. A StrongARM bang-bang TDC compares the delayed reference with the
divided ring edge, and the injection reaches the ring through a coarse-fine
delay line and a pulse generator.

## 1. Block diagram

```
 ref_in ─ REFBUF ─ ref_d ─┬────────────────────────────── TDC (clk) ─ tdc_q ─┐
  (50 ohm)   │            └─ PULSEGEN gate ─ DCDL ─ PULSEGEN ─ inj_p/n ─┐    │
             │                                 ▲                      ▼    │
             │                        delay code│       RING (band bank, fine bank)
             │                                 │               │     │     │
             │                                 │               │     └─ DIV2 ─ DIV2 ─ CML2CMOS ─ TSPC ÷4/5/6 ─ div
             │                                 │               └─ OUTBUF ─ out_p/n (converter clock)
             └─ clk_logic ──────────── LOGIC (SystemVerilog, 125 MHz) ◄─ tdc_q
                                       band, fine, delay code, inj_en, mod_sel
```

## 2. Results

The table gives the figure of each row of the specification as last
measured, with the run that made it and whether it comes from the schematic
or the model. No block is drawn yet, so no figure comes from an extracted
layout. Rows that are not met or not built stand in `signoff/pending`, which
gives the reason for each.

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 2.0 | 1.445 | 1.107 | 1.919 | benches/ring.sp | schematic |
| range_high (GHz) | at least 3.0 | 3.994 | 3.112 | 5.316 | benches/ring.sp | schematic |
| band_overlap (bands) | at least 2 | 4 | 2 | 2 | benches/ring.sp | schematic |
| fine_step, own row (ppm) | at most 150 | 87.8 | 86.5 | 98.3 | benches/ring.sp | schematic |
| fine_delay_step (ps) | at most 2.0 | 1.32 | 1.99 | 1.18 | benches/dcdl.sp | schematic |
| tdc_offset, 20 mismatch samples (ps) | within 5 | mean 0.29, 3 sigma 2.67 | | | benches/tdc.sp | schematic |
| lock_typical | 1 | 1 | | | loop bench, two-run form | model and schematic |
| power (mW) | at most 40 | 16.7 | | | loop bench, transistor run | schematic |
| ref_spur (dBc) | at most -35 | -20.6, unmet | | | loop bench, transistor run | schematic |

The block figures come from the block benches run while designing, one corner
at a time, and the loop figures from the loop bench in the sign-off run at tt.
The sign-off run repeats every one of them at every corner. At ss the divider
bench finds no whole output period at 5 GHz, so the block rows are not
measured at ss there and stand in `signoff/pending`. The last full CI run
took 41 minutes (2451 s of sign-off); its blocks bench stopped at a 20-minute
limit that is now 90 minutes, so the next run will take longer. In that run the
settling run locked from a phase error of -35 ps, and the transistor run held
exactly 24 ring cycles in each of its last 10 reference periods, with all 10
TDC decisions and code updates of the right sign. The divided edge of the
transistor run sat 2.7 ns before the reference edge and moved by up to 11.1 ps
from its mean, because nothing aligns the divider's phase before ACQUIRE
exists. The spur is unmet because the injection offset is not trimmed. The
largest relative band step of the ring within 2.0 to 3.0 GHz is 3.94% at tt,
3.52% at ss and 4.37% at ff (benches/ring.sp), against the plan's 5%.

### 2.1 Simulation time

The whole loop on transistors was timed at tt on 128 ns (32 ns of start-up
and 12 reference cycles) with the first ring design. It took 1126 CPU seconds,
8.8 CPU seconds a simulated nanosecond. A settling run of about 350 ns on
transistors would take about 50 CPU minutes a corner, over the 30 minutes
allowed, so the loop bench uses the two-run form. The settling run is the
behavioural loop of `model/` with its ring law fitted to the corner's own ring
bench, started about 35 ps off in phase with seeded ring noise, and it must
meet the lock criterion over its last 32 reference cycles. The transistor run
starts every block as transistors at the preset codes and runs 12 reference
cycles after start-up. Its last 10 must hold exactly 24 ring cycles each at
the converter input, and every TDC decision and code update must have the
right sign. `lock` is 1 only when both runs pass. In the sign-off run at tt
the transistor run took 1170 CPU seconds and the whole loop bench 32 to 35 CPU
minutes (loop_cpu_minutes), so even the two-run form is slightly over its
budget.

## 3. Using it

Two commands do the whole set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make loop` | The closed loop on transistors at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | The unit tests of the measurement scripts and the logic, then the whole sign-off run |
| `make blocks` | The block benches at one corner |
| `make tdc` | The TDC offset bench with its mismatch samples |
| `make model` | The behavioural loop at N = 24 (the model runs N = 24 only until the sequencer is built) |

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog,
Tcl 8.6 with tcllib, the IHP SG13G2 PDK in `$PDK_ROOT`, and the sign-off command
`signoff`. `signoff run signoff/maglock.toml` runs every bench at the typical,
slow and fast corners and holds each figure to its limit. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

## 4. Repository

| Folder | Content |
|---|---|
| `spice/` | One hand-written subcircuit a block, and `maglock.sp` with the top level and the table of estimated wire loads |
| `benches/` | Plain ngspice decks, one a block, and the loop deck |
| `scripts/` | Tcl bench drivers and measurements |
| `rtl/` | SystemVerilog logic |
| `model/` | Behavioural loop: Verilog-A ring under OpenVAF, logic under d_cosim |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements and the logic, with own cases in `tests/cases/` |
| `doc/` | Design review and design failures |
