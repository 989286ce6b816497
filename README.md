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

RESULTS_BODY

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
