* Front end pulse amplitude at the inputs
.include ../cells/tx.spice
.include ../cells/frontend.spice
.include ../cells/postamp.spice
.include ../cells/bias.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies, the substrate at node 0
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Drive Din from a standard cell, one rising edge at 300 ns and one falling at 400 ns
vpattern pattern 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2

* Enable at 20 ns and hold the nominal trim codes through 1 kOhm
* An operating point with pd low leaves the latch in any state, so the run starts powered down.
vlow low vss_rx 0
vhigh high vss_rx {vdd_rx}
venable enable vss_rx pwl(0 {vdd_rx} 20n {vdd_rx} 20.1n 0)
rpd pd enable 1k
rr4 r4 low 1k
rr3 r3 high 1k
rr2 r2 low 1k
rr1 r1 low 1k
rr0 r0 high 1k
rf4 f4 low 1k
rf3 f3 high 1k
rf2 f2 low 1k
rf1 f1 low 1k
rf0 f0 high 1k

* Transmitter, front end, bias block, and the post-amplifier as the latch's load
xtx din tx_p tx_n vdd 0 tx
xfe tx_p tx_n in_p in_n vcm vcm vcm out_p out_n itail idac rst pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vdd_rx vss_rx 0 frontend
xbias pd itail idac vcm rst ready vdd_rx vss_rx bias
xpost out_p out_n dout pd ready vdd_rx vss_rx postamp
cload dout vss_rx 100f

.tran 20p 500n 0 50p
.save v(in_p) v(in_n) v(out_p) v(out_n) v(dout)
.control
run
let vin = v(in_p) - v(in_n)
meas tran rise_peak max vin from=300n to=350n
meas tran fall_peak min vin from=400n to=450n
let amplitude = rise_peak
if -fall_peak < amplitude
  let amplitude = -fall_peak
end
let amplitude_mv = amplitude * 1000
print amplitude_mv
.endc
.end
