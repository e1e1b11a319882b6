* lento_peak mismatch bench
.include top_wires.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
op

* An operating point of a self-biased core can land at zero current, so print
* nothing unless the core conducts.
let core = v(xdut.xref.pmirror)-v(xdut.xref.xcore_rbottom_0)
if core > 0.01
  echo "vout_v = $&v(vout)"
else
  echo "core does not conduct: drop across R is $&core V"
end
.endc
.end
