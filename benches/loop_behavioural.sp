* Behavioural loop at N = 20 (XSPICE blocks, ideal pump): settles the loop values, not part of the IP
.include ../spice/constants.spice
.param kv=1.5e9
.param icp={2*3.14159265*fc_target*(1+c2_filter/c1_filter)*20/(r_filter*kv)}

* reference, 2 ns ahead of the divider's first edge
aref ref_control ref reference
.model reference d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=36
+ rise_delay=1e-12 fall_delay=1e-12)
vref_control ref_control 0 0.5

* oscillator, 1.0 GHz at 0.95 V and kv per volt
avco vctrl clock oscillator
.model oscillator d_osc(cntl_array=[0.45 1.45] freq_array=[0.25e9 1.75e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adivider clock fb divider
.model divider d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* detector with a 150 ps reset delay
aone one pullup
.model pullup d_pullup
aup one ref null reset up up_b flop
adn one fb null reset dn dn_b flop
.model flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=20e-12 fall_delay=20e-12)
areset [up dn] reset and2
.model and2 d_and(rise_delay=150e-12 fall_delay=50e-12)
abridge [up dn ref fb clock] [up_a dn_a ref_a fb_a clock_a] bridge
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump and filter
bpump 0 vctrl i=icp*(v(up_a)-v(dn_a))
rfilter vctrl vc1 {r_filter}
c1 vc1 0 {c1_filter}
c2 vctrl 0 {c2_filter}

* 20 mV above the lock voltage
.ic v(vctrl)=0.97 v(vc1)=0.97
.tran 20p 5u
.control
set num_threads=1
run
wrdata ../build/loop_behavioural.txt v(ref_a) v(fb_a) v(clock_a)
.endc
.end
