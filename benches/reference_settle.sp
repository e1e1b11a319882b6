* reference settle bench
.include ../cells/noise_filter.spice
.include ../cells/buffer.spice
.include top_wires.spice

* supply ramp, 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* pins through their source resistance
Vrange range_source 0 pwl(0 0 10u {low_power*vdd})
Rrange range_source low_power 10k
Ren vdd en 10k

* reference loaded by the noise filter and the buffer's bias input
Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(xdut.vraw)
tran 2u 2m 0 5u

* read vraw once settled
meas tran vraw_end find v(xdut.vraw) at=1.99m
echo "vraw_v = $&vraw_end"
.endc
.end
