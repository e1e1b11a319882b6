* lento_peak switches bench
.include ../cells/lento_peak.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
op
let worst = 0
let weakest = 1

* compare each string switch with its string, slice by slice
foreach slice 0 1 2 3 4 5 6 7
  let string = v(xdut.xref.pmirror)-v(xdut.xref.xcore_rbottom_$slice)
  let switch = v(xdut.xref.xcore_rbottom_$slice)-v(xdut.xref.pgate)
  let weakest = min(weakest, string)
  let worst = max(worst, 100*switch/string)
  let string = v(xdut.xref.xleg_top_$slice)-v(xdut.xref.xleg_r1bottom_$slice)
  let switch = v(xdut.xref.xleg_r1bottom_$slice)-v(xdut.xref.xleg_diode_$slice)
  let weakest = min(weakest, string)
  let worst = max(worst, 100*switch/string)
end

* A string under 1 mV carries no current worth judging, so print no figure.
if weakest > 1m
  echo "ron_pct = $&worst"
else
  echo "a string carries only $&weakest V"
end
.endc
.end
