* macro settle bench
.include ../cells/lento_peak.spice

* supply ramp, 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* pins through their source resistance
Vrange range_source 0 pwl(0 0 10u {low_power*vdd})
Rrange range_source low_power 10k
Ren vdd en 10k

* the whole macro into the output load
Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
tran 2u 2m 0 5u

* read vout at the end of the run
meas tran vout_end find v(vout) at=2m
echo "vout_v = $&vout_end"
.endc
.end
