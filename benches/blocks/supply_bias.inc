* Supply behind 0.5 ohm, power-down held low behind 50 ohm, and the bias. The top file holds the
* supply's source, vsupply, and a deck that includes this file loads each bias output that it
* leaves unused as that output's consumer would.
rsupply supply vdd 0.5
vpd pd_source 0 0
rpd pd_source pd 50
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
