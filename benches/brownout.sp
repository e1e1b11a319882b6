* lento_peak brown-out bench
.include top_wires.spice

* supply ramp of 10 us, then dips to 0.8 V at 2.5 ms and to 0.45 V at 5 ms
* Each dip falls in 5 us, stays 100 us and returns in 5 us.
Vsupply supply 0 pwl(0 0 10u {vdd} 2.5m {vdd} 2.505m 0.8 2.605m 0.8 2.61m {vdd}
+ 5m {vdd} 5.005m 0.45 5.105m 0.45 5.11m {vdd})
Rsupply supply vdd 1

* pins tied to the supply
Erange range_source 0 supply 0 {low_power}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout)
tran 2u 7.5m 0 5u

* write the output for both dips
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vout)
.endc
.end
