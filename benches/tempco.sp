* lento_peak tempco bench
.include top_wires.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
dc temp -40 105 5

* headroom of M1, in thermal voltages
let kelvin = "temp-sweep"+273.15
let thermal = 8.617333e-5*kelvin
let vsd_vt = (v(vdd)-v(xdut.xref.xcore_drain1_0))/thermal
let vsd_vt_min = vecmin(vsd_vt)
echo "vsd_vt_min = $&vsd_vt_min"

* leg diode and injector drive
let diode_vgs_min = vecmin(v(xdut.xref.xleg_diode_0))
let injector = v(vdd)-v(xdut.xref.xstart_sense)
let injector_vsg_max = vecmax(injector)
echo "diode_vgs_min = $&diode_vgs_min"
echo "injector_vsg_max_v = $&injector_vsg_max"

* write the output for the box tempco
set wr_singlescale
set wr_vecnames
wrdata tempco.dat v(vout)
.endc
.end
