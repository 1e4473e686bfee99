* Ratio of CK to FB for every M from 5 to 10. The including deck supplies vdd, the parameter
* mcode, the nets ck and fb and its own .tran.

.csparam half={vdd/2}
.csparam tskip=40n

* Edge times come from the samples rather than from meas, which would print its own
* "name = value" lines. Edges before tskip are skipped, the worst counter start-up.
.control
set num_threads=1
set errors = 0
foreach m 5 6 7 8 9 10
  alterparam mcode = $m
  reset
  run
  let last = length(time) - 1
  let t = time[1,$&last]

* rising edges of FB after tskip, left at -1 if the run has no FB
  let edges = -1
  let high = v(fb)[1,$&last] gt half
  let before = v(fb)[0,$&last - 1] gt half
  let edge = high * (1 - before) * (t gt tskip)
  let edges = mean(edge) * length(edge)
  echo "fb_edges_m$m = $&edges"

* A ratio needs two FB edges and two CK edges between them. Without them the M counts as wrong
* and no n_m figure is printed, because the arithmetic below would make one up.
  if edges < 0
    echo "divider_ratio: M = $m: the run has no FB waveform"
    let count = $errors + 1
    set errors = "$&count"
  end
  if edges ge 0 & edges < 2
    let skip_ns = tskip * 1e9
    echo "divider_ratio: M = $m: FB rises $&edges times after $&skip_ns ns, too few for a ratio"
    let count = $errors + 1
    set errors = "$&count"
  end
  if edges ge 2
    let first = vecmin(t * edge + (1 - edge))
    let final = vecmax(t * edge)
    let cedges = -1
    let chigh = v(ck)[1,$&last] gt half
    let cbefore = v(ck)[0,$&last - 1] gt half
    let cedge = chigh * (1 - cbefore) * (t ge first) * (t le final)
    let cedges = mean(cedge) * length(cedge)
    if cedges < 0
      echo "divider_ratio: M = $m: the run has no CK waveform"
    end
    if cedges ge 0 & cedges < 2
      echo "divider_ratio: M = $m: CK rises $&cedges times between the first and last FB edge, too few for a ratio"
    end
    if cedges < 2
      let count = $errors + 1
      set errors = "$&count"
    else
      let cfirst = vecmin(t * cedge + (1 - cedge))
      let cfinal = vecmax(t * cedge)
      let ratio = ((final - first) / (edges - 1)) / ((cfinal - cfirst) / (cedges - 1))
      let count = $errors + (abs(ratio - 2 * $m) gt 0.01)
      set errors = "$&count"
      echo "n_m$m = $&ratio"
    end
  end
  destroy all
end
echo "ratio_errors = $errors"
.endc
