* Ring load, loop gain, phase margin and closed-loop response of the regulator AC bench

.control
set num_threads=1

* ring load: average VREG current of the running ring over whole cycles
* EN rises at 2 ns, and the regulator has settled well before 100 ns.
tran 20p 200n 0 20p
meas tran ta when v(ring_out)=0.5 rise=1 td=100n
meas tran tp when v(ring_out)=0.5 rise=2 td=100n
let cycles = floor((195n - ta) / (tp - ta))
meas tran tb when v(ring_out)=0.5 rise=$&cycles td=100n
meas tran ring_current avg i(vring_meter) from=ta to=tb
meas tran ring_vreg avg v(vreg_on) from=ta to=tb
let ring_load = ring_vreg / ring_current
let ring_current_ma = ring_current * 1e3
let ring_load_ohm = ring_load
let ring_mhz = (cycles - 1) / (tb - ta) / 1e6
echo "ring_current_ma = $&ring_current_ma"
echo "ring_load_ohm = $&ring_load_ohm"
echo "ring_mhz = $&ring_mhz"

* The AC runs start from EN low, so the ring is stopped and adds its own supply
* capacitance, and rring draws the running ring's average current.
alter rring resistance = $&ring_load

* forward gain: current into FB, VCTRL held
alter ifb_on acmag=1
alter ifb_off acmag=1
alter ifb_pre acmag=1
ac dec 40 1e3 3e9
let fwd_on = -v(vreg_on)/v(xldo_on.fb)
let fwd_off = -v(vreg_off)/v(xldo_off.fb)
let fwd_pre = -v(vreg_pre)/v(xldo_pre.fb)

* feedback divider with the gate load of the pair: current into VREG
alter ifb_on acmag=0
alter ifb_off acmag=0
alter ifb_pre acmag=0
alter ireg_on acmag=1
alter ireg_off acmag=1
alter ireg_pre acmag=1
ac dec 40 1e3 3e9
let loop_on = ac1.fwd_on * v(xldo_on.fb)/v(vreg_on)
let loop_off = ac1.fwd_off * v(xldo_off.fb)/v(vreg_off)
let loop_pre = ac1.fwd_pre * v(xldo_pre.fb)/v(vreg_pre)
let ring_cap = imag(i(vring_meter)/v(vreg_on)) / (2*PI*frequency)
meas ac ring_cap_f find ring_cap at=1e7
let ring_cap_pf = ring_cap_f * 1e12
echo "ring_cap_pf = $&ring_cap_pf"

* phase margin at the last unity crossing of the loop gain
let loop_on_db = db(loop_on)
let loop_off_db = db(loop_off)
let loop_pre_db = db(loop_pre)
let loop_on_deg = 180/PI*cph(loop_on)
let loop_off_deg = 180/PI*cph(loop_off)
let loop_pre_deg = 180/PI*cph(loop_pre)
meas ac fc_on when loop_on_db=0 fall=last
meas ac fc_off when loop_off_db=0 fall=last
meas ac fc_pre when loop_pre_db=0 fall=last
meas ac phase_on find loop_on_deg at=fc_on
meas ac phase_off find loop_off_deg at=fc_off
meas ac phase_pre find loop_pre_deg at=fc_pre
meas ac loop_on_dc find loop_on_db at=1e3
meas ac loop_off_dc find loop_off_db at=1e3
let pm_on_deg = 180 + phase_on
let pm_off_deg = 180 + phase_off
let pm_pre_deg = 180 + phase_pre
let fc_on_mhz = fc_on / 1e6
let fc_off_mhz = fc_off / 1e6
let fc_pre_mhz = fc_pre / 1e6
echo "pm_on_deg = $&pm_on_deg"
echo "pm_off_deg = $&pm_off_deg"
echo "pm_pre_deg = $&pm_pre_deg"
echo "fc_on_mhz = $&fc_on_mhz"
echo "fc_off_mhz = $&fc_off_mhz"
echo "fc_pre_mhz = $&fc_pre_mhz"
echo "loop_dc_on_db = $&loop_on_dc"
echo "loop_dc_off_db = $&loop_off_dc"

* closed loop: VCTRL to VREG
alter ireg_on acmag=0
alter ireg_off acmag=0
alter ireg_pre acmag=0
alter vctrl_on acmag=1
alter vctrl_off acmag=1
alter vctrl_pre acmag=1
ac dec 40 1e3 3e9
let gain_on = v(vreg_on)/v(vctrl_on)
let gain_off = v(vreg_off)/v(vctrl_off)
let gain_pre = v(vreg_pre)/v(vctrl_pre)
let gain_on_db = db(gain_on)
let gain_off_db = db(gain_off)
let gain_pre_db = db(gain_pre)
let gain_on_deg = 180/PI*cph(gain_on)
meas ac gain_on_dc find gain_on_db at=1e3
meas ac gain_off_dc find gain_off_db at=1e3
meas ac gain_pre_dc find gain_pre_db at=1e3
meas ac gain_on_max max gain_on_db
meas ac gain_off_max max gain_off_db
meas ac gain_pre_max max gain_pre_db
let peak_on_db = gain_on_max - gain_on_dc
let peak_off_db = gain_off_max - gain_off_dc
let peak_pre_db = gain_pre_max - gain_pre_dc
echo "peak_on_db = $&peak_on_db"
echo "peak_off_db = $&peak_off_db"
echo "peak_pre_db = $&peak_pre_db"
meas ac phase_at find gain_on_deg at=3.25e6
meas ac phase_dc find gain_on_deg at=1e3
let phase_3m25_deg = phase_at - phase_dc
echo "phase_3m25_deg = $&phase_3m25_deg"
let corner_on = gain_on_dc - 3
let corner_off = gain_off_dc - 3
meas ac bw_on when gain_on_db=corner_on fall=last
meas ac bw_off when gain_off_db=corner_off fall=last
let bw_on_mhz = bw_on / 1e6
let bw_off_mhz = bw_off / 1e6
echo "bw_on_mhz = $&bw_on_mhz"
echo "bw_off_mhz = $&bw_off_mhz"
let gain_dc = 10^(gain_on_dc/20)
echo "gain_dc = $&gain_dc"
.endc
