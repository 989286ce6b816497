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

.include header.spice
.include stdcells.spice
.include cells.spice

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

* ------------------------------------------------------------------------------
* Injection drive
* ------------------------------------------------------------------------------
* Kit buffers give the pulse the edges and source impedance of the pulse
* generator. The control block sets the pulse times.
vinjp sinjp 0 pwl(0 0 1 0)
vinjn sinjn 0 pwl(0 0 1 0)
xinjp inj_p sinjp vdd 0 sg13g2_buf_4
xinjn inj_n sinjn vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* The control block turns these into a binary counter (band sweep) or holds
* them at a preset code.
vb0  b0  0 pulse(0 0 0 30p 30p 1n 2n)
vb1  b1  0 pulse(0 0 0 30p 30p 1n 2n)
vb2  b2  0 pulse(0 0 0 30p 30p 1n 2n)
vb3  b3  0 pulse(0 0 0 30p 30p 1n 2n)
vb4  b4  0 pulse(0 0 0 30p 30p 1n 2n)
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

* ------------------------------------------------------------------------------
* Results kept in the constants plot
* ------------------------------------------------------------------------------
* Every analysis opens a plot of its own and is destroyed after use. Vectors
* made here survive that, and are written by index so that no copy is made
* in the analysis plot.
let vddv = 0
let vccv = 0
let flow = vector(32)*0
let fhigh = vector(32)*0
let bad = 0
let ncode = 2048
let npulse = 8
let ncarry = 9
compose ccode values 0 127 128 1919 1920 2039 2040 2046 2047
let cfreq = vector(ncarry)*0
let cfrom = 2.5e-9
let cstop = 6e-9
let gain = 0
let power = 0
let beta = -1
let phase = vector(npulse)*0
let shift = vector(npulse)*0
let tfreev = 0
let tedge0 = 0
let dbuf = 0
let target = vector(3)
let target[0] = 3.0e9
let target[1] = 2.5e9
let target[2] = 2.0e9
let pband = vector(3)*0 - 1
let pfine = vector(3)*0 - 1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let vddv[0] = v(vdd)
let vccv[0] = v(vcc)
destroy

* ------------------------------------------------------------------------------
* Band sweep
* ------------------------------------------------------------------------------
* Two transients, fine code 2047 and then 0, each walk bands 31 down to 0 as
* a binary counter. One band step settles within about 1.2 ns at ss, far
* faster than a step of the whole fine bank, which is why the fine code is
* held through each pass. Segment i holds band 31-i.
* After tsettle the frequency is taken over whole cycles, or over one half
* cycle where the window holds no whole one (lowest bands). The window must
* hold one whole period of band 0 at ss (0.9 ns). The sweep runs at a looser
* reltol, which moves its frequencies by under 0.1%, and the carry runs go
* back to the default.
let tedge = 30e-12
let tstart = 1.5e-9
let tseg = 2.2e-9
let tsettle = 1.2e-9
let tstop = tstart + 32*tseg
let kick = 0.2e-9
let k2 = kick + 30e-12
let k3 = k2 + 80e-12
let k4 = k3 + 30e-12
alter vinjp pwl = [ 0 0 $&kick 0 $&k2 $&vddv $&k3 $&vddv $&k4 0 1 0 ]
alter vinjn pwl = [ 0 $&vddv $&kick $&vddv $&k2 0 $&k3 0 $&k4 $&vddv 1 $&vddv ]
foreach bit 0 1 2 3 4
  let delay = tstart + 2^$bit*tseg
  let width = 2^$bit*tseg - tedge
  let period = 2^($bit+1)*tseg
  alter vb$bit pulse = [ $&vddv 0 $&delay 30p 30p $&width $&period ]
end

option reltol=0.003
foreach pass 2047 0
  let level = vddv*($pass gt 0)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    alter vf$bit pwl = [ 0 $&level 1 $&level ]
  end
  tran 10p $&tstop
  let band = 0
  while band lt 32
    let wa = tstart + band*tseg + tsettle
    let wb = tstart + (band+1)*tseg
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
    if t1 lt 0 or t2 le t1 or tn gt wb or halves lt 1
      let bad[0] = bad + 1
    end
    if $pass gt 0
      let fhigh[31 - band] = freq
    else
      let flow[31 - band] = freq
    end
    let band = band + 1
  end
  destroy
