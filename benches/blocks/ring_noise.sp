* ring drain noise of the last stage at the switching point
.include ring_switching.inc

* All three stage nodes are held at their switching-point voltages, so the current into the
* output's holding source is the last stage's own drain noise. It is read through a bench
* source of 1 ohm.
vhold_n1 xring.n1 0 {n1_level}
vhold_n2 xring.n2 0 {n2_level}
vhold ring_out 0 {out_level}
h_sense_bench sense 0 vhold 1

* gain reference of .noise, connected to nothing else
v_noise_reference noise_reference 0 dc 0 ac 1
r_noise_reference noise_reference 0 1e3

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* noise on the grid of the other noise decks, without KLU
set wr_singlescale
noise v(sense) v_noise_reference dec 5 1e3 1e9
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata $waves density
.endc
