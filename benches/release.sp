* lento_peak release supply bench
.include ../cells/lento_peak.spice

* supply ramp of 2 ms, slow enough that vout follows the control's release
Vsupply supply 0 pwl(0 0 2m {vdd})
Rsupply supply vdd 1

* pins tied to the supply
Erange range_source 0 supply 0 {low_power}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout) v(vdd)
tran 2u 4m 0 5u

* supply at which vout first comes within 1 % of its final value
meas tran vout_end find v(vout) at=3.99m
let level = 0.99*vout_end
meas tran release_s when v(vout)=$&level cross=1
meas tran release_v find v(vdd) at=release_s
meas tran vout_peak max v(vout)
let peak_mv = 1e3*(vout_peak-vout_end)
echo "release_v = $&release_v"
echo "release_peak_mv = $&peak_mv"
.endc
.end
