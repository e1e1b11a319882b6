* output buffer
.subckt buffer vdd vss en low_power inp inn out ibias

* make en_b and low_power_b locally
XMI1 en_b en vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1
XMI2 en_b en vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1
XML1 low_power_b low_power vdd vdd sg13_lv_pmos w=0.6e-6 l=10e-6 ng=1 m=1
XML2 low_power_b low_power vss vss sg13_lv_nmos w=0.3e-6 l=10e-6 ng=1 m=1

* mirror accuracy: long L holds down the DIBL error of every copy
XMBa ibias ibias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMBb ibias ibias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1

* bias filter: about 4 us with the gates of the tail and the sink, so that a step of ibias at a
* range change reaches the buffer as a ramp
XRB ibias bias vss rhigh w=1e-6 l=368e-6 b=0 m=1

* current: tail of eight units, 32 uA in the low-noise range
XMTa tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTb tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTc tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTd tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTe tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTf tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTg tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTh tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1

* noise: ten 20/4 units a side give 800 um2 against 1/f noise
* bandwidth: weak inversion, gm of the pair sets the unity-gain frequency
XM1a mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1b mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1c mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1d mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1e mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1f mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1g mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1h mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1i mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1j mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2a drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2b drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2c drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2d drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2e drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2f drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2g drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2h drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2i drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2j drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1

* offset: load at the current density of the second stage, which gives both pair
* devices the same drain voltage
XM3a mirror mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1
XM3b mirror mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1
XM4a drive mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1
XM4b drive mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1

* second pole: short L keeps the drive node light for a given gm
XM5a out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5b out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5c out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5d out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5e out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1

* current: sink of 24 units, about 100 uA in the low-noise range
XM6a out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6b out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6c out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6d out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6e out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6f out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6g out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6h out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6i out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6j out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6k out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6l out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6m out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6n out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6o out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6p out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6q out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6r out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6s out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6t out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6u out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6v out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6w out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6x out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1

* compensation: Cc of 10 pF between Rz1 and Rz2, as two plates
* Rz tracks 1/gm of the load M3 in each range (about 2.1 kOhm, and 16.5 kOhm in the low-power
* range), so that the current of Cc lags the supply as much as the current of its copy CM does.
XRZ1 drive miller vss rppd w=1e-6 l=8e-6 b=0 m=1
* Two 57.7 um plates, because the kit allows at most 5,625 um2 in one MIM device (MIM.g).
XCCa miller lower cap_cmim w=57.7e-6 l=57.7e-6 m=1
XCCb miller lower cap_cmim w=57.7e-6 l=57.7e-6 m=1
XRZ2 lower out vss rppd w=1e-6 l=56e-6 b=0 m=1

* short Rz2 in the low-noise range
* The switch sits on the output side, where VGS is at least 0.48 V at slow_cold, and stays under
* 1 % of Rz2 there (switches bench). Its capacitance loads only the output.
XMRZ lower low_power_b out vss sg13_lv_nmos w=160e-6 l=1e-6 ng=16 m=1

* supply current of Cc: the same plate from the mirror node to vss
* The drive node follows vdd, so Cc draws a current from it in proportion to the supply ripple,
* which the pair would otherwise supply from an input error. The copy makes M3 draw the same
* current, and M4 delivers it to drive.
XCMa mirror vss cap_cmim w=57.7e-6 l=57.7e-6 m=1
XCMb mirror vss cap_cmim w=57.7e-6 l=57.7e-6 m=1

* stop the bias, turn off the second stage and discharge the output
XMOFF1 ibias en_b vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1
XMOFF2 drive en vdd vdd sg13_lv_pmos w=1e-6 l=0.5e-6 ng=1 m=1
XMOFF3 out en_b vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1

* power-up hold: keep the second stage off and the output low until ibias flows
* Without it the gate of M5 starts at ground with the supply ramp while the sink M6 has
* no bias, and the output rose to 0.78 V at typical in the low-power range (design notes,
* "Output overshoot at power-up").
* sense: a quarter of the bias copy pulls hold low once ibias flows; L of 16 um keeps it small
XMHS hold bias vss vss sg13_lv_nmos w=4e-6 l=16e-6 ng=1 m=1
* weak pull-up: four 0.15/25 um devices in series, W/L of 0.0015 in all, so that the
* sense device wins by far and hold sits within 15 mV of ground in use (buffer_loop bench)
XMHW1 hold vss weak1 vdd sg13_lv_pmos w=0.15e-6 l=25e-6 ng=1 m=1
XMHW2 weak1 vss weak2 vdd sg13_lv_pmos w=0.15e-6 l=25e-6 ng=1 m=1
XMHW3 weak2 vss weak3 vdd sg13_lv_pmos w=0.15e-6 l=25e-6 ng=1 m=1
XMHW4 weak3 vss vdd vdd sg13_lv_pmos w=0.15e-6 l=25e-6 ng=1 m=1
* about 0.1 pF to vdd, so that hold follows the supply ramp before the pull-up can
XCH hold vdd cap_cmim w=8e-6 l=8e-6 m=1
* inverter: a weak PMOS and a strong NMOS, so that hold_b stays low while hold is high
XMHI1 hold_b hold vdd vdd sg13_lv_pmos w=0.5e-6 l=2e-6 ng=1 m=1
XMHI2 hold_b hold vss vss sg13_lv_nmos w=2e-6 l=0.5e-6 ng=1 m=1
* clamp drive to vdd, stronger than the first stage's 32 uA, with a small drain on drive
XMHD drive hold_b vdd vdd sg13_lv_pmos w=10e-6 l=1e-6 ng=1 m=1
* hold the output at ground meanwhile; off in use, where hold sits near ground
XMHO out hold vss vss sg13_lv_nmos w=2e-6 l=0.5e-6 ng=1 m=1
* latch hold low once released, so that a dip of ibias while running (a range change) cannot
* engage it again; en low opens the latch, so the hold acts again at the next enable
XMHK1 hold hold_b keep vss sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 m=1
XMHK2 keep en vss vss sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 m=1

.ends buffer
