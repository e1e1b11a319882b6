* lento_peak psrr bench
.include ../cells/lento_peak.spice

Vsupply supply 0 {vdd} ac 1
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
ac dec 20 100 10meg
meas ac gain_db find vdb(vout) at=100k
let psrr = -gain_db
echo "psrr_db = $&psrr"
.endc
.end
