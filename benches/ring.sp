ring oscillator tuning bench
* ==============================================================================
* ring.sp                  Ring band and fine tuning bench
* ==============================================================================

* The fine step is measured at the carries only. Inside each level of the
* bank every step is one unit cell times a smooth divider gain, so the large
* steps sit at the carries. At the band nearest 3.0 GHz the bench measures
* the carries into bit 7 at both ends of the code range, the carry into
* bit 3 and the LSB step at the top of the range, where a code is worth the
* most ppm: 127-128, 1919-1920, 2039-2040 and 2046-2047. The carries into
* bits 8 to 10 weigh the same divided section against one direct cell, with
* the other direct bits between the two states that 127-128 (all in) and
* 1919-1920 (all out) cover. A small-signal capacitance table misses the
* ring's own weighting of the divided levels by several LSB at the carry
* into bit 7, so every code is a transient.
*
* Every transient runs at a 10 ps step, so the frequency error of the step
* is the same in the sweep and the carry runs.

.include header.spice
.include stdcells.spice
.include cells.spice
.include ring_mode.spice
.option klu
.csparam near = {ring_near}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The ring has its own sources so that its power can be read alone.
vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}
vccr  vccr  0 {vcc}
vddr  vddr  0 {vdd}
xbias vcc 0 vtail bias

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------
xring inj_p inj_n b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ op on vtail vccr vddr 0 ring
xdiv  op on dp dn vtail vcc 0 div2
xbuf  op on bp bn vtail vcc 0 outbuf

* converter clock input behind 0.1 mm of route, as in the loop bench
* The buffer's input capacitance depends on its load, so the ring runs about
* 2% faster with it (operating-point runs of the ring at tt, schematic).
rbp1  bp    bp1   4
cbp1  bp1   0     10f
rbp2  bp1   adc_p 4
cbp2  adc_p 0     10f
cadp  adc_p 0     150f
rbn1  bn    bn1   4
cbn1  bn1   0     10f
rbn2  bn1   adc_n 4
cbn2  adc_n 0     10f
cadn  adc_n 0     150f

* ------------------------------------------------------------------------------
* Injection drive
* ------------------------------------------------------------------------------
* The pulse generator of the IP makes the pulses from rising edges at dly,
* through the delay line's output stage, so that beta and the landing are
* measured with the pulse width and shape of this corner. The control block
* sets the edge times.
vdly  sdly  0 pwl(0 0 1 0)
xdli  dly_b sdly  vdd 0 dcdl_inv wn=1u wp=2u
xdlo  dly   dly_b vdd 0 dcdl_inv wn=1u wp=2u
xpg   0 vdd ref_g dly inj_p inj_n vdd 0 pulsegen

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* The control block turns these into the sweep schedule or holds them at a
* preset code.
vb0  b0  0 pwl(0 0 1 0)
vb1  b1  0 pwl(0 0 1 0)
vb2  b2  0 pwl(0 0 1 0)
vb3  b3  0 pwl(0 0 1 0)
vb4  b4  0 pwl(0 0 1 0)
vf0  f0  0 pwl(0 0 1 0)
vf1  f1  0 pwl(0 0 1 0)
vf2  f2  0 pwl(0 0 1 0)
vf3  f3  0 pwl(0 0 1 0)
vf4  f4  0 pwl(0 0 1 0)
vf5  f5  0 pwl(0 0 1 0)
vf6  f6  0 pwl(0 0 1 0)
vf7  f7  0 pwl(0 0 1 0)
vf8  f8  0 pwl(0 0 1 0)
vf9  f9  0 pwl(0 0 1 0)
vf10 f10 0 pwl(0 0 1 0)

.control
set noaskquit

* Only the vectors that the measures read are kept. Otherwise every
* transient stores each node and branch of the deck at every time point.
save v(op) v(on) v(inj_p) v(dly) v(vdd) v(vcc) i(vccr) i(vddr)

