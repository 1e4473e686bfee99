* bias start-up from power-down

* the bias alone behind the top file's supply, every output loaded, PD high for 100 ns and then
* released
rsupply supply vdd 0.5
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_source pd 50
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

.control
set num_threads=1

* from the initial conditions, as the core starts it
tran 1n 1.1u 0 1n uic

* bias nodes at the end
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let last = v(xbias.$node)[length(time)-1]
  echo "$node = $&last"
end
.endc
