Power-on, brown-out and recovery of the link with pd tied low
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8
.param ramp_us=1 din_start=0 shallow=1.42
.param ramp={ramp_us*1u}
.param data={ramp+300n}
.param deep={data+400n}
.param dip={deep+1400n}
.param stop={dip+1300n}
.param step={ramp_us > 5 ? 1n : 200p}

* Ramp both supplies from zero, then dip vdd_rx to 1.0 V and to just above the falling trip
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx pwl(0 0 {ramp} {vdd_rx} {deep} {vdd_rx} {deep+500n} 1.0 {deep+1000n} {vdd_rx}
+ {dip} {vdd_rx} {dip+500n} {shallow} {dip+1000n} {vdd_rx})

* Drive Din from a standard cell, held at din_start through the ramp, then 1010 at 50 Mb/s
vlevel level 0 pwl(0 {din_start*vdd} {data} {din_start*vdd} {data+0.1n} 0)
vpulse pattern level pulse(0 {vdd} {data+20n} 100p 100p 19.9n 40n)
xbuf pattern 0 0 vdd vdd din sky130_fd_sc_hd__buf_2

* Tie pd low and hold the nominal trim codes through 1 kOhm
rpd pd vss_rx 1k
rr4 r4 vss_rx 1k
rr3 r3 vdd_rx 1k
rr2 r2 vss_rx 1k
rr1 r1 vss_rx 1k
rr0 r0 vdd_rx 1k
rf4 f4 vss_rx 1k
rf3 f3 vdd_rx 1k
rf2 f2 vss_rx 1k
rf1 f1 vss_rx 1k
rf0 f0 vdd_rx 1k

xlink din dout pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm vcm vcm vdd 0 vdd_rx vss_rx link
cload dout vss_rx 100f

.tran 20p {stop} 0 {step}
.save v(din) v(dout) v(vdd) v(vdd_rx) v(xlink.rst) v(xlink.ready) v(xlink.xbias.hold)
.control
set wr_singlescale
set wr_vecnames
run
wrdata poweron.dat v(din) v(dout) v(vdd) v(vdd_rx) v(xlink.rst) v(xlink.ready) v(xlink.xbias.hold)
.endc
.end