* ------------------------------------------------------------------------------
* Results kept in the constants plot
* ------------------------------------------------------------------------------
* Every analysis opens a plot of its own and is destroyed after use. Vectors
* made here survive that, and are written by index so that no copy is made
* in the analysis plot.
let vddv   = 0
let vccv   = 0
let flow   = vector(32)*0
let fmid   = vector(32)*0
let fhigh  = vector(32)*0
let bad    = 0
let misses = 0
let redo   = vector(32)*0
compose rcode values 0 1024 2047
let ncode  = 2048
let ncarry = 10
compose ccode values 0 127 128 1024 1919 1920 2039 2040 2046 2047
let cfreq  = vector(ncarry)*0
let cfrom  = 1.0e-9
let cstop  = 3.0e-9
let rfrom  = 3.0e-9
let rstop  = 5.0e-9
let gain   = 0
let power  = 0
let beta   = -1
let asymmetry = 0
let nfast  = 6
let nslow  = 2
let npulse = nfast + nslow + 3
let tpulse = vector(4)*0
let tdly   = vector(4)*0
let middle = vector(4)*0
let period = vector(4)*0
let before = vector(4)*0
let shift  = vector(4)*0
let target = vector(3)
let target[0] = 3.0e9
let target[1] = 2.5e9
let target[2] = 2.0e9
let pband  = vector(3)*0 - 1
let pfine  = vector(3)*0 - 1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let vddv[0] = v(vdd)
let vccv[0] = v(vcc)
destroy

* one dly edge at kick starts the ring in every run until the injection run
let kick    = 0.2e-9
let k2      = kick + 30e-12
let k3      = k2 + 0.4e-9
let k4      = k3 + 30e-12
alter vdly pwl = [ 0 0 $&kick 0 $&k2 $&vddv $&k3 $&vddv $&k4 0 1 0 ]

* ------------------------------------------------------------------------------
* Band and fine sweep
* ------------------------------------------------------------------------------
* The sweep and the band reruns make the whole band plan and run only in
* the full mode, up to the check after the reruns.
if near eq 0

* One transient walks bands 31 down to 0. Each band segment holds three
* slots at fine codes 2047, 1024 and 0, in reverse order on every other
* band, so that the fine code never changes together with the band. A band
* change settles in 0.8 ns plus 0.12 ns for every bit that flips, because
* the step from band 16 to 15 read band 15 4% high after a flat 0.9 ns (ring
* bench at ss, schematic). A fine change settles in about 0.35 ns. The
* window grows from 0.42 ns at band 31 to 1.1 ns at band 0 and must hold
* one period of the lowest fine code at ss. The frequency is taken over
* whole cycles, or over one half cycle where the window holds no whole one.
* The sweep and the injection run use reltol 0.003, the carry runs and the
* band reruns the default.
let tedge   = 30e-12
let tstart  = 1.5e-9
let sband   = 0.8e-9
let sflip   = 0.12e-9
let flips   = 0
let sfine   = 0.35e-9
let wtop    = 0.42e-9
let wspan   = 0.68e-9
let slotcode = vector(96)*0
let slotband = vector(96)*0
let slota    = vector(96)*0
let slotb    = vector(96)*0
compose order values 2047 1024 0 0 1024 2047

