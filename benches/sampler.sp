sampler and clk_buf: aperture, resolution time, power
* ----------------------------------------------------------------------------
* sampler.sp             sampler aperture, resolution time and power
* ----------------------------------------------------------------------------

* trtol=1 keeps the steps fine through each edge and lets them grow to the
* 50 ps limit elsewhere, at a third of the cost of a 10 ps limit.
.options method=trap trtol=1

* ============================================================================
* Clock path
* ============================================================================
.param tedge = 0.5n
.param trf   = 80p
.param tref  = 12.5n

vdd    vdd  0 {vdd}
vss    vss  0 0

vphi   phis 0 pulse({vdd} 0 {tedge} {trf} {trf} {tref/2-trf} {tref})
rphi   phis phi0 1k
xbuf   vdd vss phi0 clk clk_buf
clogic clk  0 3f
cw_clk clk  0 25f $ estimated wire, dll_top and logic

* ============================================================================
* Samplers
* ============================================================================
* The control block rewrites every data source before each run.
vd1 ds1 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd2 ds2 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd3 ds3 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd4 ds4 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd5 ds5 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd6 ds6 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd7 ds7 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd8 ds8 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)
vd9 ds9 0 pulse(0 {vdd} 1n {trf} {trf} 20n 40n)

rd1 ds1 d1 1k
rd2 ds2 d2 1k
rd3 ds3 d3 1k
rd4 ds4 d4 1k
rd5 ds5 d5 1k
rd6 ds6 d6 1k
rd7 ds7 d7 1k
rd8 ds8 d8 1k
rd9 ds9 d9 1k

x1 vdd vss d1 clk q1 sampler
x2 vdd vss d2 clk q2 sampler
x3 vdd vss d3 clk q3 sampler
x4 vdd vss d4 clk q4 sampler
x5 vdd vss d5 clk q5 sampler
x6 vdd vss d6 clk q6 sampler
x7 vdd vss d7 clk q7 sampler
x8 vdd vss d8 clk q8 sampler
x9 vdd vss d9 clk q9 sampler

* logic input and wire
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f

* Samplers 1-5 start at q = 0 and 6-9 at q = 1. A sampler whose q starts at
* the old level of d shows setup, the others show hold.
.nodeset v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0
.nodeset v(q6)={vdd} v(q7)={vdd} v(q8)={vdd} v(q9)={vdd}

.control
set num_threads=1
option noinit

* ============================================================================
* Search state
* ============================================================================
* Each polarity takes one coarse run, three runs that bracket the 10%
* clock-to-q push-out on either side, and then runs that close in on the
* metastable point of each group. Lags are the d edge after the phi0 edge.
let tedge   = 0.5e-9
let trf     = 80e-12
let tref    = 12.5e-9
let nfine   = 3
let nmeta   = 7
let lags    = vector(9)
let lead    = vector(9)
let caught  = vector(9)
let c2q     = vector(9)
let setupg  = vector(9)
let worst   = 0
let setup   = -1
let hold    = -1
let c2qmax  = 0
let failed  = 0
let vsup    = 0
let bufd    = 0
let power   = 0
let cind    = 0
let cinclk  = 0
let slo     = 0
let shi     = 0
let slead   = 0
let hlo     = 0
let hhi     = 0
let hlead   = 0
let tslo    = 0
let tshi    = 0
let thlo    = 0
let thhi    = 0
let nomsetup = 0
let nomhold = 0
let nset    = 0
let nhold   = 0
let lo      = 0
let hi      = 0
let ks      = 0
let kh      = 0
let run     = 0

op
let vsup = v(vdd)

