outdrv_handover: clock select handing over both ways with the PLL clock running

.include $ROOT/spice/spine_stub.spice
.option method=trap

.param tref=20n tdref=1n tup=41.3n tdown=101.3n

* supplies, one per case
vsup vsrc 0 {vdd}
rsup1 vsrc vdd1 0.2
rsup2 vsrc vdd2 0.2

* PLL clock at 1 GHz (case 1) and 500 MHz (case 2), running throughout
vck1 ck1a 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
rck1 ck1a ck1 50
vck2 ck2a 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
rck2 ck2a ck2 50

vref refa 0 pulse(0 {vdd} {tdref} 100p 100p 9.9n {tref})
rref refa ref 50

* RINGON low for the first 5 ns clears the PLL side, as from reset.
* SEL moves 0.3 ns after a REF rise, as from the logic's flop: up at 41.3 ns, down at 101.3 ns.
vron rona 0 pwl(0 0 5n 0 5.1n {vdd})
rron rona ron 50
vsel sela 0 pwl(0 0 {tup} 0 {tup+100p} {vdd} {tdown} {vdd} {tdown+100p} 0)
rsel sela sel 50
ven ena 0 {vdd}
ren ena en 50

xdut1 vdd1 0 ck1 ref sel en ron out1 outdrv
xstub1 out1 0 vdd1 spine_stub
xdut2 vdd2 0 ck2 ref sel en ron out2 outdrv
xstub2 out2 0 vdd2 spine_stub

.control
set num_threads=1
tran 5p 150n 0 10p

let vnom = mean(v(vsrc))
let vmid = vnom/2
let t = time
let npts = length(t)
let tref = 20n
let tdref = 1n
let tup = 41.3n
let tdown = 101.3n
let tstart = 15n
let halfref = 10n
let halfpll = vector(2)
let halfpll[0] = 0.5n
let halfpll[1] = 1n
let minratio = 1e3
let pll_ns = vector(2)*0
let ref_cycles = vector(2)*0

* Walk both far ends edge by edge. Pulses ending from 1 ns after the REF fall that follows SEL
* rising until 10 ns after SEL falls belong to the PLL clock. Every other pulse belongs to REF,
* and so does the gap after the last PLL pulse.
let tpllfrom = tdref + tref*(floor((tup - tdref)/tref) + 0.5) + 1n
let tpllto = tdown + 10n
let which = 0
while which < 2
  if which = 0
    let w = v(xstub1.far)
  else
    let w = v(xstub2.far)
  end
  let tprev = -1
  let tfirstpll = -1
  let tfirstref = -1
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
        let half = halfref
        if tc > tpllfrom
          if tc < tpllto
            let half = halfpll[which]
          end
        end
        if tprev > 0
          let ratio = (tc - tprev)/half
          if ratio < minratio
            let minratio = ratio
          end
        end
        let tprev = tc
        if w[k] >= vmid
          if tc > tpllfrom
            if tfirstpll < 0
              let tfirstpll = tc
            end
          end
          if tc > tpllto
            if tfirstref < 0
              let tfirstref = tc
            end
          end
        end
      end
    end
    let k = k + 1
  end
  if tfirstpll > 0
    let pll_ns[which] = (tfirstpll - tup)*1e9
  else
    let pll_ns[which] = 99
  end
  if tfirstref > 0
    let ref_cycles[which] = floor((tfirstref - tdref)/tref) - floor((tdown - tdref)/tref)
  else
    let ref_cycles[which] = 99
  end
  let which = which + 1
end

let to_pll_ns_1g = pll_ns[0]
let to_pll_ns_500m = pll_ns[1]
let to_ref_cycles_1g = ref_cycles[0]
let to_ref_cycles_500m = ref_cycles[1]
let min_pulse_ratio = minratio
echo "to_pll_ns_1g = $&to_pll_ns_1g"
echo "to_pll_ns_500m = $&to_pll_ns_500m"
echo "to_ref_cycles_1g = $&to_ref_cycles_1g"
echo "to_ref_cycles_500m = $&to_ref_cycles_500m"
echo "min_pulse_ratio = $&min_pulse_ratio"
.endc
.end
