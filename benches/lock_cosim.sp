* Lock detector co-simulation: the lines that follow the loop's settling deck up to its .save
* The edge counter and lock detector run in Icarus through d_cosim, on the logic's copy of FB.
* Their reset is released a few reference cycles in, long before closing, so that the counter's
* pipeline holds real counts when the detector is enabled.
vcosim_reset cosim_reset 0 pwl(0 0 @T_RESET@ 0 @T_RESET_END@ @VDD@)
vcosim_enable cosim_enable 0 pwl(0 0 @T_CLOSE@ 0 @T_CLOSE_END@ @VDD@)
acosim_inputs [ref fbl cosim_reset cosim_enable] [rtl_ref rtl_fb rtl_reset rtl_enable] cosim_adc
.model cosim_adc adc_bridge(in_low=@HALF_VDD@ in_high=@HALF_VDD@)
acosim_rtl [rtl_ref rtl_fb rtl_reset rtl_enable] [rtl_locked rtl_lost] cosim_rtl
.model cosim_rtl d_cosim simulation="ivlng" sim_args=["@IMAGE@"]
acosim_outputs [rtl_locked rtl_lost] [locked lost] cosim_dac
.model cosim_dac dac_bridge(out_low=0 out_high=@VDD@ t_rise=100p t_fall=100p)
rcosim_locked locked 0 1meg
rcosim_lost lost 0 1meg

.save v(ref) v(fb) v(vctrl) v(vc1) v(locked) v(lost)
@TRAN@
.control
set num_threads=1
run
wrdata @WAVES@ v(ref) v(fb) v(vctrl) v(vc1)
set wr_singlescale
wrdata @LOCK_WAVES@ v(ref) v(fb) v(locked) v(lost)
rusage time totiter traniter
print length(time)
.endc
.end
