adamant-rail bench core_knee: the field limiter's knee on the core alone, in power-down
* The core as the macro holds it in power-down: VREF 1.2 V; VOUT held at 3.3 V (the 100 nF
* output); VG tied to VB (the amplifier's hold: the pass devices are off); VB fed by the core's own
* well rectifier into 20 pF (the amplifier's well filter), so that it follows the coil peak as the
* macro's does; DET to GND through 100 Mohm (the detector's sink is off).
* Source: a floating EMF of peak v(env) at 13.56 MHz across the coil ends in antiphase, 1 kohm in
* series with each end.
* Limiter current: the drain current of a copy of ML1 and of ML2 (model, size and junctions of
* ip/core.spice) whose drain follows its coil end and whose gate follows LG, sensed by vlim1 and
* vlim2; the core's own devices lose their names in the extracted netlist.
* The limiter's loop integrates a current of tenths of a uA into its 1 pF Miller capacitor and
* settles in tens of us, so a fast ramp reads high (ramps of 60 mV per 1.5, 3 and 6 us read 6.53,
* 6.38 and 6.27 V at tt on the schematic where the settled knee is 6.08 V). The EMF is stepped
* instead, at segment ends (whole carrier periods), towards 10 uA of mean limiter current: after a
* hold of nhold periods at a_start (over the knee: the loop starts in regulation), each segment
* moves the EMF by -ln(I / 10 uA) / slope, at most dl (dmax at first, halved each time the current
* crosses 10 uA; the EMF at most a_max), and lasts nshort periods while the current is more than
* e times off 10 uA, nlong periods otherwise. Per segment, over its last nmeas periods: the mean
* limiter current I and the peak of |AC1 - AC2|. The search ends after nseg segments, or earlier
* once two long segments in a row read I within 35 % of 10 uA (|ln(I / 10 uA)| < 0.3) and peaks
* within 5 mV of each other.
* knee_v: the last segment's peak, moved to 10 uA along the last two segments' slope of the peak
* over ln(I) where their currents differ by more than 10 % (a slope of at most 0.2 V a unit). No knee_v is printed unless the last current lies within a
* factor 2 of 10 uA, nor after a segment that did not simulate to its end.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/core.spice

.param fc=13.56e6 a_start=7.6 a_max=9 nhold=136 nshort=68 nlong=271 nmeas=68 nseg=14
.param ilim_knee=10u slope=15 dmax=0.2
.csparam fc=fc a_start=a_start a_max=a_max nhold=nhold nshort=nshort nlong=nlong nmeas=nmeas
.csparam nseg=nseg ilim_knee=ilim_knee slope=slope dmax=dmax

xdut ac1 ac2 vout vb vb det vref 0 core
vvout vout 0 3.3
vvref vref 0 1.2
cvb vb 0 20p
rdet det 0 100meg

* the EMF, floating (1 Gohm to GND for the solver); the control block alters venv
venv env 0 {a_start}
bemf e1 e2 v = v(env) * sin(2 * pi * fc * time)
rflo e2 0 1g
rs1 e1 ac1 1k
rs2 e2 ac2 1k

* copies of the limiter NMOS ML1 and ML2
eld1 d1 0 ac1 0 1
eld2 d2 0 ac2 0 1
elg g 0 xdut.lg 0 1
vlim1 d1 d1s 0
vlim2 d2 d2s 0
xlim1 d1s g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xlim2 d2s g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* time step at most 1 ns (the extracted core at tt: peaks within 1.1 mV of those at 0.5 ns). The
* stop time bounds the longest search; the control block ends the run where the search ends.
.tran 1n {(nhold + nseg * nlong) / fc} 0 1n

.control
save v(ac1) v(ac2) i(vlim1) i(vlim2)
let a = a_start
let tb = nhold / fc
let tmeas = nmeas / fc
let lnk = ln(ilim_knee)
let k = 0
let f = 0
let fp = 0
let pk = 0
let pp = 0
let long = 0
let longp = 0
let calm = 0
let bad = 0
let dl = dmax
stop when time > $&tb
run
while k < nseg
* a run that ended early, or a measure that failed, leaves its sentinel and ends the search
  let tnow = -1
  let tnow = time[length(time) - 1]
  let ilim = i(vlim1) + i(vlim2)
  let vdif = v(ac1) - v(ac2)
  let t1 = tb - tmeas
  let seg_i = 1e30
  let seg_vmax = 1e30
  let seg_vmin = 1e30
  meas tran seg_i avg ilim from=$&t1 to=$&tb
  meas tran seg_vmax max vdif from=$&t1 to=$&tb
  meas tran seg_vmin min vdif from=$&t1 to=$&tb
  if tnow < tb - 1 / fc
    let bad = 1
  end
  if abs(seg_i) > 1
    let bad = 1
  end
  if abs(seg_vmax) > 1e3
    let bad = 1
  end
  if abs(seg_vmin) > 1e3
    let bad = 1
  end
  if bad = 1
    echo "core_knee: segment $&k did not simulate to its end ($&tnow of $&tb s) or failed"
    let k = nseg
    break
  end
  let fp = f
  let pp = pk
  let pk = seg_vmax
  if -seg_vmin > pk
    let pk = -seg_vmin
  end
  let ieff = seg_i
  if ieff < 1n
    let ieff = 1n
  end
  let f = ln(ieff) - lnk
  echo "segment $&k: EMF $&a V, peak $&pk V, limiter $&seg_i A"
  let calm = 0
  if long = 1
    if longp = 1
      if abs(f) < 0.3
        if abs(fp) < 0.3
          if abs(pk - pp) < 5e-3
            let calm = 1
          end
        end
      end
    end
  end
  let k = k + 1
  if calm = 1
    let k = nseg
  end
  if k < nseg
    if k > 1
      if f * fp < 0
        let dl = dl / 2
      end
    end
    let da = -f / slope
    if da > dl
      let da = dl
    end
    if da < -dl
      let da = -dl
    end
    let a = a + da
    if a > a_max
      let a = a_max
    end
    alter venv dc = $&a
    let longp = long
    let long = 1
    let n = nlong
    if abs(f) > 1
      let long = 0
      let n = nshort
    end
    let tb = tb + n / fc
    delete all
    stop when time > $&tb
    resume
  end
end
* the knee
if bad = 1
  echo "core_knee: no knee"
end
if bad = 0
  if abs(f) > ln(2)
    echo "core_knee: the limiter's mean current did not come within a factor 2 of 10 uA: no knee"
  else
    let sl = 0
    if abs(f - fp) > 0.1
      let sl = (pk - pp) / (f - fp)
    end
    if sl > 0.2
      let sl = 0.2
    end
    if sl < -0.2
      let sl = -0.2
    end
    let knee_v = pk - sl * f
    print knee_v
  end
end
.endc
.end
