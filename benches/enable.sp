* Enable bench, 1010 at four phases after power-down release
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Hold power-down for 200 ns, then release it with Din low
* The run starts from an operating point with pd asserted, which has one state, so a longer hold adds only time steps.
vlow low vss_rx 0
vhigh high vss_rx {vdd_rx}
venable enable vss_rx pwl(0 {vdd_rx} 200n {vdd_rx} 200.1n 0)
rpd pd enable 1k

* Hold the nominal trim codes through 1 kOhm
rr4 r4 low 1k
rr3 r3 high 1k
rr2 r2 low 1k
rr1 r1 high 1k
rr0 r0 low 1k
rf4 f4 low 1k
rf3 f3 high 1k
rf2 f2 low 1k
rf1 f1 high 1k
rf0 f0 low 1k

* Start 1010 at 20, 25, 30 and 35 ns after release
vpattern1 pattern1 0 pulse(0 {vdd} 220n 100p 100p 19.9n 40n)
vpattern2 pattern2 0 pulse(0 {vdd} 225n 100p 100p 19.9n 40n)
vpattern3 pattern3 0 pulse(0 {vdd} 230n 100p 100p 19.9n 40n)
vpattern4 pattern4 0 pulse(0 {vdd} 235n 100p 100p 19.9n 40n)
xbuf1 pattern1 0 0 vbuf vbuf din1 sky130_fd_sc_hd__buf_2
xbuf2 pattern2 0 0 vbuf vbuf din2 sky130_fd_sc_hd__buf_2
xbuf3 pattern3 0 0 vbuf vbuf din3 sky130_fd_sc_hd__buf_2
xbuf4 pattern4 0 0 vbuf vbuf din4 sky130_fd_sc_hd__buf_2

* Four links, one a phase
xlink1 din1 dout1 pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm1 vcm1 vcm1 vdd 0 vdd_rx vss_rx link
xlink2 din2 dout2 pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm2 vcm2 vcm2 vdd 0 vdd_rx vss_rx link
xlink3 din3 dout3 pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm3 vcm3 vcm3 vdd 0 vdd_rx vss_rx link
xlink4 din4 dout4 pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm4 vcm4 vcm4 vdd 0 vdd_rx vss_rx link
cload1 dout1 vss_rx 100f
cload2 dout2 vss_rx 100f
cload3 dout3 vss_rx 100f
cload4 dout4 vss_rx 100f

* A 1 ns maximum step keeps the first edge within 0.5 ns of a 100 ps one, because the local truncation error
* sets the step at every edge of Din and of the pulses.
.tran 20p 650n 0 1n
.save v(pd) v(vdd) v(vdd_rx) v(din1) v(dout1) v(din2) v(dout2) v(din3) v(dout3) v(din4) v(dout4)
.control
set wr_singlescale
set wr_vecnames
run
wrdata enable.dat v(pd) v(vdd) v(vdd_rx) v(din1) v(dout1) v(din2) v(dout2) v(din3) v(dout3) v(din4) v(dout4)
.endc
.end
