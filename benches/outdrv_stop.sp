outdrv_stop: clock select with the PLL clock stopping high and low

.include $ROOT/spice/spine_stub.spice
.option method=trap

.param tstop=30n tpll=1n tref=20n tdref=1n

* supplies, one per case
vsup vsrc 0 {vdd}
rsup1 vsrc vdd1 0.2
rsup2 vsrc vdd2 0.2

* PLL clock at 1 GHz, 30 cycles, then held high (case 1) or low (case 2)
vckrun1 ck1a ck1b pulse(0 {vdd} 0 50p 50p 450p {tpll} 30)
vckhold1 ck1b 0 pwl(0 0 {tstop} 0 {tstop+50p} {vdd})
rck1 ck1a ck1 50
vckrun2 ck2a 0 pulse(0 {vdd} 0 50p 50p 450p {tpll} 30)
rck2 ck2a ck2 50

* REF falls 1 ns after the stop, so the stuck-high case just misses that edge
vref refa 0 pulse(0 {vdd} {tdref} 100p 100p 9.9n {tref})
rref refa ref 50

* SEL and RINGON fall with the stop
vsel sela 0 pwl(0 {vdd} {tstop} {vdd} {tstop+100p} 0)
rsel sela sel 50
vron rona 0 pwl(0 {vdd} {tstop} {vdd} {tstop+100p} 0)
rron rona ron 50
ven ena 0 {vdd}
ren ena en 50

xdut1 vdd1 0 ck1 ref sel en ron out1 outdrv
xstub1 out1 0 vdd1 spine_stub
xdut2 vdd2 0 ck2 ref sel en ron out2 outdrv
xstub2 out2 0 vdd2 spine_stub

.control
set num_threads=1
* a 10 ps step limit reads the shortest pulse within 0.1% and the edges within 1 ps of a 5 ps one
* at ss, in 60% of the time (note ci-time)
tran 5p 110n 0 10p

let vnom = mean(v(vsrc))
let vmid = vnom/2
let vlow = 0.1*vnom
let vhigh = 0.9*vnom
let t = time
let npts = length(t)
let tsel = 30n
let tref = 20n
let tdref = 1n
let thand = tsel + 5n
let tstart = 15n
let halfpll = 0.5n
let halfref = 10n
let minratio = 1e3
let cycles = vector(2)*0

* Walk both far ends edge by edge. Pulses starting 5 ns after the stop belong to REF,
* and so does the gap that ends there. Everything earlier belongs to the PLL clock.
let which = 0
while which < 2
  if which = 0
    let w = v(xstub1.far)
  else
    let w = v(xstub2.far)
  end
  let tprev = -1
  let tfirst = -1
  let k = 1
  while k < npts
    let crossed = 0
    if w[k-1] < vmid
      if w[k] >= vmid
        let crossed = 1
      end
    else
      if w[k] < vmid
        let crossed = 1
      end
    end
    if crossed = 1
      let tc = t[k-1] + (vmid - w[k-1])*(t[k] - t[k-1])/(w[k] - w[k-1])
      if tc > tstart
        if tprev > 0
          let half = halfpll
          if tc > thand
            let half = halfref
          end
          let ratio = (tc - tprev)/half
          if ratio < minratio
            let minratio = ratio
          end
        end
        let tprev = tc
        if tfirst < 0
          if tc > thand
            if w[k] >= vmid
              let tfirst = tc
            end
          end
        end
      end
    end
    let k = k + 1
  end
  if tfirst > 0
    let cycles[which] = floor((tfirst - tdref)/tref) - floor((tsel - tdref)/tref)
  else
    let cycles[which] = 99
  end
  let which = which + 1
end

* 10 to 90 percent edges at the stub's far end, running at 1 GHz
let w = v(xstub1.far)
let trise1 = -1
let trise2 = -1
let tfall1 = -1
let tfall2 = -1
let k = 1
while k < npts
  if t[k] > 20.2n
    if t[k] < 21.2n
      if w[k-1] < vlow
        if w[k] >= vlow
          let trise1 = t[k-1] + (vlow - w[k-1])*(t[k] - t[k-1])/(w[k] - w[k-1])
        end
      end
      if w[k-1] < vhigh
        if w[k] >= vhigh
          let trise2 = t[k-1] + (vhigh - w[k-1])*(t[k] - t[k-1])/(w[k] - w[k-1])
        end
      end
      if w[k-1] > vhigh
        if w[k] <= vhigh
          let tfall1 = t[k-1] + (vhigh - w[k-1])*(t[k] - t[k-1])/(w[k] - w[k-1])
        end
      end
      if w[k-1] > vlow
        if w[k] <= vlow
          let tfall2 = t[k-1] + (vlow - w[k-1])*(t[k] - t[k-1])/(w[k] - w[k-1])
        end
      end
    end
  end
  let k = k + 1
end

let ref_cycles_high = cycles[0]
let ref_cycles_low = cycles[1]
let min_pulse_ratio = minratio
let rise_ps = (trise2 - trise1)*1e12
let fall_ps = (tfall2 - tfall1)*1e12
echo "ref_cycles_high = $&ref_cycles_high"
echo "ref_cycles_low = $&ref_cycles_low"
echo "min_pulse_ratio = $&min_pulse_ratio"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