* schedule and code waveforms
set pw0 = ( 0 $&vddv )
set pw1 = ( 0 $&vddv )
set pw2 = ( 0 $&vddv )
set pw3 = ( 0 $&vddv )
set pw4 = ( 0 $&vddv )
set pwlow = ( 0 $&vddv )
set pwtop = ( 0 $&vddv )
let tnow = tstart - sband
let lowlast = 1
let toplast = 1
let seg = 0
while seg lt 32
  let band = 31 - seg
  let width = wtop + wspan*(seg/31)^1.5
  let first = 3*(seg - 2*floor(seg/2))
  if seg gt 0
    let ta = tnow
    let tb = tnow + tedge
    let rest = band
    let prev = band + 1
    let old = vddv*(prev - 2*floor(prev/2))
    let level = vddv*(rest - 2*floor(rest/2))
    let flips = (old ne level)
    set pw0 = ( $pw0 $&ta $&old $&tb $&level )
    let rest = floor(rest/2)
    let prev = floor(prev/2)
    let old = vddv*(prev - 2*floor(prev/2))
    let level = vddv*(rest - 2*floor(rest/2))
    let flips = flips + (old ne level)
    set pw1 = ( $pw1 $&ta $&old $&tb $&level )
    let rest = floor(rest/2)
    let prev = floor(prev/2)
    let old = vddv*(prev - 2*floor(prev/2))
    let level = vddv*(rest - 2*floor(rest/2))
    let flips = flips + (old ne level)
    set pw2 = ( $pw2 $&ta $&old $&tb $&level )
    let rest = floor(rest/2)
    let prev = floor(prev/2)
    let old = vddv*(prev - 2*floor(prev/2))
    let level = vddv*(rest - 2*floor(rest/2))
    let flips = flips + (old ne level)
    set pw3 = ( $pw3 $&ta $&old $&tb $&level )
    let rest = floor(rest/2)
    let prev = floor(prev/2)
    let old = vddv*(prev - 2*floor(prev/2))
    let level = vddv*(rest - 2*floor(rest/2))
    let flips = flips + (old ne level)
    set pw4 = ( $pw4 $&ta $&old $&tb $&level )
  end
  let slot = 0
  while slot lt 3
    let index = 3*seg + slot
    let code = order[first + slot]
    let low = (code eq 2047)
    let top = (code ge 1024)
    if slot gt 0
      let ta = tnow
      let tb = tnow + tedge
      if low ne lowlast
        let old = vddv*lowlast
        let level = vddv*low
        set pwlow = ( $pwlow $&ta $&old $&tb $&level )
      end
      if top ne toplast
        let old = vddv*toplast
        let level = vddv*top
        set pwtop = ( $pwtop $&ta $&old $&tb $&level )
      end
      let lowlast = low
      let toplast = top
      let tnow = tnow + sfine
    else
      let tnow = tnow + sband + sflip*flips
    end
    let slotcode[index] = code
    let slotband[index] = band
    let slota[index] = tnow
    let tnow = tnow + width
    let slotb[index] = tnow
    let slot = slot + 1
  end
  let seg = seg + 1
end
let tstop = tnow
alter vb0 pwl = [ $pw0 1 0 ]
alter vb1 pwl = [ $pw1 1 0 ]
alter vb2 pwl = [ $pw2 1 0 ]
alter vb3 pwl = [ $pw3 1 0 ]
alter vb4 pwl = [ $pw4 1 0 ]
let level = vddv*lowlast
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vf$bit pwl = [ $pwlow 1 $&level ]
end
let level = vddv*toplast
alter vf10 pwl = [ $pwtop 1 $&level ]

option reltol=0.003
tran 10p $&tstop
let index = 0
while index lt 96
  let wa = slota[index]
  let wb = slotb[index]
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(op)=v(on) cross=1 from=$&wa > /dev/null
  meas tran t2 when v(op)=v(on) cross=2 from=$&wa > /dev/null
  let halves = floor((wb - t1)/(t2 - t1))
  let whole = floor(halves/2)
  if whole ge 1
    let last = 1 + 2*whole
    let tn = -1
    meas tran tn when v(op)=v(on) cross=$&last from=$&wa > /dev/null
    let freq = whole/(tn - t1)
  else
    let tn = t2
    let freq = 0.5/(t2 - t1)
  end
  let band = slotband[index]
  let code = slotcode[index]
  if t1 lt 0 or t2 le t1 or tn gt wb or halves lt 1
    let misses[0] = misses + 1
    let redo[band] = 1
    echo "sweep slot at band $&band code $&code holds no half cycle, band measured again"
  end
  if code eq 0
    let flow[band] = freq
  end
  if code eq 1024
    let fmid[band] = freq
  end
  if code eq 2047
    let fhigh[band] = freq
  end
  let index = index + 1
end
destroy
option reltol=0.001

