* bias operating point from its start-up

* the bias alone, every output loaded
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

.control
set num_threads=1

* DC point from the nodeset at the end of the start-up
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let settled = v(xbias.$node)
  echo "$node = $&settled"
end
echo "vdd = $&v(vdd)"
.endc
