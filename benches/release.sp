* lento_peak release supply bench
.include top_wires.spice

* supply ramp of 2 ms, slow enough that the control's release shows as a supply
Vsupply supply 0 pwl(0 0 2m {vdd})
Rsupply supply vdd 1

* pins tied to the supply
Erange range_source 0 supply 0 {low_power}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout) v(vdd) v(xdut.vfilt)
tran 2u 4m 0 5u

* supply at which vout first follows vfilt within 1 % of its final value
meas tran vout_end find v(vout) at=3.99m
let lag = v(xdut.vfilt)-v(vout)-0.01*vout_end
meas tran release_at when lag=0 fall=1
meas tran supply_at find v(vdd) at=release_at
meas tran vout_top max v(vout)
let peak_mv = 1e3*(vout_top-vout_end)
echo "release_v = $&supply_at"
echo "release_peak_mv = $&peak_mv"
.endc
.end
