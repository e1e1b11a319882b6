* lento_peak stability bench
.include top_wires.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

* blocks as in lento_peak, with inn apart from out
Xref vdd 0 en low_power vraw ibias reference
Xfilter vraw vfilt 0 noise_filter
Xbuf vdd 0 en low_power vfilt inn vout ibias buffer
Cwire_vfilt vfilt 0 30f
Cwire_ibias ibias 0 30f
Cwire_vout vout 0 50f
Cload vout 0 10p

* break the loop
* The inductor closes the loop at DC and opens it for AC, and the test signal
* enters at inn through the capacitor.
Lbreak vout inn 1G
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

.control
op
let core = v(xref.pmirror)-v(xref.xcore_rbottom_0)

* An operating point of a self-biased core can land at zero current, so nothing
* is measured unless the core conducts.
if core > 0.01
  let pair_vds = min(v(xbuf.mirror)-v(xbuf.tail), v(xbuf.drive)-v(xbuf.tail))
  echo "pair_vds_v = $&pair_vds"

  ac dec 50 10 1G
  let loop = -v(vout)/v(inn)
  let loop_re = real(loop)
  let loop_im = imag(loop)

  * write the loop gain for the phase margin
  set wr_singlescale
  set wr_vecnames
  wrdata loop.dat loop_re loop_im
else
  echo "core does not conduct: drop across R is $&core V"
end
.endc
.end