* ------------------------------------------------------------------------------
* Bands measured again at fixed codes
* ------------------------------------------------------------------------------
* The windows suit a band plan in order. A band out of order can run too
* slowly for its window to hold a half cycle, and under mismatch the two
* half cycles of the ring differ, so the last crossing counted can fall just
* after the window. Every code of a band with such a slot gets a transient
* of its own from the operating point, so one band never mixes two kinds of
* run.
*
* Such a run reads whole cycles from 3 to 5 ns, because the ring leaves the
* operating point slowly. Band 0 at code 0 read 1.1029 GHz over 1 to 3 ns,
* 1.0808 over 3 to 5 ns and 1.0806 over 5 to 15 ns (fixed-code runs of the
* ring at ss, schematic).
let band = 0
while band lt 32
  if redo[band] gt 0
    let rest = band
    foreach bit 0 1 2 3 4
      let level = vddv*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      alter vb$bit pwl = [ 0 $&level 1 $&level ]
    end
    foreach ci 0 1 2
      let code = rcode[$ci]
      let rest = code
      foreach bit 0 1 2 3 4 5 6 7 8 9 10
        let level = vddv*(rest - 2*floor(rest/2))
        let rest = floor(rest/2)
        alter vf$bit pwl = [ 0 $&level 1 $&level ]
      end
      tran 10p $&rstop
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(op)=v(on) rise=1 from=$&rfrom > /dev/null
      meas tran t2 when v(op)=v(on) rise=2 from=$&rfrom > /dev/null
      let whole = floor((rstop - t1)/(t2 - t1))
      let last = whole + 1
      let tn = -1
      meas tran tn when v(op)=v(on) rise=$&last from=$&rfrom > /dev/null
      if t1 lt 0 or tn le t1 or whole lt 1
        let bad[0] = bad + 1
        echo "band $&band code $&code holds no whole cycle in its own run"
      end
      let freq = whole/(tn - t1)
      if code eq 0
        let flow[band] = freq
      end
      if code eq 1024
        let fmid[band] = freq
      end
      if code eq 2047
        let fhigh[band] = freq
      end
      destroy
    end
  end
  let band = band + 1
end
if bad gt 0
  echo "error: $&bad band reruns without a whole cycle, no table written"
  quit
end

end

* ------------------------------------------------------------------------------
* Bands near 3.0 GHz, loop mode
* ------------------------------------------------------------------------------
* A search over bands at fine code 1024 finds the two neighbouring bands
* whose code 1024 brackets 3.0 GHz, and both are then measured at codes 0
* and 2047 as well. It halves the bracket until both ends are measured and
* then interpolates in it, because the bands are nearly even in hertz. Every
* code is a run of its own from the operating point, read from 3 to 5 ns as
* in the band reruns. The carry runs' window of 1 to 3 ns read the ring
* 0.07 to 0.19% fast against the sweep in band 22, which moved the preset
* by 25 codes and beta by 4% (ring bench, both modes at tt, schematic).
if near eq 1
  let lo = -1
  let hi = 32
  let pick = 0
  compose fill values 1024 0 2047
  while pick lt 6
    if hi - lo gt 1
      let band = floor((lo + hi)/2)
      if lo ge 0 and hi le 31
        let band = lo + floor((hi - lo)*(target[0] - fmid[lo])/(fmid[hi] - fmid[lo]) + 0.5)
        let band = min(max(band, lo + 1), hi - 1)
      end
      let code = 1024
    else
      let base = min(max(lo, 0), 30)
      let band = base + floor(pick/3)
      let code = fill[pick - 3*floor(pick/3)]
      let pick = pick + 1
    end
    let known = (code eq 0)*flow[band] + (code eq 1024)*fmid[band] + (code eq 2047)*fhigh[band]
    if known eq 0
      let rest = band
      foreach bit 0 1 2 3 4
        let level = vddv*(rest - 2*floor(rest/2))
        let rest = floor(rest/2)
        alter vb$bit pwl = [ 0 $&level 1 $&level ]
      end
      let rest = code
      foreach bit 0 1 2 3 4 5 6 7 8 9 10
        let level = vddv*(rest - 2*floor(rest/2))
        let rest = floor(rest/2)
        alter vf$bit pwl = [ 0 $&level 1 $&level ]
      end
      tran 10p $&rstop
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(op)=v(on) rise=1 from=$&rfrom > /dev/null
      meas tran t2 when v(op)=v(on) rise=2 from=$&rfrom > /dev/null
      let whole = floor((rstop - t1)/(t2 - t1))
      let last = whole + 1
      let tn = -1
      meas tran tn when v(op)=v(on) rise=$&last from=$&rfrom > /dev/null
      if t1 lt 0 or tn le t1 or whole lt 1
        echo "error: band $&band code $&code holds no whole cycle in its own run, no table written"
        quit
      end
      let freq = whole/(tn - t1)
      echo "band $&band code $&code: $&freq Hz"
      if code eq 0
        let flow[band] = freq
      end
      if code eq 1024
        let fmid[band] = freq
        if hi - lo gt 1
          if freq le target[0]
            let lo[0] = band
          else
            let hi[0] = band
          end
        end
      end
      if code eq 2047
        let fhigh[band] = freq
      end
      destroy
    end
  end
