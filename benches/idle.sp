* Idle bench, one pulse after a long low and one after a long high
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Enable at 20 ns and hold the nominal trim codes through 1 kOhm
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

* Hold Din low for 10 us, send a 20 ns high bit, then hold high for 10 us and send a 20 ns low bit
vpattern pattern 0 pwl(0 0 10u 0 10.0001u {vdd} 10.02u {vdd} 10.0201u 0 10.1u 0 10.1001u {vdd}
+ 20.1u {vdd} 20.1001u 0 20.12u 0 20.1201u {vdd})
xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2

xlink din dout pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm vcm vcm vdd 0 vdd_rx vss_rx link
cload dout vss_rx 100f

* Take 5 ns steps through the idle stretches and at most 250 ps around the edges
* A grid of PWL corners forces the short steps, because one transient has one maximum step. A 1 ns maximum step read
* the delay 0.23 ns short and the distortion 0.36 ns long at ss_cold.
.include ../tests/cases/idle_grid.spice
rgrid grid 0 1meg
.tran 20p 20.3u 0 5n
.save v(din) v(dout) v(vdd) v(vdd_rx)
.control
set wr_singlescale
set wr_vecnames
run
wrdata idle.dat v(din) v(dout) v(vdd) v(vdd_rx)
.endc
.end
