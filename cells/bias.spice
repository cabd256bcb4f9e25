* Bias generator
.subckt bias pd itail idac vcm rst ready vdd_rx vss_rx
* Invert power-down
xpinv pdb pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xninv pdb pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
* Beta multiplier core
xpcore1 vn vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, short L keeps vp fast
xpcore2 vp vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xncore1 vn vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, moderate to weak inversion
xncore21 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore22 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore23 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore24 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore25 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore26 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore27 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xncore28 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units set K
xrcore nr vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0 $ sets core current near 2.5 uA
* Hold the core off in power-down
xpoffp vp pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up switch
xnoffn vn pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down switch
* Start the core
* sense compares the core current through half a mirror unit with the diode current of vn through a core unit.
* The K branch draws more than the diode below the operating point, so sense stays high until about half of the
* final current, and the injectors pull vp down and vn up until then.
xpsense sense vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a mirror unit
xnsense sense vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, twice the share of xpsense
xpsenseset sense pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ marks the core unstarted in power-down
xcsense sense vdd_rx sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ holds sense high through a supply ramp
xpinj1 injectb sense vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xpinj2 injectb pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xninj1 injectb sense injmid vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand gate
xninj2 injmid pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand gate
xpinjinv inject injectb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xninjinv inject injectb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xpinject vn injectb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charges vn
xninject vp inject vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges vp, long L limits the overshoot
* Source the tail current
xptail1 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail2 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail3 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail4 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail5 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail6 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail7 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
xptail8 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give 20 uA
* Copy a gate-source voltage onto a resistor
* ctat carries the gate-source voltage of xnctat over three core resistor units, about 6 uA at tt.
xpctatbias ctatgate vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one mirror unit biases the sensing device
xnctat ctatgate ctat vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, weak inversion
xnctatfollow ctatload ctatgate ctat vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so ctatgate keeps the bias device saturated
xrctat1 ctat ctatr1 vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0 $ core resistor unit
xrctat2 ctatr1 ctatr2 vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0 $ core resistor unit
xrctat3 ctatr2 vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0 $ core resistor unit
xpctatdiode ctatload ctatload vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold, so that the follower keeps its drain headroom at ss_cold
xnctatoff ctatgate pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the resistor current in power-down
xcctat ctatgate vss_rx sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ dominant pole of the follower loop

* Source the unit reference current
* idac times one core resistor unit is flat over temperature: the core's PTAT share plus the CTAT share, in the
* ratio that cancels their slopes at 27 C. The front end divides idac by 27 for the DAC unit.
xpdacptat idac vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.47 l=1.0 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ PTAT share
xpdacctat idac ctatload vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=6.2 l=4.0 ad=1.798 as=1.798 pd=13.98 ps=13.98 $ CTAT share
* Kick the DAC reference until vcm is good
* The unit gate line carries about 3 pF on 3.35 uA, and the full-scale mirror of each DAC starts 0.7 V from its
* operating point, so both are slewed hard and the kick ends at vcm good, some 10 ns before rst is released at
* ss_cold. They then settle from above, where the thresholds are too large and never too small.
xpkickon kicktop pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off in power-down
xpkick kickmid vss_rx kicktop vdd_rx sky130_fd_pr__pfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fully on, about 20 uA at ss_cold, needs no reference
xpkickgood kickgood vcmgood kickmid vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off once vcm is good
xpkickstop idac st kickgood vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, keeps the kick off after a later dip of vcm good
* Replicate the input pair for vcm
xpvcm1 vref vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L gives about 4.4 uA each on little gate area
xpvcm2 vref vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L gives about 4.4 uA each on little gate area
xnrep1 vref vref headroom vss_rx sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ near the input pair current density
xnrep2 vref vref headroom vss_rx sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ near the input pair current density
xnrep3 vref vref headroom vss_rx sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ near the input pair current density
xnrep4 vref vref headroom vss_rx sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ near the input pair current density
xrhead headroom vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=44.0 $ tail headroom near 0.18 V
xnoffv vcm pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds vcm in power-down

