* filter resistor noise, both ends held

* filter, current read through a bench source of 1 ohm
vhold_c1 vc1 0 {v_mid}
vhold vctrl 0 {v_mid}
xlpf vctrl vc1 0 lpf
h_sense_bench sense 0 vhold 1

* gain reference of .noise, connected to nothing else
v_noise_reference noise_reference 0 dc 0 ac 1
r_noise_reference noise_reference 0 1e3

.control
set num_threads=1

* noise on the grid of the other noise decks, without KLU
set wr_singlescale
noise v(sense) v_noise_reference dec 5 1e3 1e9
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata $waves density
.endc
