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
xpkick kick pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge in power-down
xckick kick vdd_rx sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ lifts kick on a supply ramp
xnkick vp kick kickmid vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ joins vp to vn until the core runs
xnkicksw kickmid pdb vn vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the kick path in power-down
xnclear kick vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ discharges kick once the core runs, short L doubles the current
* Source the tail current
xptail1 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units give 10 uA
xptail2 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units give 10 uA
xptail3 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units give 10 uA
xptail4 itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units give 10 uA
* Source the threshold current
xpdac1 idac vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 5 uA
xpdac2 idac vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 5 uA
* Replicate the input pair
xprep a a vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica branch load
xnrep a vcm headroom vss_rx sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pair at its current density
xrhead headroom vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=169.0 $ tail headroom near 0.2 V
xpmir e a vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the replica current
xnref e vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference for the replica current
xccomp e vcm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ Miller compensation
xpsupply outsrc pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the output stage in power-down
xpout1 vcm e outsrc vdd_rx sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output stage
xpout2 vcm e outsrc vdd_rx sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output stage
xnsink1 vcm vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output stage sink
xnsink2 vcm vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output stage sink
xpprecharge prechargemid pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge switch
xpclamp e e prechargemid vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks e one threshold below vdd_rx
xnoffv vcm pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds vcm in power-down
* Detect the core settled
xpbias biasbad vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a mirror unit
xnbias biasbad vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=3.7 l=1.0 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ wins at 80 percent of the final current
xpbiasset biasbad pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ marks the core unsettled
* Detect vcm settled
xpvcm vcmgood a vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2.0 l=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the replica current
xnvcm vcmgood vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2.9 l=1.0 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ loses once the replica carries 90 percent
xnvcmset vcmgood pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ marks vcm unsettled
xpvcminv vcmbad vcmgood vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnvcminv vcmbad vcmgood vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
* Combine both detectors
xpok1 okmid biasbad vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xpok2 ok vcmbad okmid vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xnok1 ok biasbad vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnok2 ok vcmbad vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
* Delay the release of rst
xpokinv okb ok vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xnokinv okb ok vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xrdelay1 okb delay1 vss_rx sky130_fd_pr__res_high_po w=0.35 l=50.0 $ about 5 ns with cdelay1
xcdelay1 delay1 vss_rx sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 $ about 5 ns with rdelay1
xpdl1inv okd delay1 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xndl1inv okd delay1 vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
* Latch the settled state until power-down, so that a later disturbance of a detector cannot reset the running link
xpst1 stb pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, pd sets stb
xpst2 stmid okd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, series pair
xpst3 stb st stmid vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, series pair
xnst1 stb pdb stlow vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, enabled by pdb
xnst2 stlow okd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, set by okd
xnst3 stlow st vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complex gate, held by st
xpstinv st stb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback inverter
xnstinv st stb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter
xprst rst st vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reset line
xnrst rst st vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reset line
* Delay ready after rst
xrdelay2 rst delay2 vss_rx sky130_fd_pr__res_high_po w=0.35 l=100.0 $ about 10 ns with cdelay2
xcdelay2 delay2 vss_rx sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ about 10 ns with rdelay2
xpdl2inv delay2b delay2 vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xndl2inv delay2b delay2 vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xpdl2buf delay2d delay2b vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xndl2buf delay2d delay2b vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xprdy1 rdymid delay2d vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xprdy2 ready pd rdymid vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor gate
xnrdy1 ready delay2d vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnrdy2 ready pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
.ends bias
