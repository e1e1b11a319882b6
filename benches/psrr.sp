* lento_peak psrr bench
.include top_wires.spice

Vsupply supply 0 {vdd} ac 1
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
op
let core = v(xdut.xref.pmirror)-v(xdut.xref.xcore_rbottom_0)

* An operating point of a self-biased core can land at zero current, so nothing
* is measured unless the core conducts.
if core > 0.01
  ac dec 20 1 10meg
  meas ac gain_db find vdb(vout) at=100k
  let psrr = -gain_db
  echo "psrr_db = $&psrr"

  * rejection below the filter's pole, where line regulation sets it
  meas ac gain_low_db find vdb(vout) at=10
  let psrr_low = -gain_low_db
  echo "psrr_10hz_db = $&psrr_low"

  * write the supply-to-output response in dB
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.dat vdb(vout)
else
  echo "core does not conduct: drop across R is $&core V"
end
.endc
.end