end

* ------------------------------------------------------------------------------
* Preset bands
* ------------------------------------------------------------------------------
* For each target, the band whose fine range holds it nearest the middle, and
* the fine code interpolated through codes 0, 1024 and 2047 of that band.
foreach ti 0 1 2
  let best = -1
  let bestd = 1e30
  let band = 0
  while band lt 32
    if flow[band] gt 0 and flow[band] le target[$ti] and fhigh[band] ge target[$ti]
      let dist = abs(target[$ti] - (flow[band] + fhigh[band])/2)
      if dist lt bestd
        let bestd = dist
        let best = band
      end
    end
    let band = band + 1
  end
  let pband[$ti] = best
  if best ge 0
    if target[$ti] le fmid[best]
      let pfine[$ti] = floor(1024*(target[$ti] - flow[best])/(fmid[best] - flow[best]) + 0.5)
    else
      let pfine[$ti] = floor(1024 + 1023*(target[$ti] - fmid[best])/(fhigh[best] - fmid[best]) + 0.5)
    end
  end
end
if pband[0] lt 0
  echo "error: no band holds 3.0 GHz, no table written"
  quit
end
let bandmid = pband[0]
let gain[0] = (fhigh[bandmid] - flow[bandmid])/(ncode - 1)/target[0]*1e6

* ------------------------------------------------------------------------------
* Carry steps at the 3.0 GHz band
* ------------------------------------------------------------------------------
* Every code gets its own transient from the operating point with the same
* time steps and window, so the start-up is the same for both codes of a
* pair and drops out of the step. The loop mode has no carry runs.
let rest = bandmid
foreach bit 0 1 2 3 4
  let level = vddv*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vb$bit pwl = [ 0 $&level 1 $&level ]
end
let i = ncarry*near
while i lt ncarry
  let rest = ccode[i]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let level = vddv*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vf$bit pwl = [ 0 $&level 1 $&level ]
  end
  tran 10p $&cstop
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(op)=v(on) rise=1 from=$&cfrom > /dev/null
  meas tran t2 when v(op)=v(on) rise=2 from=$&cfrom > /dev/null
  let whole = floor((cstop - t1)/(t2 - t1))
  let last = whole + 1
  let tn = -1
  meas tran tn when v(op)=v(on) rise=$&last from=$&cfrom > /dev/null
  if t1 lt 0 or tn le t1 or whole lt 1
    let bad[0] = bad + 1
  end
  let cfreq[i] = whole/(tn - t1)
  destroy
  let i = i + 1
end
if bad gt 0
  echo "error: $&bad carry runs without a whole cycle, no table written"
  quit
end