* Buffer vcm
* A follower cannot serve here, because an nfet with its source at vcm needs its gate above vdd_rx at ss_cold and a pfet
* needs its gate below vss_rx. A transconductance amplifier with push-pull mirrors holds vcm at DC, and the capacitor
* carries the ground swing's current, whose charge is bounded by the 2 V range of the swing.
xnbuftail buftail vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, about 2.5 uA
xnbufref bufp vref buftail vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion for gm
xnbuffb bufq vcm buftail vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion for gm
xpbufp bufp bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, wide so that it carries the boosted tail at ss_cold
xpbufq bufq bufq vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xpbufturn bufn bufq vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xnbufn bufn bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xpbufsrc1 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units source
xpbufsrc2 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xpbufsrc3 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xpbufsrc4 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xpbufsrc5 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xpbufsrc6 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xpbufsrc7 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xpbufsrc8 vcm bufp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source unit
xnbufsink1 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units sink
xnbufsink2 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xnbufsink3 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xnbufsink4 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xnbufsink5 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xnbufsink6 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xnbufsink7 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xnbufsink8 vcm bufn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xpbufoffp bufp pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the source mirror off in power-down
xpbufoffq bufq pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the turn mirror off in power-down
xnbufoffn bufn pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sink mirror off in power-down
xcvcm vcm vss_rx sky130_fd_pr__cap_mim_m3_1 w=43.0 l=43.0 $ about 3.7 pF, with the input network 4.5 pF, keeps a 2 V swing's 400 fC within 45 mV

* Raise the buffer's tail until vcm is good
* The reservoir takes some 4 pC to charge, so the tail runs on a supply-driven device until the detector sees vcm good.
xnbufboost buftail vcmbad bufboostmid vss_rx sky130_fd_pr__nfet_01v8 w=3.0 l=4.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ some tens of uA, long against the corners
xnbufbooston bufboostmid pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off in power-down

* Speed up the first charge of vcm
* The input network behind vcm holds about 0.8 pF, which 9 uA alone would take some 90 ns to charge. The boost stops when the detector sees vcm good and stays off once the settled state is latched.
xpboost boosttop vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 25 uA, short L keeps vp light
xpboostgood boostmid vcmgood boosttop vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off once vcm is good
xpbooststop vcm st boostmid vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off once latched
* Replicate vcm less about 10 percent for the detector
* A narrower window lets the input-pair replica's mismatch put ref above vcm, so that the boost and the detector oscillate and ready never rises (3 of 20 seeds with 40 mV).
* The replica is unloaded, so ref settles with the core while vcm still charges the input network.
xpref ref vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches one xpvcm device
xnrefrep1 ref ref refhead vss_rx sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ half of the vcm replica
xnrefrep2 ref ref refhead vss_rx sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ half of the vcm replica
xrref refhead vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=46.0 $ about 90 mV below vcm
* Detect vcm settled
xncmptail cmptail vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a core unit
xncmpvcm cmpdiode vcm cmptail vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator pair
xncmpref vcmgood ref cmptail vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator pair
xpcmpdiode cmpdiode cmpdiode vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator load
xpcmpout vcmgood cmpdiode vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator load
xnvcmset vcmgood pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ marks vcm unsettled
xpvcminv vcmbad vcmgood vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnvcminv vcmbad vcmgood vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
* Combine both detectors
xpok1 okmid inject vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xpok2 ok vcmbad okmid vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xnok1 ok inject vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnok2 ok vcmbad vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
* Delay the release of rst
xpokinv okb ok vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnokinv okb ok vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xrdelay1 okb delay1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=50.0 $ about 5 ns with cdelay1
xcdelay1 delay1 vss_rx sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 $ about 5 ns with rdelay1
xpdl1inv okd delay1 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xndl1inv okd delay1 vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
* Latch the settled state until power-down, so that a later disturbance of a detector cannot reset the running link
xpst1 stb holdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, pd or the power-on reset sets stb
xpst2 stmid okd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, series pair
xpst3 stb st stmid vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, series pair
xnst1 stb holdb stlow vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, enabled by holdb
xnst2 stlow okd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, set by okd
xnst3 stlow st vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, held by st
xpstinv st stb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback inverter
xnstinv st stb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
xprst rst st vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reset line
xnrst rst st vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reset line
* Delay ready after rst
xrdelay2 rst delay2 vss_rx sky130_fd_pr__res_high_po w=0.35 l=100.0 $ sets the rst to ready gap with cdelay2
xcdelay2 delay2 vss_rx sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3 $ at least 10 ns with rdelay2 at the fast corners
xpdl2inv delay2b delay2 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xndl2inv delay2b delay2 vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xpdl2buf delay2d delay2b vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xndl2buf delay2d delay2b vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xprdy1 rdymid delay2d vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xprdy2 ready hold rdymid vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xnrdy1 ready delay2d vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnrdy2 ready hold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
* Power-on reset
* The tap of vdd_rx drives a unit device and eight units over a resistor. Their currents are equal where the
* resistor carries a PTAT current, and the tap there is a gate-source voltage plus a PTAT drop, flat near 27 C.
* The detector needs no reference, so it holds the reset at any supply below its trip, also before the core runs.
xrdivt1 vdd_rx divt1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt2 divt1 divt2 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt3 divt2 divt3 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt4 divt3 divt4 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt5 divt4 divt5 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt6 divt5 divt6 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt7 divt6 divt7 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt8 divt7 divt8 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt9 divt8 divt9 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt10 divt9 divt10 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt11 divt10 divt11 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt12 divt11 divt12 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt13 divt12 divt13 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt14 divt13 divt14 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt15 divt14 divt15 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivt16 divt15 tap vss_rx sky130_fd_pr__res_high_po w=0.35 l=10.3 $ part unit, centres the rising trip between 1.55 V and the floor plus the hysteresis
xrdivb1 tap divb1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb2 divb1 divb2 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb3 divb2 divb3 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb4 divb3 divb4 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb5 divb4 divb5 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb6 divb5 divb6 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb7 divb6 divb7 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb8 divb7 divb8 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb9 divb8 divb9 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb10 divb9 divb10 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb11 divb10 divb11 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb12 divb11 divb12 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb13 divb12 divb13 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb14 divb13 divb14 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb15 divb14 divb15 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb16 divb15 divb16 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb17 divb16 divb17 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb18 divb17 divb18 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb19 divb18 divb19 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb20 divb19 divb20 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivb21 divb20 divhyst vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ divider unit
xrdivh1 divhyst divh1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ two and a half hysteresis units give about 65 mV
xrdivh2 divh1 divh2 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ hysteresis unit
xrdivh3 divh2 divgnd vss_rx sky130_fd_pr__res_high_po w=0.35 l=15.5 $ half a unit
xnhyst divhyst hold divgnd vss_rx sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the hysteresis units while the reset is held
xndivon divgnd pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the divider in power-down, on from 0.7 V
* Compensate the divider with capacitors in its own ratio, because the tap carries about 0.4 pF of gates and would
* otherwise settle some 100 ns after pd falls.
xcdivtop vdd_rx tap sky130_fd_pr__cap_mim_m3_1 w=15.0 l=15.0 $ 1.3 times the lower capacitance with the gates
xcdivbottom tap divgnd sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 $ with the gates, the lower capacitance

