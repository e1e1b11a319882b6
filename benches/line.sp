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
save v(vout) v(vdd) v(xdut.vraw) v(xdut.xref.pmirror) v(xdut.xref.xcore_rbottom_0)
dc vsupply 1.08 1.32 0.01

* An operating point of a self-biased core can land at zero current, so the sweep is written
* only when the core conducts at every supply. Without the file the post step prints nothing.
let core = v(xdut.xref.pmirror)-v(xdut.xref.xcore_rbottom_0)
let weakest = vecmin(core)
if weakest > 0.01
  let vraw = v(xdut.vraw)
  set wr_singlescale
  set wr_vecnames
  wrdata line.dat v(vdd) v(vout) vraw
  echo "supply sweep written"
else
  echo "core does not conduct: least drop across R is $&weakest V"
end
.endc
.end