* ------------------------------------------------------------------------------
* Injection strength and power at the 3.0 GHz preset
* ------------------------------------------------------------------------------
* The ring at the preset codes is locked by pulses three periods of 3.0 GHz
* apart, then five pulses come six periods apart: two more settling
* pulses, the reference pulse, one pulse dstep late and one dstep early.
* Between two of these the ring runs free, and the mean of five crossings
* from its first rising edge after recovery gives its phase. Taken forward
* to the next pulse it is the phase before that pulse (e), and the shift s
* of a pulse is the change of the phase across it. Near the locked point
* s = c - beta e, so each displaced pulse gives beta against the reference
* pulse. The five pulses share one spacing, so every window has the same
* geometry and an error in the period drops out of the differences.
*
* The kick leaves the ring far from the locked point, and pulses seven
* periods apart still left it 5 ps off after six pulses (injection run of
* the ring bench alone at ss, schematic), so a close train does most of the
* settling. The recovery time and five crossings fill the six periods.
let rest = bandmid
foreach bit 0 1 2 3 4
  let level = vddv*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vb$bit pwl = [ 0 $&level 1 $&level ]
end
let rest = pfine[0]
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = vddv*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vf$bit pwl = [ 0 $&level 1 $&level ]
end
let tper     = 1/target[0]
let close    = 3*tper
let spacing  = 6*tper
let tfirst   = 1.0e-9
let trecover = 0.9e-9
let dstep    = 5e-12
let offset   = vector(npulse)*0
let offset[npulse-2] = dstep
let offset[npulse-1] = -dstep
let tnominal = vector(npulse + 1)*0
let j = 0
while j le npulse
  let tnominal[j] = tfirst + close*min(j, nfast) + spacing*max(j - nfast, 0)
  let j = j + 1
end
* The dly edges lead by about the path from dly to inj_p, 130 to 260 ps.
let lead = 0.2e-9
set pwd = ( 0 0 $&kick 0 $&k2 $&vddv $&k3 $&vddv $&k4 0 )
let j = 0
while j lt npulse
  let t1 = tnominal[j] + offset[j] - lead
  let t2 = t1 + 30e-12
  let t3 = t2 + 0.4e-9
  let t4 = t3 + 30e-12
  set pwd = ( $pwd $&t1 0 $&t2 $&vddv $&t3 $&vddv $&t4 0 )
  let j = j + 1
end
alter vdly pwl = [ $pwd 1 0 ]
let tstop = tnominal[npulse]
tran 10p $&tstop

* ring power, locked, between the last settling pulse and the reference pulse
let first = nfast + nslow - 1
let ta = tnominal[first] + trecover
let tb = tnominal[first+1]
let icc = 0
let idd = 0
meas tran icc avg i(vccr) from=$&ta to=$&tb > /dev/null
meas tran idd avg i(vddr) from=$&ta to=$&tb > /dev/null
let power[0] = -(icc*vccv + idd*vddv)*1e3

* pulse times and the free-running windows after them
let half = vddv/2
let j = first
while j lt npulse
  let rises = j + 2
  let tinj = -1
  meas tran tinj when v(inj_p)=$&half rise=$&rises > /dev/null
  let wfrom = tinj + trecover
  let wstop = tnominal[j+1]
  if j lt npulse - 1
    let wstop = wstop + offset[j+1]
  end
  let index = j - first
  let tpulse[index] = tinj
  let tdlyrise = -1
  meas tran tdlyrise when v(dly)=$&half rise=$&rises > /dev/null
  let tdly[index] = tdlyrise
  let ta = -1
  meas tran ta when v(op)=v(on) rise=1 from=$&wfrom > /dev/null
  let tfrom = ta - tper/4
  let tsum = 0
  let tlast = wfrom
  foreach count 1 2 3 4 5
    let tc = -1
    meas tran tc when v(op)=v(on) cross=$count from=$&tfrom > /dev/null
    if tc le tlast or tc ge wstop
      let bad[0] = bad + 1
    end
    let tsum = tsum + tc
    let tlast = tc
  end
  if tinj le 0 or ta le wfrom
    let bad[0] = bad + 1
  end
  let middle[index] = tsum/5
  let period[index] = (tlast - ta)/2
  let j = j + 1
end
destroy
if bad gt 0
  echo "Error: $&bad missing pulses or ring crossings in the injection windows, beta not measured"
  quit
end
let tfree = mean(period)

* phase before and shift of the reference pulse and the displaced pulses
let index = 1
while index lt 4
  let ahead = middle[index-1] - tpulse[index]
  let before[index] = ahead - tfree*floor(ahead/tfree + 0.5)
  let span = middle[index] - middle[index-1]
  let shift[index] = span - tfree*floor(span/tfree + 0.5)
  let index = index + 1
