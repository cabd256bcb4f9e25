Bias and post-amplifier start-up
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Receiver with the tail current brought out
* vsense reads the tail mirror output where it enters the front end's mirror device.
.subckt receiver pd out_p out_n vdd vss vdd_rx vss_rx
xtx vss tx_p tx_n vdd vss tx
xfe tx_p tx_n in_p in_n vcm vcm vcm out_p out_n itail_fe idac rst pd
+ r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vdd_rx vss_rx vss frontend
xpost out_p out_n dout pd ready vdd_rx vss_rx postamp
xbias pd itail idac vcm rst ready vdd_rx vss_rx bias
vsense itail itail_fe 0

* Hold the nominal trim codes through 1 kOhm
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

* Add the link's own wire loads and the Dout load
xwires tx_p tx_n out_p out_n itail idac vcm rst ready pd vss vdd_rx vss_rx link_wires
cdout dout vss_rx 100f
.ends receiver

* Supplies
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}

* Ramp the receive supply over 10 us with pd low
vramp vdd_ramp vss_rx pwl(0 0 10u {vdd_rx})
vlow low vss_rx 0
rpd_ramp pd_ramp low 1k
xramp pd_ramp ramp_p ramp_n vdd 0 vdd_ramp vss_rx receiver

* Hold pd high for 1 us, then release it
venable enable vss_rx pwl(0 {vdd_rx} 1u {vdd_rx} 1.0001u 0)
rpd pd enable 1k
xrelease pd out_p out_n vdd 0 vdd_rx vss_rx receiver

* Hold the post-amplifier inputs at the preamp's output common mode
* The 1 MOhm pair averages the running preamp's outputs with little load, and the capacitor keeps the node quiet.
raverage_p out_p average 1meg
raverage_n out_n average 1meg
caverage average vss_rx 0.5p
rhold_p hold_p average 10k
rhold_n hold_n average 10k

* Release the lone post-amplifier at 4 us, once the average has settled
vpost_enable post_enable vss_rx pwl(0 {vdd_rx} 4u {vdd_rx} 4.0001u 0)
vpost_ready post_ready_source vss_rx pwl(0 0 4u 0 4.0001u {vdd_rx})
rpd_post pd_post post_enable 1k
rready_post ready_post post_ready_source 1k
xpost hold_p hold_n dout_post pd_post ready_post vdd_rx vss_rx postamp
cdout_post dout_post vss_rx 100f
cpd_post pd_post vss_rx 10f

* Integrate with Gear, because trapezoidal integration makes the current read through vsense ring by up to 3 uA from one step to the next
.option method=gear
.tran 0.2n 11u 0 5n
.save v(vdd_ramp) v(pd) v(pd_post) i(v.xramp.vsense) i(v.xrelease.vsense) v(xpost.selfbias)
+ v(xrelease.vcm) v(xrelease.rst) v(xrelease.ready) v(xramp.vcm) v(xramp.ready)
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd_ramp) v(pd) v(pd_post) i(v.xramp.vsense) i(v.xrelease.vsense) v(xpost.selfbias) v(xrelease.vcm) v(xrelease.rst) v(xrelease.ready) v(xramp.vcm) v(xramp.ready)
.endc
.end
