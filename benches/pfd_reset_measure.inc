* Overlap of UP and DN at half swing for the pfd_reset bench, and the differences of their rising
* and of their falling edges (UP minus DN). The including deck supplies vdd and the nets up and dn,
* and starts REF and FB at tdref + k tref (k = 0 .. cycles - 1).

.param tref=20n tdref=2n tedge=100p cycles=6 lead=1
.csparam tref={tref}
.csparam tdref={tdref}
.csparam cycles={cycles}
.csparam lead={lead}
.csparam half={vdd/2}

.control
set num_threads=1
let stop = tdref + cycles*tref
tran 1p $&stop 0 5p

* Each cycle's window runs from a quarter period before the clock edge to three quarters after
* it, and must hold exactly one rising and one falling crossing of UP and of DN. Every measure
* starts from -1, which a failed measure leaves in place.
set measured = 0
set worst = 0
set worst_rise = 0
set worst_fall = 0
set failed = 0
let k = lead
while k < cycles
  let t_from = tdref + k*tref - tref/4
  let t_to = t_from + tref
  let cycle = k
  foreach wave up dn
    foreach edge rise fall
      let {$wave}_{$edge} = -1
      let {$wave}_{$edge}_last = -1
      meas tran {$wave}_{$edge} when v($wave)=$&half {$edge}=1 from=$&t_from to=$&t_to
      meas tran {$wave}_{$edge}_last when v($wave)=$&half {$edge}=last from=$&t_from to=$&t_to
    end
    let first_rise = {$wave}_rise
    let last_rise = {$wave}_rise_last
    let first_fall = {$wave}_fall
    let last_fall = {$wave}_fall_last
    if first_rise < 0 | first_fall < 0
      echo "pfd_reset: cycle $&cycle: $wave has no pulse"
      set failed = 1
    else
      if last_rise > first_rise | last_fall > first_fall
        echo "pfd_reset: cycle $&cycle: $wave pulses more than once"
        set failed = 1
      else
        if first_fall < first_rise
          echo "pfd_reset: cycle $&cycle: $wave falls before it rises"
          set failed = 1
        end
      end
    end
  end

* overlap: from the later rise to the earlier fall (negative for a gap between the pulses); the
* edge differences keep their sign, and the cycle of largest magnitude stands for each
  if $failed = 0
    let start = max(up_rise, dn_rise)
    let finish = min(up_fall, dn_fall)
    let overlap_ps = (finish - start) * 1e12
    let rise_ps = (up_rise - dn_rise) * 1e12
    let fall_ps = (up_fall - dn_fall) * 1e12
    echo "overlap_c{$&cycle}_ps = $&overlap_ps"
    echo "up_dn_rise_c{$&cycle}_ps = $&rise_ps"
    echo "up_dn_fall_c{$&cycle}_ps = $&fall_ps"
    if $measured = 0 | overlap_ps > $worst
      set worst = "$&overlap_ps"
    end
    set measured = 1
    if abs(rise_ps) > abs($worst_rise)
      set worst_rise = "$&rise_ps"
    end
    if abs(fall_ps) > abs($worst_fall)
      set worst_fall = "$&fall_ps"
    end
  end
  let k = k + 1
end

if $failed = 1
  echo "pfd_reset: no overlap figure, because a cycle lacks a clean UP or DN pulse"
else
  echo "reset_ps = $worst"
  echo "up_dn_rise_ps = $worst_rise"
  echo "up_dn_fall_ps = $worst_fall"
  let edge_ps = max(abs($worst_rise), abs($worst_fall))
  echo "up_dn_edge_ps = $&edge_ps"
end
.endc