end
echo "injection pulses: time, ring edge before it and shift in s"
print tpulse before shift

* Locked, every pulse takes out what the ring gains on the train in one
* spacing. A reference shift far from that means the ring has not locked.
let drift = spacing - tfree*floor(spacing/tfree + 0.5)
let sref = shift[1]
if abs(sref - drift) gt dstep
  echo "Error: reference pulse shifted the ring by $&sref s against $&drift s when locked"
  quit
end

let late  = before[2] - before[1]
let early = before[3] - before[1]
let late  = late - tfree*floor(late/tfree + 0.5)
let early = early - tfree*floor(early/tfree + 0.5)
if late ge -dstep/2 or early le dstep/2
  echo "Error: displaced pulses moved the ring edge by $&late and $&early s, beta not measured"
  quit
end
let betalate  = -(shift[2] - shift[1])/late
let betaearly = -(shift[3] - shift[1])/early
let beta[0] = (betalate + betaearly)/2
let asymmetry[0] = 100*abs(betalate - betaearly)/abs(beta)
echo "beta from the late pulse $&betalate, from the early pulse $&betaearly"

* Landing of the rising edge after the 50% rise of inj_p, at the phase where
* a pulse would not move the ring
let landing = before[1] + shift[1]/beta
let landing = landing - tfree*floor(landing/tfree)
let landps = landing*1e12
let pulseps = (tpulse[1] - tdly[1])*1e12

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
* Table columns are band, fine code and frequency in hertz. At the 3.0 GHz
* band the carry runs, codes 0, 1024 and 2047 included, replace the sweep,
* so that one band is never mixed from two kinds of run. The loop mode
* writes its two bands alone.
let nrow = 93 + ncarry
if near eq 1
  let nrow = 0
  let band = 0
  while band lt 32
    let nrow = nrow + 3*(flow[band] gt 0)
    let band = band + 1
  end
end
let tband = vector(nrow)*0
let tcode = vector(nrow)*0
let tfreq = vector(nrow)*0
let row = 0
let band = 0
while band lt 32
  let keep = (band ne bandmid)
  if near eq 1
    let keep = (flow[band] gt 0)
  end
  if keep
    let tband[row] = band
    let tcode[row] = 0
    let tfreq[row] = flow[band]
    let tband[row+1] = band
    let tcode[row+1] = 1024
    let tfreq[row+1] = fmid[band]
    let tband[row+2] = band
    let tcode[row+2] = ncode - 1
    let tfreq[row+2] = fhigh[band]
    let row = row + 3
  end
  let band = band + 1
end
let i = ncarry*near
while i lt ncarry
  let tband[row] = bandmid
  let tcode[row] = ccode[i]
  let tfreq[row] = cfreq[i]
  let row = row + 1
  let i = i + 1
end
setplot new
let tblband = const.tband
let tblcode = const.tcode
let tblfreq = const.tfreq
set wr_singlescale
wrdata ring_tuning.txt tblcode tblfreq
setplot const

let x = pband[0]
echo "osc_band_3g0 = $&x"
let x = pfine[0]
echo "osc_fine_3g0 = $&x"
if near eq 0
  let x = pband[1]
  echo "osc_band_2g5 = $&x"
  let x = pfine[1]
  echo "osc_fine_2g5 = $&x"
  let x = pband[2]
  echo "osc_band_2g0 = $&x"
  let x = pfine[2]
  echo "osc_fine_2g0 = $&x"
end
echo "osc_fine_gain_ppm = $&gain"
echo "osc_sweep_misses = $&misses"
echo "osc_power_mw = $&power"
if beta gt 0 and beta lt 2
  echo "osc_beta = $&beta"
  echo "osc_land_ps = $&landps"
  echo "osc_pulse_delay_ps = $&pulseps"
else
  echo "Error: osc_beta $&beta is outside 0 to 2"
end
if asymmetry gt 20
  echo "osc_beta_asymmetry_pct = $&asymmetry"
end
quit
.endc
.end
