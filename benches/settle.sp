* lento_peak settle bench
.include top_wires.spice

* supply ramp, 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* pins through their source resistance
Vrange range_source 0 pwl(0 0 10u {low_power*vdd})
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout) v(vdd) i(vsupply) v(xdut.xref.xstart_sense)
tran 2u 4m 0 5u

* read the end of the record
meas tran vout_end find v(vout) at=3.99m
meas tran supply_avg avg i(vsupply) from=3.5m to=4m
meas tran sense_end find v(xdut.xref.xstart_sense) at=3.99m
meas tran vdd_end find v(vdd) at=3.99m
meas tran vout_peak max v(vout)
let idd = -supply_avg*1e6
let injector = vdd_end-sense_end
echo "vout_v = $&vout_end"
echo "idd_ua = $&idd"
echo "injector_vsg_v = $&injector"
echo "vout_peak_v = $&vout_peak"

* write the output for the settling time
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vout)
.endc
.end