end
option reltol=0.001
if bad gt 0
  echo "error: $&bad sweep segments without a whole cycle, no table written"
  quit
end

* ------------------------------------------------------------------------------
* Preset bands
* ------------------------------------------------------------------------------
* For each target, the band whose fine range holds it nearest the middle, and
* the fine code by linear interpolation in that band.
foreach ti 0 1 2
  let best = -1
  let bestd = 1e30
  let band = 0
  while band lt 32
    if flow[band] le target[$ti] and fhigh[band] ge target[$ti]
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
    let pfine[$ti] = floor((ncode - 1)*(target[$ti] - flow[best])/(fhigh[best] - flow[best]) + 0.5)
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
* pair and drops out of the step.
let rest = bandmid
foreach bit 0 1 2 3 4
  let level = vddv*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vb$bit pulse = [ $&level $&level 0 30p 30p 1 2 ]
end
alter vinjp pwl = [ 0 0 $&kick 0 $&k2 $&vddv $&k3 $&vddv $&k4 0 1 0 ]
alter vinjn pwl = [ 0 $&vddv $&kick $&vddv $&k2 0 $&k3 0 $&k4 $&vddv 1 $&vddv ]
let i = 0
while i lt ncarry
  let rest = ccode[i]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let level = vddv*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vf$bit pwl = [ 0 $&level 1 $&level ]
  end
  tran 6p $&cstop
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
* After a kick and a free-running stretch, eight single pulses arrive 7 3/8
* periods apart, so they land at spread phases. Each pulse moves the later
* edges by s at a phase phi after the last edge before it. The stable point
* is where s rises through zero, and beta is the slope of s there.
let rest = pfine[0]
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = vddv*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vf$bit pwl = [ 0 $&level 1 $&level ]
end
let tper = 1/target[0]
let tfirst = 4e-9
let spacing = 7.375*tper
set pwp = ( 0 0 )
set pwn = ( 0 $&vddv )
let j = -1
while j lt npulse
  if j lt 0
    let t1 = kick
  else
    let t1 = tfirst + j*spacing
  end
  let t2 = t1 + 30e-12
  let t3 = t2 + 80e-12
  let t4 = t3 + 30e-12
  set pwp = ( $pwp $&t1 0 $&t2 $&vddv $&t3 $&vddv $&t4 0 )
  set pwn = ( $pwn $&t1 $&vddv $&t2 0 $&t3 0 $&t4 $&vddv )
  let j = j + 1
end
alter vinjp pwl = [ $pwp 1 0 ]
alter vinjn pwl = [ $pwn 1 $&vddv ]
let tstop = tfirst + (npulse - 1)*spacing + 2e-9
tran 6p $&tstop

* free-running period and ring power before the first pulse
let ta = -1
let tb = -1
meas tran ta when v(op)=v(on) rise=1 from=2.2n > /dev/null
meas tran tb when v(op)=v(on) rise=2 from=2.2n > /dev/null
let cycles = floor((tfirst - 0.1e-9 - ta)/(tb - ta))
let rises = cycles + 1
let tc = -1
meas tran tc when v(op)=v(on) rise=$&rises from=2.2n > /dev/null
let tfree = (tc - ta)/cycles
let tedge0[0] = tc
let icc = 0
let idd = 0
meas tran icc avg i(vccr) from=2.2n to=3.9n > /dev/null
meas tran idd avg i(vddr) from=2.2n to=3.9n > /dev/null
let power[0] = -(icc*vccv + idd*vddv)*1e3

