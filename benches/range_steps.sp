* lento_peak range toggle bench
.include top_wires.spice

* an integrator's steps and edges; the defaults are the sign-off's, others are run by make range-grid
.param edge=1u print=2u maximum=5u

* supply ramp, 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* range pin low, raised at 3 ms (idle) and lowered at 6 ms (wake)
Vrange range_source 0 pwl(0 0 3m 0 {3m+edge} {vdd} 6m {vdd} {6m+edge} 0)
Rrange range_source low_power 10k

* en tied to vdd as an integrator ties it
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p
.tran {print} 9m 0 {maximum}

.control
save v(vout) v(vdd) v(xdut.xbuf.hold) v(xdut.xref.xstart_sense) i(v.xdut.vibias)
run

* write the record only for a run that reached its end
* A stop on a too small time step leaves a short record, which must not be judged as a toggle.
let finish = time[length(time)-1]
if finish > 8.999e-3
  let hold = v(xdut.xbuf.hold)
  let injector = v(vdd)-v(xdut.xref.xstart_sense)
  let ibias = i(v.xdut.vibias)
  set wr_singlescale
  set wr_vecnames
  wrdata range_steps.dat v(vout) hold injector ibias
  echo "range record written"
else
  echo "transient stopped at $&finish s"
end
.endc
.end
