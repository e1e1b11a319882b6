* lento_peak line regulation bench
.include top_wires.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* range pin follows the swept supply
* A fixed source at the corner's supply would leave the pin 0.24 V under vdd at the top of
* the sweep in the low-power range, so the pin is fed from a copy of the supply.
Erange range_source 0 supply 0 {low_power}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout) v(vdd) v(xdut.xref.pmirror) v(xdut.xref.xcore_rbottom_0)
dc vsupply 1.08 1.32 0.01

* An operating point of a self-biased core can land at zero current, so nothing
* is measured unless the core conducts at every supply of the sweep.
let core = v(xdut.xref.pmirror)-v(xdut.xref.xcore_rbottom_0)
let weakest = vecmin(core)
if weakest > 0.01
  let last = length(core)-1
  let vout_low = v(vout)[0]
  let vout_high = v(vout)[last]
  let supply_change = v(vdd)[last]-v(vdd)[0]
  let vout_mean = mean(v(vout))
  let line_mv = 1e3*(vout_high-vout_low)/supply_change
  let line_pct = 100*(vout_high-vout_low)/(vout_mean*supply_change)
  echo "line_mv_per_v = $&line_mv"
  echo "line_pct_per_v = $&line_pct"
else
  echo "core does not conduct: least drop across R is $&weakest V"
end
.endc
.end
