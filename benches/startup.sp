* lento_peak startup bench
.include top_wires.spice

* 1 ms supply ramp, then en low from 3 to 4 ms
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply vdd 1
Vrange range_source 0 pwl(0 0 1m {low_power*vdd})
Rrange range_source low_power 10k
Ven en_source 0 pwl(0 0 1m {vdd} 3m {vdd} 3.001m 0 4m 0 4.001m {vdd})
Ren en_source en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout)
tran 2u 7m 0 5u
meas tran vout_enabled find v(vout) at=2.99m
meas tran vout_disabled find v(vout) at=3.99m
echo "vout before en falls: $&vout_enabled V, with en low: $&vout_disabled V"

* peak of vout above its final value, during and after the ramp
meas tran vout_ramp_peak max v(vout) from=0 to=2.99m
let ramp_overshoot = 1e3*(vout_ramp_peak-vout_enabled)
echo "ramp_overshoot_mv = $&ramp_overshoot"

* write the output for both settling times
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout)
.endc
.end
