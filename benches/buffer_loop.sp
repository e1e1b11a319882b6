* buffer loop gain
.include ../cells/buffer.spice

.param low_power=0
.param vin=0.55

* drive supply and controls
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VLP low_power_source 0 {low_power*vdd}
RLP low_power_source low_power 1k
REN vdd en 1k

* feed the PTAT bias current
* The transient starts it 30 us after the supply has settled, later than the reference
* does at any corner, to show that the output stage stays off without it.
VBIAS bias_on 0 dc 1 pwl(0 0 40u 0 41u 1)
BIB vdd ibias I={(8u*(1-low_power)+1u*low_power)*(temper+273.15)/300.15}*v(bias_on)

* filter the reference input
VIN vin_source 0 {vin}
XRF vin_source inp 0 rhigh w=1e-6 l=1353e-6 b=0 m=1
XCF inp 0 cap_cmim w=182.6e-6 l=182.6e-6 m=1

* load the buffer with 10 pF
XBUF vdd 0 en low_power inp inn out ibias buffer
CL out 0 10p

* break the loop
* The inductor holds the loop closed at DC and opens it for AC. The test signal
* enters at inn through the 1 F capacitor.
LBREAK out inn 1G
CINJECT inn inject 1
VINJECT inject 0 dc 0 ac 1

.control
echo "operating point"
op
let pair_vds = min(v(xbuf.mirror)-v(xbuf.tail), v(xbuf.drive)-v(xbuf.tail))
echo "pair_vds_v = $&pair_vds"
let hold = v(xbuf.hold)
echo "hold_v = $&hold"

echo "loop gain sweep"
ac dec 50 10 1G
let T = -v(out)/v(inn)
let loop_mag = mag(T)
meas ac ugf_hz when loop_mag=1 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"

* read the margins from the continuous phase
let loop_phase = 180/pi*cph(T)
let loop_db = db(T)
meas ac phase_ugf find loop_phase at=ugf_hz
let phase_margin = 180+phase_ugf
echo "phase_margin_deg = $&phase_margin"
meas ac phase_180_hz when loop_phase=-180 cross=1
meas ac loop_db_180 find loop_db at=phase_180_hz
let gain_margin = -loop_db_180
echo "gain_margin_db = $&gain_margin"

* write loop gain
set wr_singlescale
set wr_vecnames
let loop_re = real(T)
let loop_im = imag(T)
wrdata loop.dat loop_re loop_im
echo "loop gain written to loop.dat"

echo "power-up with late bias"
alter lbreak = 1e-9
alter cinject = 1e-15
tran 0.1u 200u
meas tran out_before find v(out) at=39u
meas tran out_peak max v(out)
meas tran out_end find v(out) at=199u
echo "out_before_bias_v = $&out_before"
echo "out_peak_v = $&out_peak"
echo "out_end_v = $&out_end"
.endc

.end
