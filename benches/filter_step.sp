* filter step response
.include ../cells/noise_filter.spice
.include ../cells/buffer.spice

.param low_power=0

* supply ramp and controls
VDD vdd 0 pwl(0 0 10u {vdd})
VLP low_power_source 0 {low_power*vdd}
RLP low_power_source low_power 1k
REN vdd en 1k

* PTAT bias at the core's nominal current
BIB vdd ibias I={(8u*(1-low_power)+1u*low_power)*(temper+273.15)/300.15}

* step vraw by 20 mV once the buffer has settled
VRAW vraw 0 pwl(0 0.50 1m 0.50 1.0001m 0.52)
XF vraw vfilt 0 noise_filter

* load vfilt with the buffer as a unity-gain follower into 10 pF
XBUF vdd 0 en low_power vfilt out out ibias buffer
CL out 0 10p

.control
tran 1u 2.5m 0 2u

* time from the step to 63 % of it on vfilt
meas tran vfilt_before find v(vfilt) at=0.999m
meas tran vfilt_after find v(vfilt) at=2.499m
let target = vfilt_before + 0.632*(vfilt_after - vfilt_before)
meas tran t63 when v(vfilt)=$&target td=1m rise=1
let tau_ms = (t63 - 1m)*1e3
echo "tau_ms = $&tau_ms"
let step_mv = (vfilt_after - vfilt_before)*1e3
echo "step_mv = $&step_mv"
meas tran out_before find v(out) at=0.999m
echo "out_before_v = $&out_before"
.endc

.end
