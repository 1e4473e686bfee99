* ldo_ac: regulator loop gain and VCTRL to VREG response, ring running and ring off

.param vmid=0.95 band=3

* Each regulator has its own supply and bias, so the three small-signal runs do not couple.

* ring running: bias, regulator, ring and level shifter, band 3 at V_MID
vsupply_on supply_on 0 {vdd}
rsupply_on supply_on vdd_on 0.5
xbias_on vdd_on 0 0 ib_cp_on ib_ldo_on ib_pre_on ib_ls_on bias
xcp_load_on ib_cp_on ib_cp_on vdd_on vdd_on sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load_on ib_pre_on ib_pre_on vdd_on vdd_on sky130_fd_pr__pfet_01v8 w=1 l=1
vpre_on pre_on_source 0 0
rpre_on pre_on_source pre_on 50
ven en_source 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_source en 50
vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
rband0 band0_source band0 50
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_source band1 50
vband2 band2_source 0 {vdd*floor(band/4)}
rband2 band2_source band2 50
vctrl_on ctrl_on_source 0 dc {vmid} ac 0
rctrl_on ctrl_on_source vctrl_on 1k
xldo_on vdd_on 0 vctrl_on ib_ldo_on 0 pre_on vreg_on ldo
vring_meter vreg_on vreg_ring 0
xring vreg_ring 0 vdd_on en band0 band1 band2 ring_out ring
xlvshift vdd_on vreg_ring 0 ib_ls_on 0 ring_out clk lvshift
cload clk 0 25f
rring vreg_on 0 1e9
ifb_on 0 xldo_on.fb dc 0 ac 0
ireg_on 0 vreg_on dc 0 ac 0

* ring off, PRE low: only the regulator's own load
vsupply_off supply_off 0 {vdd}
rsupply_off supply_off vdd_off 0.5
xbias_off vdd_off 0 0 ib_cp_off ib_ldo_off ib_pre_off ib_ls_off bias
xcp_load_off ib_cp_off ib_cp_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load_off ib_pre_off ib_pre_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=1 l=1
xls_load_off ib_ls_off ib_ls_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=1 l=1
vpre_off pre_off_source 0 0
rpre_off pre_off_source pre_off 50
vctrl_off ctrl_off_source 0 dc {vmid} ac 0
rctrl_off ctrl_off_source vctrl_off 1k
xldo_off vdd_off 0 vctrl_off ib_ldo_off 0 pre_off vreg_off ldo
ifb_off 0 xldo_off.fb dc 0 ac 0
ireg_off 0 vreg_off dc 0 ac 0

* ring off, PRE high: the precharge state
vsupply_pre supply_pre 0 {vdd}
rsupply_pre supply_pre vdd_pre 0.5
xbias_pre vdd_pre 0 0 ib_cp_pre ib_ldo_pre ib_pre_pre ib_ls_pre bias
xcp_load_pre ib_cp_pre ib_cp_pre vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load_pre ib_pre_pre ib_pre_pre vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=1
xls_load_pre ib_ls_pre ib_ls_pre vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=1
vpre_pre pre_pre_source 0 {vdd}
rpre_pre pre_pre_source pre_pre 50
vctrl_pre ctrl_pre_source 0 dc {vmid} ac 0
rctrl_pre ctrl_pre_source vctrl_pre 1k
xldo_pre vdd_pre 0 vctrl_pre ib_ldo_pre 0 pre_pre vreg_pre ldo
ifb_pre 0 xldo_pre.fb dc 0 ac 0
ireg_pre 0 vreg_pre dc 0 ac 0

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

.end
