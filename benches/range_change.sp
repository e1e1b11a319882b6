* lento_peak range change bench
.include top_wires.spice

* supply ramp, 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* range pin low, raised at 2.5 ms (idle) and lowered at 4 ms (wake), 100 ns edges
Vrange range_source 0 pwl(0 0 2.5m 0 2.5001m {vdd} 4m {vdd} 4.0001m 0)
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout) v(vdd) v(xdut.xbuf.hold) v(xdut.xref.xstart_sense) i(v.xdut.vibias)
tran 0.5u 5.5m 0 1u

* write the record only for a run that reached its end
* A stop on a too small time step leaves a short record, which must not be judged as a change.
let finish = time[length(time)-1]
if finish > 5.499e-3
  let hold = v(xdut.xbuf.hold)
  let injector = v(vdd)-v(xdut.xref.xstart_sense)
  let ibias = i(v.xdut.vibias)
  set wr_singlescale
  set wr_vecnames
  wrdata range.dat v(vout) hold injector ibias
  echo "range record written"
else
  echo "transient stopped at $&finish s"
end
.endc
.end
