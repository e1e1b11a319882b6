* lento_peak switches bench
.include top_wires.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

* buffer's Rz2 switch: 1 uA through Rz2 and its switch, returned to the output
* Rz2 carries no DC current in use. A second circuit held in the low-power range, where the
* switch is off, gives Rz2 alone.
Itest vout xdut.xbuf.lower dc 1u
Xalone vdd 0 en vdd vout_alone lento_peak
Cload_alone vout_alone 0 10p
Itest_alone vout_alone xalone.xbuf.lower dc 1u

.control
op
let worst = 0
let weakest = 1

* compare each switch with its string, slice by slice
* A core slice has a tap at each end of its R string, onto pmirror and pgate. The R1 string has
* no switch, since its cascode stops the leg, but a string that carries nothing still voids the run.
foreach slice 0 1 2 3 4 5 6 7
  let string = v(xdut.xref.xcore_drain1_$slice)-v(xdut.xref.xcore_rbottom_$slice)
  let switch = abs(v(xdut.xref.xcore_rbottom_$slice)-v(xdut.xref.pgate))
  let weakest = min(weakest, string)
  let worst = max(worst, 100*switch/string)
  let switch = abs(v(xdut.xref.xcore_drain1_$slice)-v(xdut.xref.pmirror))
  let worst = max(worst, 100*switch/string)
  let string = v(xdut.xref.xleg_top_$slice)-v(xdut.xref.xleg_diode_$slice)
  let weakest = min(weakest, string)
end

* compare the Rz2 switch with Rz2
let parallel = (v(xdut.xbuf.lower)-v(vout))/1u
let segment = (v(xalone.xbuf.lower)-v(vout_alone))/1u
let rz2_switch = 1/(1/parallel-1/segment)
let rz2_share = 100*rz2_switch/segment
echo "rz2_switch_ohm = $&rz2_switch"
echo "rz2_switch_pct = $&rz2_share"
let worst = max(worst, rz2_share)

* A string under 1 mV carries no current worth judging, so print no figure.
if weakest > 1m
  echo "ron_pct = $&worst"
else
  echo "a string carries only $&weakest V"
end
.endc
.end
