* lento_peak range change bench
.include top_wires.spice

* supply ramp, 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* range pin low, raised at 2.5 ms (idle) and lowered at 4 ms (wake), 100 ns edges
Vrange range_source 0 pwl(0 0 2.5m 0 2.5001m {vdd} 4m {vdd} 4.0001m 0)
Rrange range_source low_power 10k
Ren vdd en 10k

* blocks as in lento_peak, with the bias current read on its way to the buffer
* The 0 V source only reads the current of ibias.
Xref vdd 0 en low_power vraw ibias_core reference
Vibias ibias_core ibias 0
Xfilter vraw vfilt 0 noise_filter
Xbuf vdd 0 en low_power vfilt vout vout ibias buffer
Cwire_vfilt vfilt 0 30f
Cwire_ibias ibias 0 30f
Cwire_vout vout 0 50f
Cload vout 0 10p

.control
save v(vout) v(vdd) v(xbuf.hold) v(xref.xstart_sense) i(vibias)
tran 0.5u 5.5m 0 1u

* write the record for the edge figures
let hold = v(xbuf.hold)
let injector = v(vdd)-v(xref.xstart_sense)
let ibias = i(vibias)
set wr_singlescale
set wr_vecnames
wrdata range.dat v(vout) hold injector ibias
.endc
.end