* Compare the unit with the eight units
xnporunit porunit tap porsum vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for offset
xnporwide1 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give K
xnporwide2 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnporwide3 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnporwide4 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnporwide5 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnporwide6 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnporwide7 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnporwide8 porwide tap porsrc2 vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xrpordeg1 porsrc2 pordeg1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ sets the PTAT current at the trip
xrpordeg2 pordeg1 pordeg2 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ sets the PTAT current at the trip
xrpordeg3 pordeg2 porsum vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ sets the PTAT current at the trip
xrporsum1 porsum porsum1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ PTAT drop, weighted against the gate-source voltage
xrporsum2 porsum1 porgnd vss_rx sky130_fd_pr__res_high_po w=0.35 l=31.0 $ PTAT drop
xnporon porgnd pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the detector in power-down
xpporload porunit porunit vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for headroom near 1 V
xpporwload porwide porwide vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the unit side's load

* Compare the two currents on a light node
* Both sides of the detector see diode loads, so only porbad swings, and it carries no more than three drains and a gate.
xpporwcopy porbad porwide vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide current pulls toward held
xpporucopy porturn porunit vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current, turned by the nfet mirror
xnporturn porturn porturn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xnporpull porbad porturn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2.0 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current pulls toward released
xpporpreset porbad pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reads as held in power-down

* Hold the sequence until the unit wins and the core runs
xpporbuf porgood porbad vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnporbuf porgood porbad vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xphold1 hold porgood vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xphold2 hold injectb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xphold3 hold pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xnhold1 hold porgood holdmid1 vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xnhold2 holdmid1 injectb holdmid2 vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xnhold3 holdmid2 pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand gate
xpholdinv holdb hold vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnholdinv holdb hold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
.ends bias