foreach pol 0 1
  * groups
  let k = 0
  while k lt 9
    let setupg[k] = (k lt 5) eq ($pol eq 0)
    let k = k + 1
  end
  let nset  = 5
  if $pol eq 1
    let nset = 4
  end
  let nhold = 9 - nset
  let slo   = -301e-12
  let shi   = 501e-12
  let tslo  = -301e-12
  let tshi  = 501e-12
  let hlo   = -301e-12
  let hhi   = 501e-12
  let thlo  = -301e-12
  let thhi  = 501e-12

  let run = 0
  while run le (nfine + nmeta)
    * lags of this run
    let ks = 0
    let kh = 0
    let k  = 0
    while k lt 9
      if setupg[k] eq 1
        if run eq 0
          let lags[k] = -300e-12 + 800e-12 * ks / (nset - 1)
        else
          if run le nfine
            let lo = slo
            let hi = shi
          else
            let lo = tslo
            let hi = tshi
          end
          let lags[k] = lo + (hi - lo) * (ks + 1) / (nset + 1)
        end
        let ks = ks + 1
      else
        if run eq 0
          let lags[k] = -300e-12 + 800e-12 * kh / (nhold - 1)
        else
          if run le nfine
            let lo = hlo
            let hi = hhi
          else
            let lo = thlo
            let hi = thhi
          end
          let lags[k] = lo + (hi - lo) * (kh + 1) / (nhold + 1)
        end
        let kh = kh + 1
      end
      let k = k + 1
    end

    * data sources
    let k = 0
    while k lt 9
      let j  = k + 1
      let v1 = vsup * $pol
      let v2 = vsup * (1 - $pol)
      let td = tedge + lags[k]
      alter @vd{$&j}[pulse] = [ $&v1 $&v2 $&td $&trf $&trf 20e-9 40e-9 ]
      let k = k + 1
    end

    tran 50p 7n

    * results of each sampler
    let vh = vsup / 2
    let n  = length(time)
    meas tran tck  when v(clk)=$&vh  fall=1
    meas tran tphi when v(phi0)=$&vh fall=1
    let bufd = tck - tphi
    let k = 0
    while k lt 9
      let j = k + 1
      meas tran tdata when v(d{$&j})=$&vh cross=1
      let lead[k]   = tck - tdata
      let qv        = v(q{$&j})
      let qend      = qv[n-1] gt vh
      let qbegin    = qv[0] gt vh
      let caught[k] = qend eq (1 - $pol)
      let c2q[k]    = -1
      if qend ne qbegin
        meas tran tq when v(q{$&j})=$&vh cross=last
        let c2q[k] = tq - tck
      end
      let band = (qv gt 0.1 * vsup) * (qv lt 0.9 * vsup)
      let last = vecmax(band * vector(n))
      let tsettle = time[last] - tphi
      if tsettle gt worst
        let worst = tsettle
      end
      let k = k + 1
    end

    * nominal clock-to-q and sanity of the coarse run
    if run eq 0
      let k = 0
      let ks = 0
      let kh = 0
      while k lt 9
        if setupg[k] eq 1
          if ks eq 0
            let nomsetup = c2q[k]
            if caught[k] eq 0
              let failed = 1
            end
          end
          if ks eq (nset - 1)
            if caught[k] eq 1
              let failed = 1
            end
          end
          let ks = ks + 1
        else
          if kh eq 0
            if caught[k] eq 0
              let failed = 1
            end
          end
          if kh eq (nhold - 1)
            let nomhold = c2q[k]
            if caught[k] eq 1
              let failed = 1
            end
          end
          let kh = kh + 1
        end
        let k = k + 1
      end
    end

    * brackets
    let k = 0
    while k lt 9
      let x = lags[k]
      if setupg[k] eq 1
        let pass = caught[k] * (c2q[k] gt 0) * (c2q[k] le 1.1 * nomsetup)
        if (x gt slo) and (x lt shi)
          if pass
            let slo = x
            let slead = lead[k]
          else
            let shi = x
          end
        end
        if (x gt tslo) and (x lt tshi)
          if caught[k]
            let tslo = x
          else
            let tshi = x
          end
        end
      else
        let pass = (1 - caught[k]) * (c2q[k] gt 0) * (c2q[k] le 1.1 * nomhold)
        if (x gt hlo) and (x lt hhi)
          if pass
            let hhi = x
            let hlead = lead[k]
          else
            let hlo = x
          end
        end
        if (x gt thlo) and (x lt thhi)
          if caught[k]
            let thlo = x
          else
            let thhi = x
          end
        end
      end
      let k = k + 1
    end
    echo pol $pol run $&run lags $&lags
    echo pol $pol run $&run lead $&lead
    echo pol $pol run $&run caught $&caught
    echo pol $pol run $&run c2q $&c2q

    let run = run + 1
  end

  * worst of both polarities
  let setup_pol = slead * 1e12
  let hold_pol  = -hlead * 1e12
  echo pol $pol setup $&setup_pol ps hold $&hold_pol ps
  if slead gt setup
    let setup = slead
  end
  if -hlead gt hold
    let hold = -hlead
  end
  if nomsetup gt c2qmax
    let c2qmax = nomsetup
  end
  if nomhold gt c2qmax
    let c2qmax = nomhold
  end
  echo pol $pol metastable lags $&tslo $&tshi and $&thlo $&thhi
