* Threshold ramps at the nominal trim codes
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Hold Din low from a standard cell
vpattern pattern 0 0
xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2

* Enable at 20 ns
* An operating point with pd low leaves the latch in any state, so the run starts powered down.
venable enable vss_rx pwl(0 {vdd_rx} 20n {vdd_rx} 20.1n 0)
rpd pd enable 1k

* Apply the nominal codes 01001 through 1 kOhm
* Each pin has a source of its own, so that the trim search can alter the codes bit by bit.
vrise4 rise4_set vss_rx 0
vrise3 rise3_set vss_rx {vdd_rx}
vrise2 rise2_set vss_rx 0
vrise1 rise1_set vss_rx 0
vrise0 rise0_set vss_rx {vdd_rx}
vfall4 fall4_set vss_rx 0
vfall3 fall3_set vss_rx {vdd_rx}
vfall2 fall2_set vss_rx 0
vfall1 fall1_set vss_rx 0
vfall0 fall0_set vss_rx {vdd_rx}
rrise4 rise4 rise4_set 1k
rrise3 rise3 rise3_set 1k
rrise2 rise2 rise2_set 1k
rrise1 rise1 rise1_set 1k
rrise0 rise0 rise0_set 1k
rfall4 fall4 fall4_set 1k
rfall3 fall3 fall3_set 1k
rfall2 fall2 fall2_set 1k
rfall1 fall1 fall1_set 1k
rfall0 fall0 fall0_set 1k

* Ramp the test pins about vcm at 0.1 mV/ns, half the differential input each
* The ramp starts at 600 ns, once rst has set the state at every corner, and sweeps from -170 mV to +170 mV.
vramp_p vcm_p vcm pwl(0 -0.085 600n -0.085 4000n 0.085)
vramp_n vcm vcm_n pwl(0 -0.085 600n -0.085 4000n 0.085)

xlink din dout pd rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 vcm vcm_p vcm_n vdd 0 vdd_rx vss_rx link
cload dout vss_rx 100f

.tran 1n 4050n 0 5n
.save v(xlink.in_p) v(xlink.in_n) v(xlink.out_p) v(xlink.out_n) v(xlink.rst) v(vdd_rx)
.control
set wr_singlescale
set wr_vecnames

* Ramp up from the low state
run
wrdata rise.dat v(xlink.in_p,xlink.in_n) v(xlink.out_p,xlink.out_n) v(xlink.rst) v(vdd_rx)

* Ramp down from the high state, which the latch takes when rst falls at +170 mV
alter @vramp_p[pwl] = [ 0 0.085 600e-9 0.085 4000e-9 -0.085 ]
alter @vramp_n[pwl] = [ 0 0.085 600e-9 0.085 4000e-9 -0.085 ]
run
wrdata fall.dat v(xlink.in_p,xlink.in_n) v(xlink.out_p,xlink.out_n) v(xlink.rst) v(vdd_rx)
.endc
.end
