* Loop settling run, N = @RATIO@: transistor bias, PFD, pump, filter and preset, behavioural oscillator and divider
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fb_stage.inc

* supply and reference: REF with 100 ps ramps (80 ps from 10 to 90%) behind 50 ohm, as in the
* transistor deck
rsup vsrc vdd 0.5
vsup vsrc 0 @VDD@
vref refsrc refextra pulse(0 @VDD@ @REF_DELAY@ 100p 100p @REF_HIGH@ @REF_PERIOD@)
vref_first refextra 0 pwl(@REF_FIRST@)
rref refsrc ref 50

* sequencer outputs: bias released, preset on its tap until the loop closes at a reference edge
vpd pdsrc 0 pwl(0 @VDD@ 50n @VDD@ 50.1n 0)
rpd pdsrc pd 50
vpreset presetsrc 0 pwl(0 @PRESET@ @T_CLOSE@ @PRESET@ @T_CLOSE_END@ 0)
rpreset presetsrc preset_en 50
vcpen cpensrc 0 pwl(0 0 @T_CLOSE@ 0 @T_CLOSE_END@ @VDD@)
rcpen cpensrc cpen 50

* blocks on transistors, wired as in pll_core
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn cpen @CODE_BITS@ ib_cp vctrl cp
xlpf vctrl vc1 0 lpf
xpreset vdd 0 ib_pre @TAP_BITS@ 0 0 preset_en vctrl vc1 preset
cw_vctrl vctrl 0 5f
cw_ref ref 0 6f

* bias loads: the input diodes of the regulator and the level shifter, which run behaviourally
xldo_input ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=2
xlvshift_input ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
* the regulator's input as vctrl sees it: overlap of its W 20 input device and 3 fF of wire (the
* tail follows the gate-source part)
cbehavioural_ldo_input vctrl 0 20f

* Behavioural oscillator. The regulator is its fitted response to vctrl, taken about the start
* voltage so that its states start settled. Until the loop closes the ring is held at the lock
* voltage's frequency, so that the phase error at closing is the one set by the reference delay.
abehavioural_regulator vctrl regulated regulator_behavioural
.model regulator_behavioural s_xfer(in_offset=@V_START_NEG@ gain=1 num_coeff=[@REG_NUM@]
+ den_coeff=[@REG_DEN@] denormalized_freq=@REG_SCALE@)
rbehavioural_regulated regulated 0 1meg
vbehavioural_run run 0 pwl(0 0 @T_CLOSE@ 0 @T_CLOSE_END@ 1)
bbehavioural_control control 0 v = @V_LOCK@ + v(run) * (@V_START@ + v(regulated) - @V_LOCK@)
abehavioural_ring control ring_clock ring_behavioural
.model ring_behavioural d_osc(cntl_array=[@CONTROL_ARRAY@]
+ freq_array=[@FREQ_ARRAY@]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* Behavioural divider with the measured latency, high for one counter clock as divcnt is. Its
* edges drive a copy of divcnt's output stage, which gives FB the divider's own edge and load and
* adds its delay (about 0.25 ns at tt) to the latency.
abehavioural_divider ring_clock fb_digital divider_behavioural
.model divider_behavioural d_fdiv(div_factor=@RATIO@ high_cycles=@HIGH_CYCLES@ i_count=0
+ rise_delay=@LATENCY@ fall_delay=@LATENCY@)
abehavioural_bridge [fb_digital] [fbsrc] bridge_behavioural
.model bridge_behavioural dac_bridge(out_low=0 out_high=@VDD@ t_rise=100p t_fall=100p)
rbehavioural_fb fbsrc tc 50
xfb vdd 0 tc fb fbl fb_stage

.ic v(vctrl)=@V_START@ v(vc1)=@V_START@
* the dynamic PFD's precharge nodes start high, as after a reset
.ic v(xpfd.upb)=@VDD@ v(xpfd.dnb)=@VDD@
.save v(ref) v(fb) v(vctrl) v(vc1)
.tran 1p @T_STOP@ 0 400p uic
.control
set num_threads=1
run
wrdata @WAVES@ v(ref) v(fb) v(vctrl) v(vc1)
rusage time totiter traniter
print length(time)
.endc
.end