end

* ============================================================================
* Power with nine phases at 80 MHz
* ============================================================================
let k = 0
while k lt 9
  let j  = k + 1
  let td = tedge + j * tref / 9
  let pw = tref / 2 - trf
  alter @vd{$&j}[pulse] = [ $&vsup 0 $&td $&trf $&trf $&pw $&tref ]
  let k = k + 1
end
tran 50p 26.5n
meas tran ivdd avg i(vdd) from=13.5n to=26n
let power = -ivdd * vsup

* input capacitance: charge over swing of each edge in the second cycle
let k = 1
while k le 9
  let tfall = tedge + k * tref / 9 + tref - 50e-12
  let trise = tfall - tref / 2
  let tfend = tfall + 500e-12
  let trend = trise + 500e-12
  meas tran qfall integ i(vd{$&k}) from=$&tfall to=$&tfend
  meas tran qrise integ i(vd{$&k}) from=$&trise to=$&trend
  let c = abs(qfall) / vsup
  if c gt cind
    let cind = c
  end
  let c = abs(qrise) / vsup
  if c gt cind
    let cind = c
  end
  let k = k + 1
end
let tfall = tedge + tref - 50e-12
let tfend = tfall + 500e-12
let trise = tfall - tref / 2
let trend = trise + 500e-12
meas tran qfall integ i(vphi) from=$&tfall to=$&tfend
meas tran qrise integ i(vphi) from=$&trise to=$&trend
let cinclk = abs(qfall) / vsup
if abs(qrise) / vsup gt cinclk
  let cinclk = abs(qrise) / vsup
end

* ============================================================================
* Figures
* ============================================================================
* Setup and hold are how far d leads or lags the sampler's clk pin when
* clock-to-q has grown by 10%. resolve_worst_ns runs from the falling phi0
* edge to the last time any q lies between 10% and 90% of vdd, over every
* run, the runs at the metastable point included.
if failed eq 0
  let setup_ps   = setup * 1e12
  let hold_ps    = hold * 1e12
  let c2q_ps     = c2qmax * 1e12
  let resolve_ns = worst * 1e9
  let power_uw   = power * 1e6
  let bufd_ps    = bufd * 1e12
  let cind_ff    = cind * 1e15
  let cinclk_ff  = cinclk * 1e15
  echo setup_ps = $&setup_ps
  echo hold_ps = $&hold_ps
  echo clk_to_q_ps = $&c2q_ps
  echo resolve_worst_ns = $&resolve_ns
  echo power_uw = $&power_uw
  echo buffer_delay_ps = $&bufd_ps
  echo cin_d_ff = $&cind_ff
  echo cin_clk_buf_ff = $&cinclk_ff
else
  echo sampler bench: the coarse sweep did not bracket the metastable point
end

* CPU time of this run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