let half = vddv/2
let j = 0
while j lt npulse
  let rises = j + 2
  let tinj = -1
  meas tran tinj when v(inj_p)=$&half rise=$&rises > /dev/null
  if j = 0
    let dbuf[0] = tinj - tfirst
  end
  let from1 = tinj - 1.2*tfree
  let from2 = tinj + 1.2e-9
  let tbefore = -1
  let tafter = -1
  meas tran tbefore when v(op)=v(on) rise=1 from=$&from1 > /dev/null
  meas tran tafter when v(op)=v(on) rise=1 from=$&from2 > /dev/null
  let n = floor((tafter - tbefore)/tfree + 0.5)
  let shift[j] = tafter - tbefore - n*tfree
  let ph = tinj - tbefore
  if ph ge tfree
    let ph = ph - tfree
  end
  let phase[j] = ph
  let tfreev[0] = tfree
  let j = j + 1
end
destroy

* sort by phase
let i = 0
while i lt npulse - 1
  let j = 0
  while j lt npulse - 1 - i
    if phase[j] gt phase[j+1]
      let swap = phase[j]
      let phase[j] = phase[j+1]
      let phase[j+1] = swap
      let swap = shift[j]
      let shift[j] = shift[j+1]
      let shift[j+1] = swap
    end
    let j = j + 1
  end
  let i = i + 1
end

* rising zero crossing, the last sample wraps round to the first
let lock = -1
let j = 0
while j lt npulse
  let k = j + 1
  let pk = phase[0] + tfreev
  if k lt npulse
    let pk = phase[k]
  else
    let k = 0
  end
  if shift[j] lt 0 and shift[k] ge 0
    let lock = phase[j] - shift[j]*(pk - phase[j])/(shift[k] - shift[j])
  end
  let j = j + 1
end

* The samples above are too far apart for a slope, so two more runs put a
* single pulse T/12 either side of the stable point. Both runs follow the
* first one up to the pulse, so the edge before it is known, and the source
* is moved earlier by the buffer delay measured there.
if lock ge 0
  let delta = tfreev/12
  let sides = vector(2)*0
  foreach side 0 1
    let tpulse = tedge0 + lock + (2*$side - 1)*delta - dbuf
    let t2 = tpulse + 30e-12
    let t3 = t2 + 80e-12
    let t4 = t3 + 30e-12
    alter vinjp pwl = [ 0 0 $&kick 0 $&k2 $&vddv $&k3 $&vddv $&k4 0 $&tpulse 0 $&t2 $&vddv $&t3 $&vddv $&t4 0 1 0 ]
    alter vinjn pwl = [ 0 $&vddv $&kick $&vddv $&k2 0 $&k3 0 $&k4 $&vddv $&tpulse $&vddv $&t2 0 $&t3 0 $&t4 $&vddv 1 $&vddv ]
    let tstop = tpulse + 2e-9
    tran 6p $&tstop
    let from2 = tpulse + 1.2e-9
    let tafter = -1
    meas tran tafter when v(op)=v(on) rise=1 from=$&from2 > /dev/null
    let n = floor((tafter - tedge0)/tfreev + 0.5)
    let sides[$side] = tafter - tedge0 - n*tfreev
    destroy
  end
  let beta[0] = (sides[1] - sides[0])/(2*delta)
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
* Table columns are band, fine code and frequency in hertz. At the 3.0 GHz
* band the carry runs, codes 0 and 2047 included, replace the sweep, so that
* one band is never mixed from two kinds of run.
let nrow = 62 + ncarry
let tband = vector(nrow)*0
let tcode = vector(nrow)*0
let tfreq = vector(nrow)*0
let row = 0
let band = 0
while band lt 32
  if band ne bandmid
    let tband[row] = band
    let tcode[row] = 0
    let tfreq[row] = flow[band]
    let tband[row+1] = band
    let tcode[row+1] = ncode - 1
    let tfreq[row+1] = fhigh[band]
    let row = row + 2
  end
  let band = band + 1
end
let i = 0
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
let x = pband[1]
echo "osc_band_2g5 = $&x"
let x = pfine[1]
echo "osc_fine_2g5 = $&x"
let x = pband[2]
echo "osc_band_2g0 = $&x"
let x = pfine[2]
echo "osc_fine_2g0 = $&x"
echo "osc_fine_gain_ppm = $&gain"
echo "osc_power_mw = $&power"
if beta gt 0
  echo "osc_beta = $&beta"
else
  echo "error: no rising zero crossing of the injection shift, beta not measured"
end
quit
.endc
.end
