* ring at its switching point
.include ring_switching.inc

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* stage nodes
echo "n1 = $&v(xring.n1)"
echo "n2 = $&v(xring.n2)"
echo "out = $&v(ring_out)"
.endc
