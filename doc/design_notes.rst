Design notes
============

Each design failure met while joining, simulating and drawing the link is kept here with its cause and its fix. Each figure names its run and whether it comes from the schematic or the extracted layout.

The first edge was lost at ss_cold
----------------------------------

The link bench first held pd low from time zero. At ss_cold the operating point left the latch high and the hold-low gate open, so the first Din rising edge at 200 ns found the latch already high and Dout gave no edge (1 bit error). The operating point has no power-down history, and the latch and the gate are bistable, so any state can come out of it. Every bench now starts with pd asserted and releases it, which is how the part is used.

ready dropped at the first Din edge
-----------------------------------

With pd released at 20 ns, the link bench at tt gave 6 bit errors. The settled detectors of the bias block were continuous. The vcm generator was still ringing when ready rose, so the vcm detector went bad again at about 212 ns, rst was asserted, ready fell, and the first bits were lost. The settled state is now latched in the bias block until pd, so a later disturbance of a detector cannot reset a running link (0 errors at tt after the change).

The threshold reader took the wrong held level
----------------------------------------------

The latch output moves with the input well before the flip, by more than 5% of its swing. A reader that takes the held level at the start of the ramp therefore read -27 mV for a threshold of +40 mV. The held level is now taken 20 ns (2 mV of ramp) before the middle of the output step, and the input is read where the output first leaves that level by 5%. A test with a drifting output covers the case.

The trim hold flipped the latch at release
------------------------------------------

Holding the target input while rst was released flipped the latch at inputs as low as 30 mV, because the latch is not yet at its DC threshold at release. A hold now lets rst set the state with the input at the far end of the sweep (-170 mV or +170 mV), then moves the input to the target over 100 ns and holds it for 300 ns.

vcm rang for 330 ns after release
---------------------------------

The first bias block drove vcm from an amplifier loop around a replica of the input pair, with a Miller capacitor. At tt it started late, overshot to 1.28 V about 105 ns after pd release, and settled to 1.01 V only after about 330 ns. Its detector also called vcm good while it was still 0.27 V off. vcm now comes from an open-loop replica of the input pair at its current density with its own headroom resistor, as the plan has it. A boost of about 25 uA charges the 0.8 pF of input network behind vcm until the detector sees vcm good, and stays off once the settled state is latched. vcm settles within 31 ns of release at tt (startup bench).

The replica's output resistance is about 25 kOhm, so the common-mode current of the ground swing moves vcm by about 33 mV instead of the 5 mV of the plan's budget. The swing bench still gives no bit error, and the case is left open.

The bias core crept at ss_cold
------------------------------

A capacitor kick started the beta multiplier, and a device on vn discharged it once the core ran. At ss_cold the kick was cleared at about 10% of the final current, and the core then crept on its own loop gain, so the bias current took 835 ns to settle after the supply ramp. A single device that joins vp to vn cannot help there either, because the running core has vp about 0.26 V below vn, so the join stalls at about 8% of the final current. Two injectors, one to each rail, now pull vp down and vn up. A sense node compares half a mirror unit on vp with a core unit on vn, and keeps the injectors on until about half the final current. The same node stands in for the old core-settled detector, which tripped anywhere between 90 and 97% of the final current. The bias current now settles within 76 ns at ss_cold (startup bench).

Note that ready can now come before the bias current is within 5% of its final value. At ff_cold ready rises at 33 ns and the current settles at 50 ns. The enable bench shows no harm from it.

ready never rose on 3 of 20 seeds
---------------------------------

The vcm detector compares vcm with an unloaded half-size replica set about 40 mV lower. In 3 of 20 mismatch seeds of the trim bench the replica's offset put the reference above vcm. The boost then lifted vcm past it, stopped, and let vcm fall back below it, over and over, so the settled state never held for the 5 ns filter and rst was never released. The reference now sits about 90 mV below vcm, and every one of the 20 seeds enables.

The startup bench's current rang
--------------------------------

The startup bench reads the tail current through a 0 V source between the bias block and the front end's mirror. Under trapezoidal integration that reading alternated by up to 3 uA from one step to the next once the new start-up's sharper edges were in, while the core's nodes had settled to 10 uV, so the settling time read 344 ns at tt. The bench now integrates with Gear.

Threshold over corners
----------------------

Each threshold is set by its own replica of the input pair in the trim DAC cell. The DAC sinks code times I_u, a lvt PMOS mirror returns the same current as a source at the top of R_T and as a sink at its bottom, and the midpoint of R_T sits on vcm, so only the mismatch of the two currents reaches the shared vcm node. R_T is four core resistor units (two in parallel on each side), so the replica sees V_T = code x I_u x R_T. The replica (two nfet_01v8 of w=1.33, l=0.5) runs on one tail unit, a third of the latch's tail at the same current density. Its drains are loaded by lvt PMOS diodes like the latch outputs, the difference of its drain currents is taken through copies of those diodes and an NMOS turn-around, and three units of the difference sink the latch's holding current.

The DAC units' drains are held by a lvt cascode whose gate is on vcm, so they sit within about 0.25 V of the reference diode's drain at every corner instead of following vdd_rx through the switches. The latch loads are pfet_01v8_lvt of l=0.5, which lift the low output from 0.33 V to about 0.62 V at ss_cold and keep the on-side input device saturated while the latch holds low. Each hold current is steered by a nfet_01v8_lvt pair of w=8, whose small gate drop keeps the hold node up while out_n sags before the flip.

I_u comes from idac, which the bias block sources as the sum of a PTAT share (a narrow copy of the core mirror) and a CTAT share (the gate-source voltage of a weak-inversion core unit copied onto three core resistor units by a follower loop). The front end divides idac by 27 for the DAC unit. The nominal code is 9 (01001).

The table gives idac times one core resistor unit from a characterisation deck of the bias block alone (schematic, idac held at 0.5 V), relative to 110.5 mV at tt.

===============  =======
case             change
===============  =======
tt at 1.62 V     -1.0%
tt at 1.98 V     +0.9%
ss_cold          -1.1%
ss_hot           -2.2%
ff_hot           +4.2%
ff_cold          +1.8%
===============  =======

At tt the same figure moves by +0.5% at -40 C and +1.5% at 125 C. In the link the replica's V_T at code 10 reads 38.8 mV at tt, 36.7 at ss_cold, 38.8 at ss_hot, 42.2 at ff_hot and 38.9 at ff_cold (operating point at 560 ns of the ramp bench, schematic, run 39).

Attempts
~~~~~~~~

Thresholds in mV are from the ramp bench at the nominal codes without mismatch (schematic, `signoff sim ... ramp`). Each change is made on the run named in it, and a blank cell is a corner that was not run.

===  ===============================================================  ====  =======  ======  ======  =======
run  change                                                           tt    ss_cold  ss_hot  ff_hot  ff_cold
===  ===============================================================  ====  =======  ======  ======  =======
1    first cut of the scheme, replica at a sixth                      31.5  15.8     30.6    41.0
2    longer mirrors, lvt code diode                                   32.5  17.0             41.9
3    replica on one full tail unit (a third)                          34.3  19.6             42.8
5    replica drains loaded like the latch outputs                     38.3  24.6             45.6
10   n-side load w=0.67 l=0.25, ratio 1.1                             41.8  27.2     40.4    49.2    43.7
13   ratio 1.15, steering pair as in the first cut                    44.0  28.1     43.4    52.9    45.0
14   13 with a cascode on the code output, nfet w=1 l=0.5, gate vcm   40.2  25.0     41.0    48.5    39.2
15   14 with the cascode as nfet_01v8_lvt w=4                         41.0  26.0             49.6
16   13 with the latch loads and head twice as wide                   46.4  33.0     45.3    50.3    47.1
17   13 with the latch loads and head three times as wide             46.9  34.0     46.1    50.0    47.5
18   16 with the cascode of 15                                        43.4  31.0     43.7    47.0    42.6
19   16 with steering pairs of w=8                                    48.5  37.0     47.7    52.3    49.4
20   19 with lvt steering pairs                                       49.5  40.7     48.6    52.9    50.1
21   20 with the replica's n-side load and copy at w=1.33             47.8  39.7     47.1    48.4    48.1
22   21 with the difference diode and hold units at w=8 l=4           48.2  38.7     47.1    48.4    48.5
23   21 with a cross-coupled ratio of 1.1                             44.3  36.6             44.3
24   21 with lvt latch loads, diodes w=8 l=0.35                       36.1  37.2             13.6
25   21 with lvt latch loads, diodes w=4 l=1                          50.5  47.9     47.6    46.0    52.2
26   25 with a lvt replica n-side load and copy, w=1.33 l=1           48.5  43.6     45.5    48.6    50.9
27   21 with lvt latch loads, diodes w=1.4 l=0.35                     39.8  40.1     35.4    29.4    42.5
28   21 with lvt latch loads, diodes w=2 l=0.5                        44.5  42.2     40.7    36.6    46.8
29   21 with standard latch loads, diodes w=8 l=0.15                  27.5  29.3     31.6    19.1    20.4
30   28 with a lvt replica n-side load and copy, w=0.67 l=0.5         37.0  36.6     35.5    30.0    38.2
31   30 with standard steering pairs                                  36.8  35.7     35.0    29.1    37.6
32   28 with a lvt replica n-side load and copy, w=0.67 l=1           44.0  39.1     41.4    41.7    46.8
33   32 with the cascode of 15                                        41.2  36.8     39.7    38.5    41.9
34   33 with the replica loads and copies at l=2                      40.0  36.6     38.5    36.1    40.9
35   34 with a cross-coupled ratio of 1.3                             47.7  43.5             41.8
36   34 with a cross-coupled ratio of 1.1                             37.9  34.2             34.6
37   34 with dump devices of w=2                                      38.9  35.9             31.2
38   34 with dump devices of w=16                                     40.1  36.7             35.6
39   34 with the replica's head device at w=8                         40.1  36.6     38.6    36.5    40.8
40   39 with the replica loads and copies at l=1.5                    39.8  36.7             35.6
===  ===============================================================  ====  =======  ======  ======  =======

Run 39 is the committed netlist. Its falling thresholds are -40.3, -36.7, -38.5, -36.5 and -40.8 mV, so threshold_corners is met with a worst error of 3.5 mV (ff_hot). Rising and falling thresholds agree within 0.5 mV in every run, so the table gives the rising one. The unit current was 0.13 uA at tt in every run. The latch's own hysteresis, from a standalone preamp deck with no hold current and no current dumped into the load node, is 4.1 mV at tt and 2.2 mV at ss_cold with the ratio of 1.15 and the standard loads of run 13 (2.3 and 1.3 mV with 1.1). It was not measured again with the lvt loads.

The loads of run 25 regenerate slowly, and the link bench at ss_cold gave 2.49 ns of pulse-width distortion with them. With the loads of run 28 the same bench gave 0.91 ns and no bit error.

Headroom of run 39 (operating point at 560 ns of the ramp bench, rising DAC, schematic). The on-side input device is xin_n of the latch, which carries the tail current while the latch holds low.

=======  ============  ============  ============  ============  =========  ============  ============
corner   replica tail  replica tail  hold unit     hold unit     hold (uA)  on-side       on-side
         vds (V)       vdsat (V)     vds (V)       vdsat (V)                input vds(V)  input vdsat
=======  ============  ============  ============  ============  =========  ============  ============
tt       0.167         0.102         0.832         0.103         7.8        0.633         0.145
ss_cold  0.131         0.073         0.582         0.076         6.1        0.408         0.104
ss_hot   0.202         0.135         0.634         0.128         6.9        0.402         0.198
ff_hot   0.227         0.149         1.048         0.145         10.0       0.807         0.212
ff_cold  0.150         0.082         1.036         0.086         9.2        0.855         0.113
=======  ============  ============  ============  ============  =========  ============  ============

The cascaded DAC units' drains sit at 0.39 V at tt, 0.32 V at ss_cold, 0.46 V at ss_hot, 0.50 V at ff_hot and 0.36 V at ff_cold, against an idac of 0.57, 0.64, 0.51, 0.48 and 0.62 V.

Trim runs
~~~~~~~~~

`signoff sim signoff/link.toml trim --corner CORNER --samples 20` on run 39 (schematic) finds the same codes for the same seed at every corner, because the search deck is the same: rising codes 6 to 17 and falling codes 2 to 14, well inside the DAC's range of 0 to 31. The row threshold_trimmed is met at every corner.

=======  ====================
corner   trimmed error (mV)
=======  ====================
tt       0.23 to 1.84
ss_cold  0.45 to 7.93
ss_hot   0.72 to 3.69
ff_hot   1.19 to 9.42
ff_cold  0.24 to 2.48
=======  ====================

The worst seed at ff_hot reads 30.6 mV rising, because the gain from V_T to the threshold at ff_hot is about 0.91 of that at tt and the seed's offset needs a low code. The margin there is 0.6 mV.

On run 13 the same bench with 3 seeds gave 1.4 to 2.5 mV at tt, 1.6 to 3.4 mV at ss_hot, 1.8 to 4.1 mV at ff_cold, 6.0 to 15.2 mV at ff_hot and 16.0 to 20.0 mV at ss_cold.

Other benches on run 39
~~~~~~~~~~~~~~~~~~~~~~~

Each bench was run at its nominal point only (schematic, `--samples 0`).

=========  =======  ==========================================================
bench      corner   result
=========  =======  ==========================================================
link       tt       0 bit errors, 2.02 ns delay, 0.44 ns pulse-width distortion
link       ss_cold  0 bit errors, 3.53 ns delay, 1.10 ns pulse-width distortion
supply     tt       280 uA
powerdown  ff_hot   1.01 uA
startup    ss_cold  bias settled at 74.9 ns, ready at 74.5 ns
enable     ss_cold  first correct edge at 112.2 ns, no early high
=========  =======  ==========================================================

Against the netlist of the post-amplifier work, the supply current at tt rose from 219 uA to 280 uA and the pulse-width distortion at ss_cold from 0.10 ns to 1.10 ns. Neither the share of each block in the current nor the stage timing was measured again.

The link bench with 10 mismatch seeds at the nominal codes (`--samples 10`) gave bit errors on 6 seeds at ss_cold (1 to 9 bits) and on 7 seeds at ss_hot (up to 9 bits), where run 13 had 2 and 1 failing seeds. Pulse-width distortion reached 2.063 ns on one seed at ss_cold. The failing pulses have not been analysed yet, so both rows stay open.

Design failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CTAT branch had no headroom. A standard PMOS diode on top of the follower drops about 1.2 V at 6 uA, so at ss_cold the follower's drain fell to its source. The diode and its output copy are now pfet_01v8_lvt of l=4, which also keeps the copy's drain-voltage error to about 1% over the supply range.

The replica on half a tail unit ran at a tail ratio of 6.5 or 6.8 instead of 6, because a narrow unit does not mirror in proportion. It now takes one whole unit of the latch's three.

At ss_cold the latch flipped well before the replica's V_T. Its on-side input device sat at 0.16 V drain-source with the standard loads, and the hold current fell by about 10% near the flip, because the hold node followed the steering device's source down with out_n and the hold units left saturation. Wider loads (runs 16 and 17) and wide lvt steering pairs (runs 19 and 20) recovered most of it, and the lvt loads of run 28 the rest.

Cascoding the DAC units from a follower on the reference bank lifted idac to 1.26 V at tt and 1.41 V at ss_cold, which starved the bias block's PTAT output and cut V_T by 11% at ss_cold. The change was dropped. A cascode on the code output alone, with its gate on vcm, leaves idac where it was. With the standard loads it lowered every corner by about the same share (runs 14, 15 and 18), but with the lvt loads it brought the 1.98 V corners down towards tt (run 33).

A lvt replica load with a short channel over-copies the n-side current, so the hold current at ff_hot fell 13% short of three times the replica's difference in run 30. The replica loads and their copies are now l=2.

With the cross-coupled ratio at 1.1, the link bench at ss_cold lost one pulse (9 bit errors, 62 Dout edges for 64 Din edges), because the latch regenerated too slowly. The ratio is 1.15, which gave no error and 1.885 ns of pulse-width distortion there with the first post-amplifier.

Pulse-width distortion came from the post-amplifier
---------------------------------------------------

The first cut had 1.89 ns of pulse-width distortion at ss_cold on the link bench and 1.94 ns on the idle bench, against 2 ns. A probe run of the link bench at ss_cold timed each stage of the rising and the falling path. The transmitter edges and the latch flip were alike in both directions (out_p - out_n crossed zero 1.74 ns after a rising Din edge and 1.71 ns after a falling one), and so was the crossing of the Bazes outputs x and y. The difference lay in the inverter that restored x alone. x and y crossed at about 1.09 V, near the top of their 0.21 V to 1.22 V swing, and x falls slowly below that point because its pull-down follows the latch's slow rising output. The inverter therefore switched 1.19 ns after the crossing on a rising edge and 0.50 ns before it on a falling edge. The output stage added another 0.2 ns. With 15 fF more on each latch output the same run gave 2.73 ns.

A differential stage now takes the decision where x and y cross. It is an NMOS pair with a PMOS mirror and a tail of about 20 uA, switched off by pdb, and it drives the old restoring inverter. The supply current at tt rose from 199 uA to 219 uA, and the power-down current at ff_hot stayed at 0.97 uA (supply and powerdown benches, `signoff sim` at every corner, schematic). The enable, swing, fast and startup benches still pass at every corner in the same run.

The loaded design run is `make loaded` (scripts/loaded.py). It runs the link and idle benches through `signoff sim` at the five corners, then reruns each deck with 15 fF more from out_p and from out_n to vss_rx inside the link subcircuit. The figures below are from the schematic, in the run made after the change to en that the next section describes.

=======  ==================  ==================  ==================  ==================
corner   link pwd, plain     link pwd, +15 fF    idle pwd, plain     idle pwd, +15 fF
=======  ==================  ==================  ==================  ==================
tt       0.22 ns             0.21 ns             0.18 ns             0.32 ns
ss_cold  0.10 ns             0.42 ns             0.57 ns             0.03 ns
ss_hot   0.36 ns             0.36 ns             0.30 ns             0.04 ns
ff_hot   0.23 ns             0.24 ns             0.19 ns             0.33 ns
ff_cold  0.13 ns             0.13 ns             0.27 ns             0.44 ns
=======  ==================  ==================  ==================  ==================

The largest delay with the extra load is 4.63 ns (link bench, ss_cold), against 3.28 ns without it. The loaded run was made before threshold run 39, whose low-threshold latch loads regenerate more slowly (1.10 ns on the plain link bench at ss_cold, schematic), and it was not repeated. The extracted front end of run 39 gives 1.46 ns on the link bench and 1.09 ns on the idle bench at ss_cold in the whole run of the README's Results.

The hold-low gate closed at slow, cold corners with low passives
----------------------------------------------------------------

The first run of `make crossings` lost every rising edge of the idle bench at ss, -40 C, 1.62 V with low passives, after the post-amplifier had been given its differential stage. A probe run of the same deck showed en falling from 1.62 V to 0 V while the latch flipped high. The gate then stayed closed until the latch read low again, and the next rising flip closed it once more. The old post-amplifier held en at 1.62 V through the same flips. The pull-up of the inverter that drives en was the long 0.42 um device kept for leakage. It is now 1.5 um wide at the same length, and en stays within 5 mV of vdd_rx at that crossing.

The layout script drew over its last run
----------------------------------------

The first LVS of the drawn front end found out_p, out_n, itail and idac shorted, and the extraction held transistors 0.125 um wide. layout/frontend.tcl loaded the front end that its previous run had saved and placed every device a second time, offset from the first. The script now deletes its Magic work folder before it draws.

The DAC rows were too long for their taps
-----------------------------------------

Magic's full rules found 80 diffusions more than 15 um from a tap in the deep n-well (LU.2.1), because each 57 um DAC row had a tap at its ends only. A tap is now placed every 10 um along each row.

The transmit buses sat too close to the MIM capacitors
------------------------------------------------------

The tx_p and tx_n buses in metal 3 ran 0.8 um from the next unit's capacitor, under the 1.34 um of capm.11. They now run 1.6 um from it.

The extracted latch outputs slowed the rising edge
--------------------------------------------------

With the first drawn front end, out_p carried 29 fF of wiring and out_n 25 fF, and the idle bench's pulse-width distortion at ss_cold grew from 1.32 ns on the schematic to 4.09 ns. Removing only the capacitors on out_p and out_n from the extraction brought the rising Din to Dout delay of the pulse bench back from 6.5 ns to 3.4 ns, so those two nets carry the loss. The header is now four fingers, which shortens the PMOS row, the latch's steering devices have a row of their own beside the input pair, and each channel puts out_p and out_n on the tracks nearest the devices with another net between them. out_p now carries 18 fF and out_n 23 fF, and the distortion is 3.28 ns (link and idle benches, ss_cold, extracted), still over the 2 ns limit.

The post-amplifier now takes its decision where x and y cross (see Pulse-width distortion came from the post-amplifier), which removes most of the loss, as the next section shows.

The latch outputs grew again with the replica circuit
------------------------------------------------------

The first drawing of the replica threshold circuit (threshold run 13) put the rising replica pair left of the input pair and drew each steering device in two fingers. out_p then carried 22.1 fF of wiring and out_n 28.8 fF, and the link bench at ss_cold gave 1.82 ns of pulse-width distortion (extracted). The input pair now sits nearest the trunks with both replica pairs to its right, and each steering device is one finger, which brought the wiring to 19.1 and 24.5 fF and the distortion to 1.61 ns (link bench, ss_cold, extracted).

Threshold run 39 made the steering devices 8 um wide and the header 16 um. Drawn in two fingers of 4 um, the steering devices left out_p with 25.2 fF and out_n with 32.0 fF, and the distortion at ss_cold was 1.44 ns on the link bench and 1.09 ns on the idle bench (extracted). One finger of 8 um gives 24.8 and 29.7 fF. The figures of that drawing are given in the Layout section of Capacitive data link.

The PMOS rows of the replica loads then reached the right side of the deep n-well ring, 1.0 um from its n-well, under the 1.27 um of nwell.2a in both decks. The ring now sits 2.9 um right of the rows instead of 2.6 um. Magic's nwell.4 rule also wants taps along the whole ring, so the ring is tapped on all four sides.

The holding currents settled after rst
--------------------------------------

The mismatch runs of the link bench at the nominal codes lost bits in 6 of 20 runs, and one enable seed at ff_cold took 181.6 ns (the whole CI run of commit 33f16a4, extracted front end). Seed 6 at ss_hot lost five bits because Dout fell 47 ns into the first run of seven ones. A probe run of that deck with the same start-up file as signoff showed why. The latch's high state decayed because the gate of the falling replica's difference mirror (xtrim_fall.diff) sat at 0.30 V, 280 mV below its settled value, from the release of rst until about 300 ns. The code mirrors and the difference mirrors of the replica run on about 1 uA into long devices, and their gates start from the rails, so they slew for some 200 ns after vcm is up. The same seed passed when run without signoff's start-up file (KLU instead of SPARSE), which shows how little margin the state had.

Three changes of the bias block were tried on the failing seeds' decks, each with the extracted front end and signoff's start-up file.

1. A fully-on PMOS of w=1 l=1 adds some tens of uA to idac from the release of pd until the settled state is latched (st), so that every DAC-derived current starts several times too large and settles from above after rst falls. All ten seeds at ss_hot then pass, as do seeds 3, 6 and 10 at ss_cold and the enable seed (63.4 ns). Seed 7 at ss_cold still flips high by itself 35 ns after rst falls and loses one bit. Its rising threshold at the nominal codes is +17.4 mV at ss_cold, and the rising difference mirror is still 0.2 V low when rst falls.
2. The same kick held until ready instead of st saves seed 7, but the enable bench at ss_cold then needs 160.3 ns (limit 150 ns), because the first pulses after ready meet thresholds several times too large. It was dropped.
3. A second kick on itail, until st or until ready, makes the latch's tail larger while its holding currents are still short, and seed 7 flips 10 ns earlier. It was dropped.

The first change stays. Settling the difference mirrors before rst falls needs smaller mirror devices in the trim DAC, which is part of the drawn front end, and was not tried.

At the nominal codes, seed 6 at ss_cold also gave 2.17 ns of pulse-width distortion with every edge kept. Its thresholds at the nominal codes are +46.9 and -22.6 mV, so the latch flips up 1.5 ns more slowly than down, and the post-amplifier added another 0.45 ns in the same direction on every seed at ss_cold. The output driver's pull-up was a 4 um PMOS behind a 4 um header against a 1.5 um NMOS. The driver and its header are now 8 um, and the NAND that drives them has 2 um pull-downs. Seed 6 then gives 1.80 ns, and the link bench without mismatch 0.29 ns at ss_cold and 0.08 ns at tt (probe runs of the link bench decks with the extracted front end).

The whole CI run of commit 27f2993, with these changes, met every seed row but one: function_seeds lost one bit at ss_cold sample 7, as the probe run had shown. The same run also met threshold_trimmed_corners at every corner (9.53 mV at ss_cold sample 13). At ff_hot sample 11 the search found the same codes as before (9 and 10), but the rising threshold read 1.1 mV higher and the error fell from 10.44 to 9.37 mV. That shift was not traced to one of the three changes.

The trim search runs once a seed
--------------------------------

The trim bench searches each seed's codes at 27 C, typical process and 1.8 V, and reads the thresholds at the corner. The search deck is the same at every corner but for its comments, so the five corners repeated the same search. measure/trim.py now keeps each search in the bench's folder under a digest of the deck's contents (typical header, fixture, link and netlist), behind a file lock, and the other corners of the same run take the codes from there. The reading at the corner is always simulated. A changed netlist, seed or fixture gives another digest, and a kept search that can't be read fails the sample.

The behavioural model
---------------------

model/link.va is the link in continuous-time Verilog-A for OpenVAF, with no events. `make model` compiles it into build/model/link.osdi, and the [spice] osdi key of signoff/link.toml loads that file into every ngspice run of the configuration, so `make test` builds it before signoff runs. The module is called link and has the ports din, dout, pd, vdd, vss, vdd_rx and vss_rx. pd high resets the latch to its low state, as rst does in the circuit.

Equations
~~~~~~~~~

Each state is a node of the module. Voltages of the receive side are taken against vss_rx, and u_p and u_n are the offsets of in_p and in_n from vcm.

::

    transmitter     lag dL/dt = v(din) - L                     lag = transmitter_delay / ln 2
                    tx = tanh((L - vdd / 2) / w_tx)           tx_p, tx_n = vss + vdd (1 +- tx) / 2
    coupling        tau du_p/dt + u_p = tau k_p d(tx_p - vss_rx)/dt, and u_n alike with k_n
                    k_p, k_n = k (1 +- coupling_mismatch / 2)   k = pulse_amplitude / (2 vdd s)
    latch           tau_L dx/dt = tanh((u_p - u_n - c + h x) / transition_width) - x
                    c = (threshold_rise + threshold_fall) / 2   h = (threshold_rise - threshold_fall) / 2
    post-amplifier  tau_O dy/dt = tanh(x / 0.05) - y           tau_O = output_delay / ln 2
    output          v(dout) - v(vss_rx) = output_low + (output_high - output_low) (1 + tanh(y / w_out)) / 2

tau is input_time_constant. w_tx and w_out are set so that the 10% to 90% edges of tx and Dout take transmitter_edge and output_edge. s = tau / T (1 - exp(-T / tau)), with T = 1.25 transmitter_edge, is the share of a step that a linear edge of that length reaches in the input network, so the differential peak equals pulse_amplitude. pulse_amplitude is signed against a rising Din edge. tau_L and tau_O take their rising or falling value from the direction of the flip, blended through tanh so that the equations stay smooth. The ground swing enters both inputs through the coupling term, and only the mismatch turns it into a differential input. transition_width is 0.5 mV and is not characterised. By the latch equation, a slow ramp flips the model about (transition_width / 2) (1 + ln(4 h / transition_width)) before it reaches threshold_rise or threshold_fall, 1.7 mV at tt, because the latch's own feedback starts first. No ramp was run on the model to confirm it.

Characterisation
~~~~~~~~~~~~~~~~

The model bench (`python3 -m measure.model`, the [[bench]] model) characterises the blocks at each corner through the corner's header and netlist, with the front end simulated from its extraction, and writes the parameters to model_parameters.spice in the run folder.

==========================  ==================================================================================
parameter                   read from
==========================  ==================================================================================
threshold_rise, _fall       the ramp bench's deck at the nominal codes, read as the ramp bench reads it
transmitter_delay           Din at vdd / 2 to the zero crossing of tx_p - tx_n, mean of every edge
transmitter_edge            10% to 90% of the swing of tx_p - tx_n
pulse_amplitude             peak of in_p - in_n within 4 ns of the Din edge, signed against the edge
input_time_constant         fall of the pulse from half its peak to an eighth, taken as exponential
coupling_mismatch           (\|swing of in_p\| - \|swing of in_n\|) / their mean, averaged over both directions
latch_time_constant_rise    pulse at threshold_rise to the zero crossing of out_p - out_n, divided by ln 2
latch_time_constant_fall    the same from threshold_fall
output_delay_rise, _fall    zero crossing of out_p - out_n to Dout at vdd_rx / 2
output_edge                 10% to 90% of Dout, mean of both directions
output_high, output_low     Dout against vss_rx 0.5 ns before an edge, by the latch's state
==========================  ==================================================================================

The block run is the link with Din 1100 repeated five times from 200 ns, and the edges from 320 ns on are used, three rising and four falling. The first flip after enable starts from the reset state of the latch, and its held levels settle only two flips later. At ss_cold the first two latch delays were 1.1 ns and 2.2 ns against 3.0 ns from the third on, so the earlier edges are left out. Averaging the input swings over both directions cancels the difference between the two transmitter chains, whose sign follows the edge (+1.9% on falling edges and -0.8% on rising edges at tt).

The model is then compared with 40 bits of PRBS-7 on transistors at the same corner. model.delay_error_pct is the worse of the rising and falling mean-delay errors in percent of the transistors' mean, with each Dout edge paired with its Din edge as the link figures pair them. Last, the model runs one period of PRBS-15 (x^15 + x^14 + 1, 32767 bits) at 50 Mb/s while vss_rx and vdd_rx swing 1 V each way at 5 V/us, with a 0.3 ns maximum step, and model.prbs15_errors counts its errors as the link bench does. model.record_seconds is the record's CPU time and no row judges it.

Note that the record takes Din and vss_rx from point files through XSPICE file sources. ngspice searches a PWL line from its first point at every time step, so with the PRBS-15 pattern in a PWL line the record took 57 s at tt and was stopped after more than 6 minutes at ss_cold.

Results
~~~~~~~

You can rerun one corner with `signoff sim signoff/link.toml model --corner tt`, which keeps every deck, log and the model card in its run folder. The figures below come from `signoff sim signoff/link.toml model --corner CORNER` on the code of commit e52f775, with the front end simulated from its extraction and the transmitter, post-amplifier and bias block from their schematics. The delays on the left are the transistors', those on the right the model's.

=======  =====================  =====================  ===========  ============  ===========  ===========
corner   transistors rise/fall  model rise/fall        model_delay  model_record  record (s)   bench (s)
=======  =====================  =====================  ===========  ============  ===========  ===========
tt       2.518 / 2.380 ns       2.659 / 2.452 ns       5.58 %       0             22.1         77
ss_cold  4.492 / 4.305 ns       4.739 / 4.254 ns       5.51 %       0             20.9         75
ss_hot   2.815 / 2.579 ns       2.915 / 2.585 ns       3.56 %       0             20.9
ff_hot   1.476 / 1.280 ns       1.575 / 1.331 ns       6.65 %       0             22.7
ff_cold  2.254 / 2.135 ns       2.387 / 2.209 ns       5.90 %       0             27.9
=======  =====================  =====================  ===========  ============  ===========  ===========

The whole CI run of commit 01ea377, after the output driver was widened, gave model_delay of 3.19% at tt, 0.93% at ss_cold, 1.03% at ss_hot, 3.05% at ff_hot and 2.78% at ff_cold, no error in any PRBS-15 record, and 21.0 to 22.1 s of CPU for each record (model against the transistors with the front end extracted). The table above is from the earlier runs. The bench time is the wall time of the whole bench at that corner, measured at tt and ss_cold only. The model's rising delay is the larger everywhere, because the transistors' first rising edge after enable comes about 1 ns early from the reset state (1.67 ns against 2.66 ns at tt in the whole run of the README's Results) and the model does not copy that state. The characterised coupling mismatch is 0.78% at tt and 1.16% at ss_cold, which turns the ground swing into a differential input of tens of microvolts, so the record shows no error at any corner.

The first planted fault made the output stage's header 15 um long. Dout then rose through a weak device (output delay 13.4 ns, 10% to 90% edge 12.0 ns and a 1.28 V high level at ss_cold, against 1.39 ns, 0.59 ns and 1.62 V), which the model's RC output could not follow, and model_delay reached 18.50% at ss_cold, 19.69% at ss_hot and 18.42% at ff_hot (patched copies of commit e52f775). Once the output driver and its header were widened to 8 um (The holding currents settled after rst), the same slip left twice the pull-up and gave only 3.6% to 6.3% at the five corners (`signoff run --only faults`), so it no longer failed a row.

The planted fault is now restore_pullup_long. It makes the pull-up of the restoring inverter that drives hi 15 um long instead of 0.15 um. At ss_cold the transistors' mean rising delay becomes 21.7 ns, and the model, characterised with that output delay, gives 35.1% on model_delay and loses 1179 bits of its PRBS-15 record (`signoff sim` of the model bench on a patched copy), so the entry names model_record. Two other slips were tried on patched copies at ss_cold and were followed by the model within 1.6% (the output pull-down 15 um long, the output driver 0.8 um wide), and a driver of the transmitter 0.2 um wide stopped ngspice, which is no catch.

The datasheet generator stopped at the trim bench's shared searches
-------------------------------------------------------------------

The first `make datasheet` on a run with the shared trim searches failed, because scripts/datasheet.py took every folder of the trim bench for a sample and the searches folder is none. It now skips that one folder by the name that measure/trim.py gives it, and any other unknown folder still fails.

Trim from the pins
------------------

The trim bench now makes the tester's own decisions. Its search deck holds the link with Din held low through the kit's buffer, and every pin that a tester drives (pd, both trim codes, vcm_p and vcm_n) comes through 1 kOhm with 50 pF on the pin. A 10 MOhm meter reads vcm, and each decision is read from Dout against half the receive supply. The whole search runs in one transient. measure/trim.py stops ngspice at each decision, reads the pins, alters the sources and resumes.

=====================  ==================================================================================
step                   what the tester does
=====================  ==================================================================================
start                  pd high with the nominal codes, pd released at 20 ns, vcm read at 400 ns
each decision          codes applied, inputs driven to the far end (-170 mV for a rising hold, +170 mV for
                       a falling one) for 150 ns and the state checked on Dout, then a DC hold of 400 ns
                       (eight source time constants) and Dout read at its end
search                 five holds at 40 mV from the top bit down give the last code c that flips
choice                 one more hold at 38 mV: c is kept if it does not flip there, else c + 1
order                  the rising code first at the nominal falling code, then the falling code with the
                       rising code found
=====================  ==================================================================================

The thresholds are then read at the corner by ramps at the preamp inputs, as the ramp bench defines them, at the chosen and at the nominal codes only. Each ramp starts 20 mV short of its target and runs 60 mV at 0.1 mV/ns, the rising ramp from the low state and the falling ramp from the high state that it leaves, both in one transient. A ramp that finds the latch in the wrong state or sees no flip is repeated as the full +-170 mV ramp of the ramp bench, and the log says so. Every run searches for itself, so the file record that the corners of a run used to share is gone, and so is the datasheet's rule for its folder.

Three failures were met on the way.

1. The first search deck left out the transmitter and the Din buffer. Its codes then had nothing to do with the codes found by ramps on the same seed (rising 11 against 9 and falling 14 against 3 on seed 1 at tt), because ngspice draws each device's mismatch in the order of the instances, so every receiver device of the search deck had another draw than in the reading deck. The search deck now keeps the buffer and the whole link in the reading deck's order, and a test compares the two decks' instance lists.
2. A far end of +170 mV after a falling hold that flipped left Dout low with the latch high, at tt without mismatch, because the post-amplifier's hold-low gate closed at the rising flip (en fell to 0 V at 6.49 us of the search). pd then re-arms the gate, but only if the inputs are low when the latch is released, because the gate opens only once the latch reads low after ready. The tester therefore asserts pd for 100 ns with the inputs at -170 mV and drives the far end once more. The restart is counted in the log, and a second miss fails the sample. Note that the gate itself is part of the post-amplifier, and the restart only lets the bench go on.
3. The ramps at the corner first started at +20 mV from the release of rst. At tt the latch left its reset state high at that input (rising threshold +42.0 mV once settled), because the holding path is not settled when rst falls (next section). The input now stays at zero until 40 ns before the rising ramp.

Codes from the pins against codes from the preamp inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim scripts/seeds.toml trim_compare --corner tt --samples 20 -j 1` (front end extracted, the other blocks as schematics) runs both searches on each seed at 27 C, typical process and 1.8 V. The preamp column searches by full ramps at the preamp inputs and keeps the nearer of the two last codes by their readings. The readings are those of the preamp column's codes.

====  ==========  ============  ===========  ==========  ============  ===========
seed  rise, pins  rise, preamp  preamp (mV)  fall, pins  fall, preamp  preamp (mV)
====  ==========  ============  ===========  ==========  ============  ===========
1     9           9             +41.28       3           3             -41.08
2     6           5             +39.21       12          12            -40.71
3     10          10            +40.33       13          12            -39.76
4     10          10            +40.49       7           7             -41.23
5     5           4             +39.71       7           6             -39.49
6     8           7             +39.77       15          14            -39.87
7     17          16            +38.87       9           9             -40.15
8     11          10            +38.37       9           8             -38.97
9     8           8             +40.68       8           8             -40.00
10    16          15            +40.92       16          15            -39.03
11    10          9             +39.70       11          10            -39.65
12    9           8             +38.45       12          11            -38.88
13    8           7             +38.94       15          14            -39.50
14    12          11            +38.86       10          10            -40.27
15    15          15            +41.19       7           7             -41.42
16    failed
17    9           8             +39.64       9           8             -39.32
18    4           3             +38.40       9           9             -40.14
19    5           4             +38.67       14          13            -39.51
20    9           8             +39.41       13          12            -39.51
====  ==========  ============  ===========  ==========  ============  ===========

The pins give the same code in 5 of 19 rising and 8 of 19 falling searches, and one code more in every other case. The DC threshold that a hold finds lies 1 to 3 mV nearer zero than the ramp reading of the same code (seed 10 flips at 38 mV with code 15, whose ramp reads 40.92 mV), because the ramp's reading waits for the latch output to leave its held level while the input keeps rising at 0.1 mV/ns. The tester's codes therefore read up to about 3 mV beyond the target by the ramp definition of threshold_trimmed, against 2 mV for the nearer-code rule on ramps at the preamp inputs.

Seed 16 failed in that run. Its falling choice hold at -38 mV flipped late, and the input was kicked back to -37.30 mV by the flip, which the bench then took for an input that had not reached its level. The bench now checks the input's level only where the latch held. That seed was not run again.

Holding path at the release of rst
----------------------------------

The hold bench (`python3 -m measure.hold`) releases four links from power-down with Din low, at rising and falling codes (0, 1), (2, 3), (10, 11) and (31, 30), and saves each DAC's V_T and the holding current that the latch's steering devices pass into hold_rise and hold_fall. measure/probes.py finds these from the netlist that the run simulates, as inner nodes of xtrim_rise and xtrim_fall in a schematic or as their flat names in an extraction, and the steering devices as the ones with a gate on out_p or out_n and a channel end on the hold net. A node that is missing fails the run.

A threshold counts as settled when it is within 1 mV of its final value. The bench takes the threshold's distance as the holding current's distance from its final value (the mean of the last 20 ns of 1 us) over the current per volt of V_T, which the two DACs of a link give between their codes. A holding current that settles to zero is then judged like any other. The row hold_settling prints the largest distance at the release of rst and gates nothing.

`signoff sim signoff/link.toml hold --corner ss_cold --samples 0` (front end extracted) gives the figures below. No threshold is within 1 mV at the release of rst. Every holding current is still moving, and at codes 30 and 31 the replica is near the end of its range (0.023 uA/mV), so a small current error is a large threshold error.

=====  ====  ========  ============  ========  =====================  ===================
DAC    code  V_T (mV)  final (uA)    uA/mV     shift at rst (mV)      settled after rst
=====  ====  ========  ============  ========  =====================  ===================
rise   0     0.00      0.481         0.145     +63.5                  12.9 ns
fall   1     3.78      1.029         0.145     -7.1                   610.9 ns
rise   2     7.55      1.618         0.153     +52.7                  281.9 ns
fall   3     11.24     2.184         0.153     -14.3                  225.9 ns
rise   10    36.78     6.044         0.159     +23.1                  102.9 ns
fall   11    40.40     6.620         0.159     -41.6                  103.9 ns
rise   31    112.14    14.847        0.023     -128.9                 146.9 ns
fall   30    108.58    14.765        0.023     -638.5                 114.9 ns
=====  ====  ========  ============  ========  =====================  ===================

Enable at other codes
---------------------

measure/coded.py runs the enable and enable_short decks at other codes by rewriting their trim pin resistors, and measure.phase takes ``--codes``. Every code runs before the bench fails on any of them. Codes (0,0) and (2,2) enable in 118.4 ns at ss_cold (enable_codes) and in about 61.7 ns at tt (enable_short_codes). At (31,31) no rising Din edge is reproduced with every later edge on enable_codes at ss_cold and enable_short_codes at tt, and enable_phase_codes at ss_hot gives a first edge at 155 to 191 ns. The link does not work at the top code on the present front end.

CI time
-------

The enable and enable_short decks now hold pd for 200 ns instead of 1 us and run at a 1 ns maximum step, and the powerdown deck at 1 ns. The run starts from an operating point with pd asserted, so the longer hold only added time steps. Each change was checked at one corner against the same deck before it (figures from the extracted front end).

============  =======  ====================================  ====================================  ==============
bench         corner   before                                after                                 margin / 10
============  =======  ====================================  ====================================  ==============
enable        tt       77.99 ns, 0 ns early, 359 s           77.53 ns, 0 ns early                  7.2 ns
enable        ss_cold  120.3 ns (whole run of 01ea377)       120.28 ns, 0 ns early, 80 s           3.0 ns
powerdown     ff_hot   1.0753 uA, 1.8582 V, 271 s            1.0753 uA, 1.8594 V, 95 s             0.09 uA, 12 mV
============  =======  ====================================  ====================================  ==============

The table gives the CPU time (user and system) of one run of each bench that changed or was added, from `signoff sim signoff/link.toml BENCH --corner CORNER -j 1` with the front end extracted. Two runs shared the machine with other work, so the times at tt are somewhat high. The estimate multiplies each by the runs that the rows ask for.

=======================  =======  ===============  ==========================================  ===========
bench                    corner   CPU of one run   runs in CI                                  CPU-minutes
=======================  =======  ===============  ==========================================  ===========
enable                   ss_cold  82 s             5 corners                                   6.8
enable_codes             ss_cold  353 s            ss_cold                                     5.9
enable_short             tt       6 s              40 seeds                                    4.0
enable_short_codes       tt       19 s             5 corners                                   1.6
enable_short_trimmed     ss_cold  13 s             40 seeds                                    8.7
enable_phase             tt       180 s            3 corners                                   9.0
enable_phase_codes       ss_hot   378 s            ss_hot                                      6.3
link_trimmed             ss_cold  107 s            20 seeds                                    35.7
trim                     ss_cold  18 s             100 samples                                 29.2
hold                     ss_cold  34 s             ss_cold                                     0.6
powerdown                ff_hot   96 s             ff_hot                                      1.6
=======================  =======  ===============  ==========================================  ===========

A cut of the phase bench to a 20 ns release and a 0.25 ns step took 123 s at ss_hot (113.69 ns against 113.6 ns), but its earliest Din edge came 1.24 ns before rst instead of 0.8 ns, so the bench keeps its 100 ns release and 0.1 ns step, and the table takes the earlier 180 s at tt. The enable lines then add up to about 40 CPU-minutes against their 20, the link with both sets of seed rows to about 70 against 30, and trim to about 29 against 25. The whole CI is not within 120 CPU-minutes yet.

The working floor of the receive supply
---------------------------------------

The power-on reset must not release the receiver at a supply that nothing verifies, so its falling trip is set against the lowest vdd_rx at which the enabled link still works. That floor was found by one run outside CI at ss_cold and at fs_cold: the link is enabled at the corner's 1.62 V, 1010 at 50 Mb/s runs from 200 ns, and vdd_rx falls from 1.62 V at 1 us to 1.0 V at 13.4 us (50 mV/us, so the bias lags by a few millivolts). The deck was a copy of the link bench with that supply and pattern, run through `signoff sim` with the front end extracted, and took 423 s of CPU a corner.

======== ====================================== ==========================
corner   delay over 8 ns from vdd_rx             first bit error at vdd_rx
======== ====================================== ==========================
ss_cold  1.30 V                                  1.23 V
fs_cold  1.19 V                                  1.16 V
======== ====================================== ==========================

The floor is taken as 1.30 V, where the delay row still holds at ss_cold. The rows reset_falling and reset_falling_seeds hold the falling trip at or above it.

The bias core needs 1.35 V
--------------------------

The first power-on reset compared a tap of vdd_rx with a reference made from the core's PTAT current. In the reset_trip bench that reference was 11% low at 1.45 V at ss_cold, and the detector released rst at 1.0 V at tt and at 1.13 V at ss_cold. The core reaches its final current only from about 1.3 V at tt and 1.35 V at ss_cold, because its pfet_01v8 mirror needs about 1.15 V of gate drive at 2.5 uA. Below that every reference made from the core sinks with the supply, and a detector that compares the supply with it releases early. The copy of the flat DAC reference failed the same way, and its CTAT branch is 12% low at 1.45 V at ss_cold.

The detector now needs no reference. The tap drives a unit nfet_01v8 and eight units over a resistor, and the unit side wins only where the resistor carries the PTAT current that balances their gate-source voltages. The tap at the trip is then that gate-source voltage plus a PTAT drop over two more units, which is nearly flat: on the first version, with seven units of PTAT drop, the rising trip went from 1.58 V at ss_cold to 1.89 V at ff_hot, and with two it stayed between 1.12 and 1.15 V at all five corners before the divider was set. Below the trip the eight units always win, also in weak inversion, so the reset holds at any supply.

The detector released rst after pd
----------------------------------

Three faults of the detector's start were met in the reset_trip bench with pd released at 1.0 V:

- The eight units carry about 0.4 pF of gates on the tap, behind about 0.25 MOhm of divider, so the tap settled some 1 us after pd fell. The divider now has capacitors in its own ratio across it.
- The mirror's gate starts from its power-down level and settles slowly, and while it did, the output read as released at ss_hot and ff_hot. The mirror's diode now sits on the unit side, so the output reads as held until the mirror has settled.
- A PMOS switch at the top of the divider does not conduct at 1.0 V at ss_cold. The divider and the detector are now cut at the bottom by nfet switches, which conduct from about 0.7 V.

On a 1 us ramp from zero, the output still rose with vdd_rx between 0.65 and 0.9 V at tt, where no device holds it, and rst was released between 0.70 and 0.92 V. A 25 fF capacitor to vss_rx on the output holds it low there. A 100 fF capacitor did as well, but slowed the detector so much that the trips moved by about 100 mV on the 0.1 mV/ns ramp.

Power-on reset results
----------------------

The figures below come from `signoff sim signoff/link.toml reset_trip --corner CORNER` and `signoff sim signoff/link.toml poweron --corner CORNER`, on the schematic of the bias block, with the front end extracted in the poweron bench. No mismatch was applied except where the seeds are named.

========= ============ ============ ==============
corner    rising_v     falling_v    hysteresis_mv
========= ============ ============ ==============
tt        1.504        1.367        137
ss_cold   1.526        1.366        160
ss_hot    1.547        1.403        144
ff_hot    1.519        1.405        114
ff_cold   1.481        1.356        125
========= ============ ============ ==============

Every rising trip is at or below 1.55 V and every falling trip above the 1.30 V floor, but the hysteresis misses its 100 mV bound at every corner. The divider alone gives about 60 mV. The rest is the detector's delay, about 250 ns near the trip on its currents of about 1 uA, which moves both trips on the 0.1 mV/ns ramp. The same delay lets a dip at 1.6 V/us reach 1.27 V before rst is asserted (poweron bench at tt). A detector with more current or smaller gates, or a gain stage after it, is the next step and was not tried.

In the poweron bench at tt (1 us ramp, Din low) the link gave no error after its first correct edge, Dout was never high with Din low, and the first correct edge came 51 ns after the reset released at the end of the deep dip. At ss_cold with the 10 us ramp, on a version of the detector without the capacitor on its output, the same figures were 0 errors, 0 ns and 52 ns.

With 20 mismatch seeds at ss_cold (`signoff sim signoff/link.toml reset_trip --corner ss_cold --samples 20`), the rising trip ran from 1.491 to 1.577 V, 4 seeds over 1.55 V, the falling trip from 1.330 to 1.420 V, and the hysteresis from 156 to 165 mV. The seeds at ff_hot were not run. The rows reset_rising_seeds, reset_hysteresis and reset_hysteresis_seeds are therefore missed, and the detector's delay is the cause of the hysteresis and of about 40 mV of the rising trip.

The same delay reaches the enable sequence, because rst is held until the detector has settled after pd falls. With the power-on reset in place, `signoff sim signoff/link.toml enable --corner ss_cold -j 2` gave 200.0 ns on enable_time (0 ns on enable_quiet), against 120.3 ns before, and the startup bench at ss_cold gave ready at 141.8 ns after pd with bias_ns still 72.5 ns. One attempt at a faster detector, with its resistor cut to one unit so that it runs on about 2.6 uA, moved the trip by up to 0.4 V between corners, because the PTAT drop then no longer balances the gate-source voltage, and it was set aside. enable_time is therefore missed until the detector is made faster.

The power-on reset was slow near its trip
-----------------------------------------

The first detector compared the unit's mirrored current with the eight units' drain current on one node, porout, which carried eight drains, the mirror and a 25 fF capacitor, and had to swing to half the supply. Near the trip the difference current grows slowly on the 0.1 mV/ns ramp, so that node took some 250 ns to decide, and its delay made most of the measured hysteresis. Both sides of the detector now have diode loads, and the two currents are copied onto a light node, porbad, through a pfet copy of the eight units and an nfet mirror of the unit. porbad is high while the reset is held, and a pfet presets it high in power-down. The divider gives the static hysteresis from two and a half units. The 25 fF capacitor is no longer needed, because the copies hold porbad high at a low supply (the poweron bench at tt with its 1 us ramp gave no early high).

A second stage alone (an nfet on porout against a copy of the unit current) cut the triangle's hysteresis from 131 mV only to 114 mV at tt, because porout itself was still slow. Three hysteresis units then gave 93 to 102 mV on the triangle against 77 to 80 mV on a ramp ten times slower, so the divider now has two and a half.

The detector's currents rise with the supply above the trip, because the tap then overdrives the cell, so the reset draws more than its 5 uA budget line at 1.8 V. pd still cuts the divider and the detector.

The table gives the trips on the reset_trip bench's triangle (`signoff sim signoff/link.toml reset_trip --corner CORNER --samples 0`, bias block schematic). A run outside CI at a ramp of 0.01 mV/ns, with three hysteresis units, gave trips 8 to 12 mV inside those of the triangle at every corner, which is the detector's remaining delay.

========= ============ ============ ==============
corner    rising_v     falling_v    hysteresis_mv
========= ============ ============ ==============
tt        1.460        1.375        84.5
ss_cold   1.476        1.386        90.2
ss_hot    1.491        1.405        86.5
ff_hot    1.483        1.400        82.5
ff_cold   1.447        1.365        82.4
========= ============ ============ ==============

With 20 mismatch seeds (`signoff sim signoff/link.toml reset_trip --corner CORNER --samples 20 -j 2`) on the final bias block, the rising trip ran from 1.428 to 1.560 V at ss_cold and from 1.444 to 1.562 V at ff_hot, the falling trip from 1.339 to 1.471 V and from 1.362 to 1.477 V, and the hysteresis from 88.5 to 93.3 mV and from 81.5 to 85.5 mV. Sample 10 is over 1.55 V at both corners, so reset_rising_seeds is missed. The same detector before the vcm buffer was added gave 1.430 to 1.518 V and 1.440 to 1.509 V, because the added devices change which draw each device takes. The copies add mismatch (sigma about 28 mV on each trip, against about 21 mV on the first cut), and the window from a 1.30 V falling trip to a 1.55 V rising trip, less the hysteresis and the 44 mV spread of the corners, leaves room for only about 2.5 sigma. Larger copies, or a hysteresis of two units with the trip centred about 10 mV lower, are the next steps and were not tried.

Because the detector decides within the core's own start, rst no longer waits for it after pd falls. On the final circuit `signoff sim signoff/link.toml enable --corner ss_cold` gave 108.4 ns on enable_time and 0 ns on enable_quiet, and the startup bench at ss_cold gave ready at 70.4 ns after pd.

vcm moved with the fast ground swing
------------------------------------

The replica's output resistance of about 25 kOhm let the common-mode current of a fast ground swing move vcm by about 1 V at 200 V/us. A follower cannot lower it here. An nfet with its source at vcm (0.93 V at ss_cold) needs its gate at about 1.57 V for 1 uA with W of 10 um, even as nfet_01v8_lvt, which leaves no headroom under 1.62 V. A pfet with its source at vcm sits in an n-well at vdd_rx and would need its gate below vss_rx. vcm is therefore held by a transconductance amplifier whose differential pair compares vcm with the replica (now vref), with push-pull mirrors of eight units on each side. Its tail of one core unit (about 2.5 uA) and the mirror ratios give about 14 uA of its own. A 3.7 pF MIM capacitor on vcm carries the swing's current. A swing that runs over the full 2 V displaces 400 fC through the two 100 fF coupling capacitors, whatever its slew rate, so the reservoir with the 0.8 pF of the input network holds it within about 45 mV, and the amplifier restores vcm between swings. The load capacitor sets the dominant pole, and by hand the mirror poles (about 68 MHz) lie well above the unity-gain frequency (about 10 MHz). At ss_cold, where the gain is lowest against the reservoir, vcm in the swing_fast bench runs as a triangle between 0.891 and 0.974 V and turns at each current reversal without ringing, which is the step response that the bench shows. No .ac phase margin was run.

The reservoir takes about 4 pC to charge, so the amplifier's tail runs on a supply-driven nfet until the vcm detector sees vcm good. With 1 um by 1 um pfet mirror units the boosted tail could not pass through the diodes at ss_cold, and ready rose 103 ns after pd, which put the first edge of the enable bench at 160.1 ns. The pfet units are now 2 um by 0.5 um. vcm then overshoots by about 45 mV at ss_cold and settles over some 150 ns, so the swing_fast bench starts its swing at 300 ns, 100 ns after the data.

The fast swing results
----------------------

The figures below come from `signoff sim signoff/link.toml swing_fast --corner CORNER` and the other benches named, with the front end extracted and the bias block schematic.

============================================== ============ =======================================
run                                            figure       value
============================================== ============ =======================================
swing_fast, ss_cold                            errors       0
swing_fast, ss_cold                            vcm_mv       46.2 (vcm at 0.932 V before the swing)
swing_fast, ff_hot                             errors       0
swing_fast, ff_hot                             vcm_mv       44.8
swing at 200 V/us, ss_cold, vdd_rx at 1.98 V   errors       0 (53 bits lost before the buffer)
swing at 200 V/us, ss_cold, vdd_rx at 1.98 V   vcm_mv       43.5, stress_v 1.906 V
supply, tt                                     current_ua   304.6 (281.7 before)
powerdown, ff_hot                              current_ua   1.381 (1.08 before)
startup, ss_cold                               ready_ns     70.4, bias_ns 81.1
============================================== ============ =======================================

The 200 V/us case ran once outside CI, from a copy of the swing_fast deck with 10 ns ramps, through `signoff sim` with `--at vdd_rx=1.98`. The rows swing_fast_errors and vcm_swing run at ss_cold and ff_hot only. ss_cold has the smallest pulse and the highest vcm, and ff_hot has the lowest vcm and the least gain in the buffer, and the swing bench with these two runs stays within its 10 CPU-minutes of CI (about 82 s a corner for swing, 85 to 100 s for swing_fast).

The hold-low gate closed in the trim search
-------------------------------------------

The restart of the search from the pins (Trim from the pins, failure 2) fired again in `signoff sim signoff/link.toml trim --corner tt --samples 0 -j 1` (front end extracted, nominal seed). Its search deck was then rerun with the nodes of the post-amplifier's gate saved. The latch flipped high during the rising hold at +38 mV with code 9, and ngspice crossed the whole flip in one step of 5 ns, from 3583.9 ns to 3588.9 ns, in which lo fell from 1.73 V to 0.01 V. At the end of that step en was at 0 V and enb at 1.75 V, and en1 and en2 later rose to 2.3 V and 2.5 V, above the supply. The gate then held Dout low with the latch high, so the hold read "holds" and the choice kept code 9. The restart at the next falling preset opened the gate again, but the wrong decision stood.

In the circuit, enb can only be pulled up through ready, through pdb, or through the series path whose upper device has en itself on its gate, so an open gate cannot close while ready and pd hold. Over a step that is long against the gate's small nodes, though, both states of the gate are solutions once lo is low, and the trapezoidal rule rings on those nodes. The table gives the gate's state in the same search deck at other settings (reruns of the run's own deck, front end extracted, up to the falling preset that follows the rising search).

=====================================================  ===============================================
search deck                                            hold-low gate
=====================================================  ===============================================
trapezoidal, 0.5 ns and 2 ns maximum step              open through every flip, en within 3 mV of vdd_rx
trapezoidal, 3, 4, 6, 7, 10 and 20 ns                  open
trapezoidal, 5 ns                                      closed at the flip at 3584 ns
trapezoidal, 5 ns, chgtol of 1e-16                     closed at a flip at 1292 ns and opened at the next
                                                       preset, so the hold at code 8 read "holds"
closing path weakened (w=0.42 l=1), 5 and 10 ns        open at 5 ns, closed at 10 ns with chgtol of 1e-16
Gear, 5 ns and 10 ns                                   open
=====================================================  ===============================================

Sizing therefore cannot cure it, and cells/postamp.spice is unchanged. The narrower pull-up of en that preceded the fix in The hold-low gate closed at slow, cold corners with low passives was put back in a copy of the idle bench at ss, -40 C, 1.62 V with low passives, and en stayed above 1.617 V at its 1 ns step, so that earlier case may have had the same cause. Note that a flip which follows a Din edge is resolved, because the edge's breakpoint shortens the step, while a flip that grows out of a slow drift under a DC hold is not.

The search deck now integrates with Gear at its 5 ns step. The bench reads out_p - out_n with every Dout reading and fails the sample where they disagree, because a closed gate would otherwise give a wrong decision without a sign. The pd restart is gone, because it re-armed the gate after the wrong decision had been made. In the rerun of the same command, the rising hold at +38 mV with code 9 flips, the codes are 10 and 10, the search takes 12 holds and 7.0 us, and the error is 1.99 mV (1.62 mV with the codes 9 and 10 of the closed gate).

Gap between holds and ramps
---------------------------

Each line of the table in Codes from the pins against codes from the preamp inputs bounds the gap between the ramp reading of a code and the DC threshold that the holds find. Where the pins keep the preamp's code c, c flips at 40 mV and holds at 38 mV, so the gap lies between the ramp reading less 40 mV and the reading less 38 mV. Where the pins take c + 1, c flips at 38 mV, so the gap is at least the reading less 38 mV.

===========================  =====  ======  ======================
seed and edge                code   ramp    gap
===========================  =====  ======  ======================
10, rising                   15     40.92   at least 2.92 mV
9, falling                   8      40.00   at most 2.00 mV
18, falling                  9      40.14   0.14 to 2.14 mV
nominal, rising (run above)  9, 10  38.43,  above 0.43 mV at 9,
                                    41.99   below 1.99 mV at 10
===========================  =====  ======  ======================

The first two lines cannot share one gap, so the gap moves by at least 0.9 mV between codes and seeds and is not one offset that a lower hold level could take out. Both of those lines rest on readings that a closed gate cannot make: a flip on a rising hold, and a falling hold read after a preset that showed Dout high. The decisions are all made at 27 C, typical process and 1.8 V, so the gap at the other corners does not enter the codes. The holds at 40 mV and 38 mV are therefore kept, and the datasheet's procedure should give those levels at the test pins, as the trim bench applies them.

CI time, second pass
--------------------

The table compares each cut with the same deck before it, from `signoff sim signoff/link.toml BENCH --corner CORNER --samples 0 -j 1` or a rerun of that run's deck with the one line changed (front end extracted, the other blocks as schematics). CPU is user and system time of one run. Other work shared the machine, so times of different runs can differ by about 20%.

============  =======  ========================================  ========================================  ==================
bench         corner   before                                    after                                     margin / 10
============  =======  ========================================  ========================================  ==================
link          ss_cold  100 ps: 0 errors, 4.6524 ns, 0.2910 ns,   250 ps: 0 errors, 4.7209 ns, 0.2451 ns,   0.33 ns, 0.17 ns
                       82 s                                      36 s
swing         ss_cold  100 ps: 0 errors, 1.5523 V, 81 s          250 ps: 0 errors, 1.5523 V, 39 s          0.04 V
fast          ss_cold  100 ps: 0 errors, 49 s                    250 ps: 0 errors, 27 s
supply        tt       100 ps: 281.73 uA, 45 s                   250 ps: 281.78 uA, 24 s                   11.8 uA
enable_short  tt       pd for 200 ns: 62.00 ns, 3.4 s            pd for 1 us: 61.89 ns, 4.7 s              8.8 ns
enable        ss_cold  pd for 200 ns: 120.28 ns, 66 s            pd for 1 us: 120.27 ns, 99 s              3.0 ns
idle          ss_cold  1 ns: 4.4929 ns, 0.6037 ns, 54 s          2 ns: 4.9296 ns, 0.8313 ns                0.35 ns, 0.14 ns
                                                                 5 ns: 4.9401 ns, 0.8418 ns, 16 s
============  =======  ========================================  ========================================  ==================

The link, swing, fast and supply benches now run at 250 ps. At 500 ps the link bench took 17 s but moved the distortion by 0.24 ns, more than a tenth of its margin. The short enable bench holds pd for 1 us again, at about 1 s more a run. The enable bench keeps its 200 ns hold, because the 1 us hold at its 1 ns step cost about 30 s more a run at ss_cold, and one transient cannot take a coarse step in power-down and a fine one after it. The idle bench keeps its 1 ns step, since 2 ns already moved both figures by more than a tenth of their margin, and its figures at 1 ns may not have converged either. stress_powerdown is now judged at ff_hot and ff_cold, where the supplies are highest, so the power-down bench runs at those two corners alone.

A rerun of the same idle deck at a 250 ps step gave 4.7190 ns and 0.2448 ns in 173 s, close to the link bench at 250 ps (4.7209 ns and 0.2451 ns). The idle bench's 1 ns step therefore reads the delay after a long idle 0.23 ns short and its distortion 0.36 ns long at ss_cold. Both rows keep a wide margin either way, but the idle figures of the datasheet come from the 1 ns step. The finer step would add about 10 CPU-minutes to the whole run at five corners, and it was not taken.

The model bench at tt (`signoff sim signoff/link.toml model --corner tt --samples 0 -j 1`) gives 3.19% on model_delay and no error in the PRBS-15 record, as in the whole run of commit 01ea377, in 77 s of CPU.

The rising trip missed its bound on one seed
--------------------------------------------

With the vcm buffer in place, 20 seeds of the reset_trip bench put sample 10's rising trip at 1.5601 V at ss_cold and 1.562 V at ff_hot, over the 1.55 V bound, while the lowest falling trip was 1.339 V, 39 mV above the 1.30 V floor. The trips were therefore placed too high in the window rather than spread too wide. The last unit of the divider's upper string is now a third of a unit (l = 10.3 um), which lowers both trips by about 1.8%. The poweron bench's shallow dip moved from 1.45 V to 1.42 V with them, so that it still stops about 40 mV above the highest falling trip of the five corners.

`signoff sim signoff/link.toml reset_trip` (schematic bias block) then gives:

=======  ==========  ===========  ===============
corner   rising (V)  falling (V)  hysteresis (mV)
=======  ==========  ===========  ===============
tt       1.4352      1.3525       82.7
ss_cold  1.4518      1.3630       88.8
ss_hot   1.4660      1.3815       84.5
ff_hot   1.4570      1.3775       79.5
ff_cold  1.4226      1.3425       80.1
=======  ==========  ===========  ===============

With 20 seeds at ss_cold and at ff_hot (`--corner ss_cold,ff_hot --samples 20`) the rising trip runs from 1.4044 to 1.5355 V, the falling trip from 1.317 to 1.4525 V and the hysteresis from 79.0 to 92.3 mV, so every seed row is met with about 15 mV to spare at each end. Each trip's sigma is about 28 mV, so a larger seed count will find seeds outside the window. The poweron bench at ss_hot (1 us ramp, Din high) and at ss_cold (10 us ramp) gave no error, no early high and a recovery of 60.0 and 68.2 ns.

A multi-corner run of the reset_trip bench first stopped with a configuration error, because the deck never uses the transmit supply that the corners set. The reset rows now say so in their reasons.

CI time, third pass
-------------------

The table gives the CPU time (user and system) of one run of each bench at the corner that binds its slowest row, and the runs that signoff/link.toml and its locked limits ask for. Each time comes from `signoff sim signoff/link.toml BENCH --corner CORNER -j 1` under /usr/bin/time, with the front end extracted and the other blocks as schematics, and with at most two simulations at a time on a machine that other work shared. A bench whose rows all have samples ran with `--samples 2`, and its time is half of that. Every corner is counted at the time of the binding one. A row runs at each corner unless it names fewer, a row with samples runs its samples alone (at tt unless it names corners), each setting of `at` is a run of its own, and each fault reruns its row at that row's corners. You can repeat the timing and the count with `make ci-time` (scripts/ci_time.py). The count leaves out pytest, `make layout`, `make model` and `signoff run signoff/frontend.toml`.

=======================  =====  =======  ============  ===========  ============  ===========
bench                    runs   corner   before (s)    after (s)    before (min)  after (min)
=======================  =====  =======  ============  ===========  ============  ===========
link                     25     ss_cold  47.0          47.0         19.6          19.6
link_trimmed             20     ss_cold  56.0          53.2         18.7          17.7
trim                     100    tt       18.0          13.9         30.0          23.1
enable                   5      ss_cold  93.6          93.6         7.8           7.8
enable_codes             1      ss_cold  330.4         330.4        5.5           5.5
enable_short             40     ss_cold  7.4           7.4          4.9           4.9
enable_short_codes       5      ss_cold  20.4          20.4         1.7           1.7
enable_short_trimmed     40     ss_cold  17.9          14.6         11.9          9.7
enable_phase             3      ss_hot   213.0         145.9        10.6          7.3
enable_phase_codes       1      ss_hot   655.1         424.5        10.9          7.1
powerdown                2      ff_hot   131.8         131.8        4.4           4.4
poweron                  5      ss_cold  71.7          71.7         6.0           6.0
reset_trip               45     ss_cold  4.8           4.8          3.6           3.6
swing                    5      ss_cold  50.3          50.3         4.2           4.2
swing_fast               2      ss_cold  101.6         101.6        3.4           3.4
model                    5      ss_cold  91.4          67.0         7.6           5.6
idle                     5      ss_cold  64.0          20.4         5.3           1.7
startup                  5      ss_cold  76.4          30.4         6.4           2.5
fast                     5      ss_cold  33.1          33.1         2.8           2.8
supply                   1      tt       31.4          31.4         0.5           0.5
hold                     1      ss_cold  38.4          38.4         0.6           0.6
ramp                     5      ss_cold  10.2          10.2         0.8           0.8
loop                     5      ss_cold  1.8           1.8          0.1           0.1
fault bias_startup       5      ss_cold  76.4          (removed)    6.4
fault reset_hysteresis   5      ss_cold                 4.8                        0.4
fault model_record       5      ss_cold  91.4          67.0         7.6           5.6
total                                                               181.5         146.8
=======================  =====  =======  ============  ===========  ============  ===========

The trim time before is that of ss_cold (18.0 s against 17.5 s at tt) and after that of tt, where all 20 seeds ran. The poweron time is the mean of its 1 us and 10 us runs at ss_cold. Against the lines of the budget, the link with its seeds takes 37.3 CPU-minutes of 30, trim 23.1 of 25, the enable group 43.9 of 20, powerdown 4.4 of 5, poweron and reset_trip 9.6 of 12, swing and swing_fast 7.6 of 10, model 5.6 of 7, the rest 9.0 of 6 and the faults 6.0 of 5. The whole link is therefore still about 42 CPU-minutes over the 105 that leave margin for the redrawn front end, and over the 120 of the plan.

Cuts
~~~~

Each cut was run against the same bench before it at the corner named (front end extracted).

=============  =======  =========================================  =========================================  ===================
bench          corner   before                                     after                                      margin / 10
=============  =======  =========================================  =========================================  ===================
trim search    tt       400 ns holds, 150 ns far end, 5 ns Gear:   300 ns holds, 60 ns far end, 10 ns Gear:   0.68 mV
                        seed 3 failed, worst error 3.24 mV over    all 20 seeds pass, worst error 3.24 mV
                        the other 9 of seeds 1 to 10               (seed 10)
enable_phase   ss_hot   shared pd, 100 ns release, 0.1 ns step:    own pd a copy, 20 ns release, 0.25 ns      4.6 ns
                        103.56 ns, 0 ns early, Din 1.31 to         step: 104.12 ns, 0 ns early, Din 0.51 to
                        12.81 ns before rst                        12.01 ns before rst
startup        ss_cold  1 ns: bias 81.10 ns, postamp 2.74 ns       5 ns: bias 80.54 ns, postamp 2.74 ns       1.9 ns, 9.7 ns
model          ss_cold  0.1 ns: 0.93 %, 0 bits                     0.25 ns: 0.69 %, 0 bits                    1.4 %
idle           ss_cold  1 ns: 4.492 ns, 0.604 ns                   5 ns with a 250 ps grid at the edges:      0.33 ns, 0.18 ns
                                                                   4.643 ns, 0.279 ns
=============  =======  =========================================  =========================================  ===================

The idle bench's figures were wrong before the cut, so its line compares them with the same deck at a 250 ps step (4.719 ns and 0.245 ns in 173 s, CI time, second pass). The grid reads 0.08 ns less delay and 0.03 ns more distortion than that run, which is close to what the link bench showed between 250 ps and 100 ps. The grid is a flat PWL source whose corners are ngspice breakpoints every 250 ps, from 2 ns before each measured Din edge to 8 ns after the last, because one transient can have only one maximum step. Gear integration at the old 1 ns step gave 4.510 ns and 0.336 ns in 62 s, and was not taken.

The phase bench drove the pd pins of its six links through one 1 kOhm resistor, so its rst fell 0.3 to 0.4 ns later than in the one-link release run, and its earliest Din edge came 1.31 ns before rst instead of 0.5 ns. Each copy now has its own resistor and the phases land within 0.01 ns of their targets. The release run stops once rst has fallen below 0.3 V. The same bench gave 183.02 ns at codes (31, 31) on enable_phase_codes at ss_hot (184.45 ns before), so that row is still missed.

The model bench's transistor runs take the 250 ps of the link bench, at which the delay row is judged. On a patched copy with restore_pullup_long at ss_cold, the model gave 35.2 % on model_delay and 960 bit errors on its record, so model_record still catches that fault. At the 5 ns step of the startup bench, ready came 1.8 ns and vcm 4.9 ns earlier at ss_cold, and no row judges either.

The search lowers the rising code by one on seeds 2, 5, 6 and 10 and the falling code by one on seeds 5 and 6 against the 400 ns holds, because a latch held within a fraction of a millivolt of its threshold has less time to flip. The readings of the new codes are nearer the target (seed 5 reads +39.50 and -39.50 mV against +42.74 and -43.23 mV), and the worst error over the seeds is the same. The 60 ns far end is enough for a threshold 27 mV beyond its target, and six source time constants after it leave at most 0.4 mV of the far end's distance, inside the 0.5 mV that the bench accepts for a hold that did not flip. The Dout against latch check passed on every decision of the 20 seeds.

Steps that were tried and not kept: the enable bench at a 2 ns step gave the same 108.31 ns at ss_cold but took 117 s against 94 s in runs made at different loads, so no saving could be shown.

The trim search closed the hold-low gate on seed 3
--------------------------------------------------

`signoff sim signoff/link.toml trim --corner tt --samples 10 -j 1` on the 400 ns holds and 5 ns Gear step of the search failed seed 3: Dout read low with the latch high at 4950.5 ns, during the far-end set that followed a falling hold which flipped. That flip grows out of the slow approach of the input through the tester's 1 kOhm and 50 pF, so no breakpoint shortens the step, and the gate rang closed as described in The hold-low gate closed in the trim search. The check of Dout against the latch caught it, so threshold_trimmed would have failed at tt. The same seed passes with a 2 ns step, with trtol=1 at 5 ns and 10 ns, and with the present 300 ns holds at 10 ns (codes 10 and 12 in every case). trtol=1 cost about 40% more search time and was not taken. The search now relies on the check to fail a sample whose gate closes.

The reset rows stopped signoff at several corners
-------------------------------------------------

`signoff sim signoff/link.toml reset_trip --corner tt,ss_cold` ended with SIGNOFF ERROR, because the reset_trip deck never uses {vdd}, which the corners set. The bias block runs from the receive supply alone, so reset_rising, reset_falling and reset_hysteresis now give that as their reason, as the rows with samples already did. A whole run would have stopped there.

The planted circuit fault
-------------------------

The fault on bias_startup reran the startup bench at five corners. The new fault, tests/faults/hysteresis_switch_on_pdb.patch, wires the gate of the power-on reset's hysteresis switch (xnhyst) to pdb, the net of the divider switch on the next line, instead of hold. reset_hysteresis then catches it on the reset_trip bench at about 5 s a corner.

=======  ===========================  ===========================
corner   hysteresis_mv, clean         hysteresis_mv, with the slip
=======  ===========================  ===========================
tt       84.69                        19.19
ss_cold  90.33                        22.62
ss_hot   86.5                         20.02
ff_hot   82.5                         16.52
ff_cold  82.4                         17.13
=======  ===========================  ===========================

The clean figures at ss_hot, ff_hot and ff_cold are those of The power-on reset was slow near its trip, and the others are from the same runs as the slip (`signoff sim signoff/link.toml reset_trip --corner CORNER --samples 0` on patched and clean copies, bias block schematic).

Slips of the beta multiplier itself were tried first on the loop bench, which takes about 1 s a corner. Its loop gain is near 1 / (1 + ln(K m)), with m the mirror ratio, so a slip has to bring K m below about 1.5 to fail the 3 dB row, and there the core has no running state.

================================================  ==============================================================
slip                                              loop bench at the five corners
================================================  ==============================================================
K devices drawn w=1.0 l=8.0                       core at zero current, no figure
diode xpcore2 at w=20                             core at 0.36 to 0.66 uA, no figure
diode xpcore2 at w=8.0                            7.29 to 8.26 dB, met
unit mirror xpcore1 at w=0.47                     9.14 to 10.21 dB, met
unit mirror xpcore1 at w=0.42                     -5.24 dB at ss_hot, 9.6 to 10.2 dB elsewhere
xpsense as a full mirror unit, or xnsense at w=4  unchanged, the start-up stays off
core resistor at l=6.2                            6.42 to 18.87 dB, met
================================================  ==============================================================

Only the narrow unit mirror failed the row, and only at ss_hot, where the start-up's injectors stayed on, so it was not kept. Two reset slips were also tried: the hysteresis switch on holdb made the reset oscillate and the bench fail with no figure, and a whole unit in place of the half unit gave 93.1 to 101.6 mV, which misses only at ss_cold.

What is left
~~~~~~~~~~~~

The enable group is the largest gap. The enable bench runs its four phases as four links in one deck, and every copy's edges shorten the steps of all four, so one run takes 93.6 s at ss_cold while the one-link enable_short takes 7.4 s. Running each phase as a deck of its own, and the same for the six links of the phase bench and the three copies of the powerdown bench, is the next cut and was not tried. The link bench and its seed twins (37.3 CPU-minutes) were not cut, because 500 ps already moved the distortion by more than a tenth of its margin.

The steering trim DAC
---------------------

Each trim DAC keeps all 31 of its units on at every code. A unit is an nfet_01v8 of w=1, l=2 that mirrors the 28-unit reference diode on idac, under its own nfet_01v8_lvt cascode of w=0.5, l=0.5 whose gate is on vcm, so every unit sits at the same drain voltage whatever its code bit. The units of bit k (2^k of them) share one pair of nfet_01v8_lvt switches of w=1, l=0.15. For a 1 the group sinks from the bottom end of R_T (gate_n), and for a 0 it sinks from the top end (gate_p). A second bank of 31 cascoded units feeds a pfet_01v8_lvt mirror of w=4, l=4, which sources the full scale into gate_p. Only code x I_u then flows through R_T, and only the mismatch of the fixed source against the sum of the steered units reaches vcm. The inverted bits come from a static inverter on vdd_rx for each bit pin, inside the cell.

The code mirror and the replica now run at full scale at every code, so their operating point no longer depends on the code. An off switch has its gate at vss_rx and both ends near vcm, so its leakage only moves current between the two ends of R_T of its own group and adds nothing to the code current. pd pulls idac to vss_rx, which cuts every unit, the fixed source and the replica, and the inverters draw only leakage.

The replica's difference is formed in one place. A pfet_01v8_lvt diode on the n-side drain is copied into the p-side drain, and a third pfet_01v8_lvt diode on the p-side drain carries the difference alone. That difference is mirrored into an nfet_01v8 diode and out through three hold units, as before. Only the smaller drain current passes through a mirror before the subtraction, so the difference is no longer taken between two large copies. The four PMOS devices are w=2.67, l=4 for area.

To check the code range, the ramp bench was copied with both codes at 0 and at 31 and run on attempt a4 below, the committed netlist (private configuration, schematic, no mismatch).

=======  =======  ===========  ============
codes    corner   rising (mV)  falling (mV)
=======  =======  ===========  ============
0, 0     tt       5.29         -5.29
0, 0     ss_hot   6.82         -6.83
31, 31   tt       111.93       -111.97
31, 31   ss_cold  101.47       -101.33
=======  =======  ===========  ============

At codes 0 the latch keeps a regenerative window that contains zero, set by its own hysteresis. The latch still flips at code 31, so the top codes are not clamped.

Threshold matching
------------------

The untrimmed threshold is the sum of an offset that both thresholds share (input pair, latch loads) and a part of each threshold's own (its replica and DAC). The shared part dominated once the difference mirror was changed, so the input pair was made wider for transconductance and moved nearer weak inversion (gm/Id of about 20 at ss_cold). The replica pairs keep a third of its width on a third of its tail. The load capacitors shrink from 146 fF to 126 fF a unit so that each input node keeps its capacitance with the wider gates. The input pulse was not measured again (frontend_pulse bench).

Attempts
~~~~~~~~

Sigma is over 20 mismatch seeds at tt, from `signoff sim signoff/link.toml ramp --corner tt --samples 20 --schematic -j 2` (a4 and a6 from the trim runs below). The nominal thresholds are from the ramp bench without mismatch, and the delay from the link bench at ss_cold (schematic).

====  =================================================================  ===============  ==============  ============
run   change                                                             sigma rise/fall  tt / fs_hot     link ss_cold
                                                                         (mV)             nominal (mV)    delay (ns)
====  =================================================================  ===============  ==============  ============
a0    run 39 of Threshold over corners                                   10.7 / 12.0      40.2 /
a1    steering DAC, one-copy difference, replica and loads as in run 39  9.3 / 10.5       38.9 /
a2    a1 with the input pair at w=12 and the replica at w=4              5.8 / 7.2        38.2 /          3.68
a3    a2 with latch loads w=3 and 3.45, l=0.75                           5.3 / 6.5        40.9 /          5.09
a4    a2 with the input pair at w=16 and the replica at w=5.33           5.3 / 6.8        38.1 / 30.9     3.91
a5    a4 with pfet_01v8 latch loads                                      3.9 / 4.2        40.3 /          26 bits lost
a6    a4 with the latch loads of a3                                      4.9 / 6.1        41.0 / 35.9     5.45
====  =================================================================  ===============  ==============  ============

A diagnostic run of a3 with latch loads of 16 times the area (w=12 and 13.8, l=3) brought the shared offset only from 5.1 to 4.2 mV, and one with the input pair at four times the area (w=24, l=1) brought it to 4.5 mV, so the two take about equal shares. The loads of a5 stalled the latch at ss_cold (see Standard-threshold latch loads stalled the latch at ss_cold). a4 is the committed netlist.

The nominal code drifted to 30.9 mV at fs, 125 C on a4 while the replica's V_T there rose to 43.7 mV, against 38.4 mV at tt. At code 0 the window is about the same at both corners (5.3 mV at tt and 5.6 mV at fs_hot), so the loss is in the gain from V_T to the threshold, which falls from 0.85 at tt to 0.58 at fs_hot. The latch flips where the input device pulls its drain below the cross-coupled PMOS, so the flip point follows the PMOS's own inversion level, which the replica's diode loads do not copy. Longer latch loads at the same W/L run nearer strong inversion, where that share is smaller, and a6 reads 35.9 mV at fs_hot. Its loads are slower, though, and with 15 fF more on each latch output the link bench at ss_cold gave 13.4 ns of delay and 5.88 ns of pulse-width distortion, and the idle bench failed (see Latch outputs with added load). a6 was dropped for that reason, and the drift at fs_hot stays open.

Headroom
~~~~~~~~

Operating point at 560 ns of the ramp bench on a4 (rising DAC at code 10, latch held low, schematic). The on-side input device is xin_n, which carries the tail current while the latch holds low. Every figure is Vds / Vdsat in volts.

=======  =============  =============  =============  =============  =============  =============
corner   on-side        replica tail   hold unit      DAC unit       unit cascode   full-scale
         input                                                                      cascode
=======  =============  =============  =============  =============  =============  =============
ss_cold  0.486 / 0.063  0.209 / 0.074  0.738 / 0.085  0.332 / 0.051  0.597 / 0.044  0.480 / 0.045
fs_cold  0.613 / 0.064  0.248 / 0.077  0.896 / 0.092  0.368 / 0.053  0.566 / 0.046  0.588 / 0.045
=======  =============  =============  =============  =============  =============  =============

The on-side input device keeps 0.42 V of Vds - Vdsat at ss_cold and 0.55 V at fs_cold.

Trim runs
~~~~~~~~~

The five sign-off corners were run on a6 (`signoff sim signoff/link.toml trim --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 20 --schematic -j 2`, schematic), whose search finds rising codes 8 to 13 and falling codes 7 to 14. The untrimmed sigma is taken over the same 20 seeds at each corner.

=======  ==================  =======================  ===================
corner   trimmed error (mV)  untrimmed sigma (mV)     untrimmed mean (mV)
                             rising / falling         rising / falling
=======  ==================  =======================  ===================
tt       0.53 to 2.15        4.86 / 6.07              40.3 / -40.9
ss_cold  1.12 to 7.58        5.07 / 7.25              37.4 / -38.0
ss_hot   0.42 to 2.58        4.59 / 5.64              39.3 / -39.7
ff_hot   0.08 to 3.93        4.53 / 5.04              40.2 / -40.6
ff_cold  0.37 to 2.68        5.06 / 6.35              40.7 / -41.3
=======  ==================  =======================  ===================

On a6 the trimmed error is within 7 mV at four corners and reaches 7.58 mV at ss_cold (sample 2, falling threshold -32.4 mV). Every threshold at ss_cold sits about 3 mV nearer zero than at tt without mismatch (37.9 against 41.0 mV), and most of that comes from V_T itself, which is 3.6% lower at ss_cold on a4 (37.0 against 38.4 mV at code 10). I_u x R_T is set by the bias block's reference.

The skewed corners come from a private copy of the crossings configuration with the trim bench added (`signoff sim CONFIG trim --corner fs_hot,fs_cold,sf_hot,sf_cold --samples 20 --schematic -j 2`, schematic, same seeds). On a6 each is within the 10 mV that the plan allows there.

=======  ==================  =======================
corner   trimmed error (mV)  untrimmed sigma (mV)
                             rising / falling
=======  ==================  =======================
fs_hot   3.13 to 8.12        4.37 / 4.73
fs_cold  0.46 to 3.42        4.99 / 6.22
sf_hot   0.45 to 2.78        4.48 / 5.67
sf_cold  2.81 to 9.47        4.95 / 7.12
=======  ==================  =======================

At sf_cold the margin is 0.5 mV. Its thresholds sit 5 mV nearer zero than at tt without mismatch (35.9 mV at the nominal code), the same drift that limits ss_cold.

The falling sigma exceeds 6 mV at tt, ss_cold and ff_cold, so the untrimmed aim of 6 mV is missed on the falling threshold. The same 20 seeds are drawn at every corner and in every attempt, and the falling threshold is the larger in each run, so part of that difference belongs to this set of seeds.

On a4, the committed netlist, the same bench at tt gave trimmed errors of 0.16 to 1.79 mV and an untrimmed sigma of 5.32 mV rising and 6.82 mV falling. At the three corners where a6 had the least margin the same seeds gave, on a4 (private crossings configuration, `--corner ss_cold,fs_hot,sf_cold`):

=======  ==================  =======================
corner   trimmed error (mV)  untrimmed sigma (mV)
                             rising / falling
=======  ==================  =======================
ss_cold  1.52 to 8.26        5.65 / 8.56
fs_hot   4.76 to 12.67       4.72 / 5.07
sf_cold  3.14 to 10.82       5.58 / 8.51
=======  ==================  =======================

The committed netlist therefore meets threshold_trimmed_corners (10 mV) at ss_cold but misses the aim of 7 mV there, and misses the 10 mV of the skewed crossings at fs_hot and sf_cold. Both misses come from the gain drift described under Attempts, which the longer loads of a6 halve at the cost of the pulse-width budget. ss_hot, ff_hot and ff_cold and the other two skewed corners were not run on a4.

Other benches
~~~~~~~~~~~~~

Each bench was run through `signoff sim signoff/link.toml BENCH --corner CORNER --schematic` with `--samples 0`, except the seed rows, which used `--samples 10 -j 2`. The netlist is named for each line.

=============================  =======  =======  ===========================================================
bench                          corner   netlist  result
=============================  =======  =======  ===========================================================
link                           tt       a4       0 bit errors, 2.17 ns delay, 0.03 ns pulse-width distortion
link                           ss_cold  a4       0 bit errors, 3.91 ns delay, 0.08 ns pulse-width distortion
link, 10 seeds                 ss_cold  a6       0 bit errors on every seed, delay up to 6.38 ns, distortion up to 1.66 ns
link, 10 seeds                 ss_hot   a6       0 bit errors on every seed, delay up to 3.38 ns, distortion up to 0.78 ns
enable                         ss_cold  a6       first correct edge at 120.9 ns, no early high
supply                         tt       a6       281.2 uA
powerdown                      ff_hot   a6       1.05 uA
=============================  =======  =======  ===========================================================

a6 differs from a4 only in its slower latch loads. The seed rows, enable, supply and powerdown were not run again on a4. The seed that lost one bit at ss_cold on the drawn front end (sample 7) passes on a6. Whether the idac kick of the bias block is still needed was not tested, because it sits in the bias block.

Latch outputs with added load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`python3 scripts/loaded.py --schematic --corners CORNERS` runs the link and idle benches through `signoff sim` on the schematic and reruns each deck with 15 fF more from out_p and from out_n to vss_rx. fs_cold comes from the private crossings configuration through `--config`. The plan's budget is 1.4 ns of pulse-width distortion in this run.

=======  =======  =================  =================  =================  =================
corner   netlist  link pwd, plain    link pwd, +15 fF   idle pwd, plain    idle pwd, +15 fF
=======  =======  =================  =================  =================  =================
ss_cold  a4       0.08 ns            0.11 ns            0.34 ns            0.34 ns
ss_cold  a6       0.15 ns            5.88 ns            0.65 ns            failed
ss_hot   a6       0.20 ns            0.28 ns            0.27 ns            0.46 ns
fs_cold  a6       0.06 ns            0.10 ns            0.05 ns            0.63 ns
=======  =======  =================  =================  =================  =================

On a4 the largest delay with the extra load is 6.05 ns (link bench, ss_cold), against 3.91 ns without it. The loaded runs at ss_hot and fs_cold were not repeated on a4.

Layout
~~~~~~

The front end is to be redrawn from this netlist. The matched groups are:

==========================================================  ===================================================================
devices                                                     arrangement
==========================================================  ===================================================================
xin_p, xin_n (w=16) and each DAC's xrep_p, xrep_n (w=5.33)  input pair interdigitated ABBA with end dummies, both replica pairs beside it in the same orientation and finger width
xdiode_p, xdiode_n, xcross_p, xcross_n                      one row, each pair ABBA, dummies at the ends
xtail0 to xtail2, xtail_ref, both xrtail                    one row of w=8 units, the replica tails inside the row, dummies at the ends
xdac_ref0 to 26, both DACs' xunit and xfull units           one array of w=1, l=2 units, the reference in the middle, each bit group and the full-scale bank of a DAC spread about the centre, dummies around
each unit's cascode (w=0.5, l=0.5)                          next to its unit, so a unit and its cascode tile as one cell
xload_n, xcopy_n, xdiffdiode, xdiffcopy of a DAC            one row of w=8, l=2 devices, each pair in common centroid     
xfolddiode and xhold0 to 2 of a DAC                         one row of two-finger l=2 units, the diode between the hold units
xfulldiode, xfullsource of a DAC                            side by side
R_T units of both DACs                                      one resistor array centred on vcm, with a dummy on each side
==========================================================  ===================================================================

The units, cascodes and switches of a DAC come in three sizes. The front end has 152 DAC units in all, against 90 before, because each DAC adds its full-scale bank, and 124 of them carry a cascode.

Standard-threshold latch loads stalled the latch at ss_cold
-----------------------------------------------------------

With pfet_01v8 in place of the lvt latch loads (attempt a5), the untrimmed sigma fell to 3.9 and 4.2 mV at tt, but the link bench at ss_cold lost 26 bits. The loads' higher threshold put the low output at 0.21 V, below the on-side input device's saturation, and after a flip the rising output took about 80 ns to reach 1.08 V. The lvt loads were kept.

The link benches could not read the schematic's tail net
--------------------------------------------------------

The link, swing and powerdown benches save v(xlink.xfe.xlatch_tail), the name that the extraction gives the latch's tail. On the schematic that net was xfe.xlatch.tail, and the powerdown bench stopped with "no such vector" on the schematic at ff_hot. The preamp now brings its tail out as a port, and the front end names the net xlatch_tail, so both views carry the same name.

CI time, fourth pass
--------------------

Two changes cut the benches whose activity follows known Din edges.

The first is a breakpoint grid. A flat PWL source on its own node (vgrid, 1 MOhm to ground) puts a breakpoint every spacing inside each window, and the transient's maximum step is coarse outside them. After each breakpoint ngspice cuts the step to a tenth of the gap and lets it grow again, so a grid of spacing g steps at about g/4 on average and at most 0.4 g, at about five time points a spacing. A 1 ns grid therefore costs about as much as a plain 250 ps step inside its windows, and a 250 ps grid about four times as much. The link and swing benches take tests/cases/link_grid.spice (1 ns from pd release to the first data, and from 1 ns before each Din edge to 10 ns after it, 5 ns outside). The short enable bench takes tests/cases/enable_grid.spice (2.5 ns, so at most 1 ns a step as before, from 1 ns before the release of pd to the end, 20 ns while pd is held). scripts/patterns.py writes both files. The grid is a stepping aid only and touches no node of the link.

The second runs each link of a multi-link deck as a deck of its own, because every copy's edges shortened the steps of all the others. The enable bench is now a command (`python3 -m measure.coded enable --codes 10,10`) that runs one link a deck at each of the four Din phases, holds pd for 1 us as the verification plan defines the bench, and steps at 20 ns until 1 ns before the release. The phase bench (measure/phase.py) runs its six phases the same way, and the power-down bench (`python3 -m measure.powerdown`) runs Din high, low and toggling as three decks, each link on its own supplies. A mismatch sample keeps one deck with every link in it, so that each link still takes its own draw as before. No CI row runs these benches with samples, but `make seeds` does for the enable bench. Every phase and every code runs before the bench fails on any of them.

Checks against the present form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each line compares `signoff sim signoff/link.toml BENCH --corner CORNER --samples 0 -j 1` on the commit before this pass with the same command after it, or with a rerun of that run's deck with the one line changed (front end extracted, the other blocks as schematics). CPU is user and system time of one run, and other work shared the machine.

=============  =======  =========================================  =========================================  ==================
bench          corner   before                                     after                                      margin / 10
=============  =======  =========================================  =========================================  ==================
link           ss_cold  250 ps: 0 errors, 4.6518 ns, 0.1797 ns,    grid: 0 errors, 4.6751 ns, 0.2812 ns,      0.33 ns, 0.18 ns
                        1.5514 V, 44.9 s                           1.5514 V, 25.7 s
link           ss_hot   250 ps: 0 errors, 2.7973 ns, 0.1123 ns,    grid: 0 errors, 2.8512 ns, 0.1909 ns,      0.52 ns, 0.18 ns
                        1.5601 V, 42.6 s                           1.5600 V, 26.2 s
link, seed 1   ss_cold  250 ps: 0 errors, 5.134 ns, 1.0224 ns      grid: 0 errors, 5.0105 ns, 0.9305 ns       0.29 ns, 0.10 ns
link, seed 2   ss_cold  250 ps: 0 errors, 4.8243 ns, 1.1727 ns     grid: 0 errors, 4.8995 ns, 1.2118 ns       0.32 ns, 0.08 ns
swing          ss_cold  250 ps: 0 errors, 1.5514 V, 43.0 s         grid: 0 errors, 1.5514 V, 25.4 s           0.04 V
enable         ss_cold  four links, pd 200 ns, 1 ns: 108.31 ns,    one link a deck, pd 1 us: 108.48 ns,       4.2 ns
                        0 ns early, 98.5 s                         0 ns early, 31.0 s
enable_codes   ss_cold  (0,0) 108.32 ns, (2,2) 108.32 ns,          (0,0) 108.49 ns, (2,2) 108.49 ns,          4.2 ns
                        (31,31) no edge reproduced, 345.7 s        (31,31) no edge reproduced, 87.5 s
enable_short   ss_cold  1 ns: 103.52 ns, 8.9 s                     grid: 103.48 ns, 7.2 s                     4.6 ns
enable_short   ss_cold  seeds 1 and 2 at 1 ns: 103.34 and          grid: 103.38 and 103.77 ns                 4.6 ns
                        103.79 ns
enable_phase   ss_hot   six links: 104.12 ns, 0 ns early, Din      one link a deck: 104.04 ns, 0 ns early,    4.6 ns
                        0.51 to 12.01 ns before rst, 122.2 s       Din 0.51 to 12.00 ns before rst, 35.8 s
powerdown      ff_hot   three links at 1 ns: 1.3803 uA,            one link a deck, 20 ns in power-down:      0.06 uA, 9 mV
                        1.8900 V, 117.3 s                          1.3803 uA, 1.8901 V, 32.4 s
=============  =======  =========================================  =========================================  ==================

The link bench's distortion moves by up to 0.10 ns, most of a tenth of its margin on seed 1, so both forms were also held against a plain 100 ps step (reruns of the same decks). At the nominal point the 100 ps step gives 4.6520 ns and 0.2969 ns, and each Din edge's delay lies within 0.041 ns of it on the grid against 0.115 ns at 250 ps. On seed 1 it gives 5.0367 ns and 0.8985 ns, within 0.080 ns of the grid edge by edge against 0.118 ns at 250 ps. The grid is therefore nearer the fine step than the 250 ps step that it replaces. A 1.5 ns grid took 20.2 s but moved an edge by 0.125 ns, and a 0.5 ns grid took 34.8 s for no better agreement, so neither was taken. enable_phase_codes at ss_hot gives 183.016 ns at (31, 31), as in the last pass (183.02 ns), in 101.5 s against 424.5 s. The (31, 31) misses of enable_codes and enable_phase_codes are those of Enable at other codes and are unchanged.

Estimate
~~~~~~~~

`make ci-time` (scripts/ci_time.py) timed one run of each bench at its binding corner after these changes. enable_codes was timed again after every phase of a failing code was made to run (87.5 s against the 66.3 s of the first timing, which stopped at the first failing phase).

=======================  =====  =======  ===========  ==========  ===========  ===========
bench                    runs   corner   before (s)   after (s)   before       after
                                                                  (min)        (min)
=======================  =====  =======  ===========  ==========  ===========  ===========
link                     25     ss_cold  47.0         26.6        19.6         11.1
link_trimmed             20     ss_cold  53.2         41.4        17.7         13.8
trim                     100    ss_cold  13.9         18.8        23.1         31.3
enable                   5      ss_cold  93.6         31.9        7.8          2.7
enable_codes             1      ss_cold  330.4        87.5        5.5          1.5
enable_short             40     ss_cold  7.4          5.9         4.9          3.9
enable_short_codes       5      ss_cold  20.4         15.8        1.7          1.3
enable_short_trimmed     40     ss_cold  14.6         13.6        9.7          9.1
enable_phase             3      ss_hot   145.9        37.7        7.3          1.9
enable_phase_codes       1      ss_hot   424.5        101.5       7.1          1.7
powerdown                2      ff_hot   131.8        38.9        4.4          1.3
poweron                  5      ss_cold  71.7         76.2        6.0          6.4
reset_trip               45     ss_cold  4.8          5.5         3.6          4.1
swing                    5      ss_cold  50.3         27.9        4.2          2.3
swing_fast               2      ss_cold  101.6        100.0       3.4          3.3
model                    5      ss_cold  67.0         61.4        5.6          5.1
idle                     5      ss_cold  20.4         23.3        1.7          1.9
startup                  5      ss_cold  30.4         36.1        2.5          3.0
fast                     5      ss_cold  33.1         32.3        2.8          2.7
supply                   1      tt       31.4         36.0        0.5          0.6
hold                     1      ss_cold  38.4         37.0        0.6          0.6
ramp                     5      ss_cold  10.2         11.7        0.8          1.0
loop                     5      ss_cold  1.8          2.0         0.1          0.2
fault reset_hysteresis   5      ss_cold  4.8          5.5         0.4          0.5
fault model_record       5      ss_cold  67.0         61.4        5.6          5.1
total                                                             146.8        116.3
=======================  =====  =======  ===========  ==========  ===========  ===========

The benches that did not change came out 5 to 20% slower or faster than in the last pass, which is the load of the shared machine, and trim was timed at ss_cold (18.8 s) where the last pass took tt (13.9 s). With trim at the last pass's 13.9 s the total is about 108 CPU-minutes. Against the lines of the budget, the link with its seeds now takes 24.9 CPU-minutes of 30, the enable group 21.4 of 20, powerdown 1.3 of 5, swing and swing_fast 5.6 of 10, and trim 23 to 31 of 25.

What is left of the CI time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The link is still about 10 to 16 CPU-minutes over the aim of about 100. The largest lines are now trim and the searches inside link_trimmed and enable_short_trimmed, which this pass did not touch. The fast bench (every window of a 100 Mb/s pattern overlaps the next), swing_fast, poweron and the model bench's transistor runs were not converted to a grid, and the supply bench was left at 250 ps because it runs once. A grid on the model bench's transistor runs would change the characterisation that the model takes its parameters from, so it needs its own check of model_delay before it is taken.

The front end redrawn for the steering DAC
------------------------------------------

layout/frontend.tcl now draws the netlist of The steering trim DAC. Every device is placed at coordinates that the script computes from the sizes at its top, and every wire is drawn from an explicit list. Each device row has a channel of metal 2 tracks above it for its sources and drains and one below it for its gates. A channel lists its tracks by net, and nets whose spans never overlap share a track, which the script checks before it draws the tracks. Metal 3 spines at fixed x positions join a net's tracks across channels, and the script stops if two spines or lines come closer than 0.72 um. The MIM arrays keep the arrangement of the first drawing.

=================================  ===========================================================================
group                              arrangement
=================================  ===========================================================================
coupling and load capacitors       ABBA along the middle row of a 6 by 3 array with a ring of dummy units, over the substrate left of the well, tx_p and tx_n outermost
input pair                         one diffusion of twelve fingers of w=2.665 in ABBA order, a dummy at each end
replica pairs                      one diffusion of four fingers of w=2.665 each, ABBA, dummies at the ends, beside the input pair
latch loads                        diodes and cross-coupled devices each as one ABBA diffusion of four fingers, dummies at the row's ends
tail mirror                        one diffusion of two-finger units: tail0, rise replica tail, tail1, reference, fall replica tail, tail2, with a shorted dummy finger at each end
replica loads                      xload_n and xcopy_n as one ABBA diffusion of four fingers of w=1.335, l=4
DAC units and reference            8 by 19 map of unit and cascode tiles inside a ring of dummy tiles, the 28 reference units in the middle columns, every group split between the upper half of a column and the lower half of the column mirrored about the centre
R_T and the input resistors        one column of ten R_T units with shorted dummies at the ends, and the two input resistors between shorted dummies above it
=================================  ===========================================================================

A DAC tile is a unit of w=1, l=2 with its cascode beside it, joined by a metal 1 bar. Each column carries up to six metal 3 lines, three for the tiles of its upper half and three for its lower half, and every line runs up to its net's track in the bus above the array. The steering switches and the code inverters sit in a flipped row above that bus, the inverters' PMOS in n-well islands tapped from local interconnect under the row.

Results
~~~~~~~

The deep n-well is 120.06 um by 108.75 um, 13,057 um2 (printed by `make layout`), against 46,000 um2 before. Its p-well, the well less the n-well ring and the PMOS row's n-well, is 11,211 um2 with a perimeter of 488 um, measured on build/layout/frontend.gds with KLayout. The well diodes in cells/link.spice take these figures. The whole drawn block with its capacitor arrays and substrate ring covers 28,184 um2 (frontend.area_um2).

`signoff run signoff/frontend.toml -j 2` on commit ef96aa0 ended SIGNOFF PASS: both DRC decks clean, LVS matched, the planted input finger slip caught by LVS, and input_pulse at 693.2 mV at ss_cold and up to 806.3 mV (extracted). The other figures below come from `signoff sim signoff/link.toml BENCH --corner CORNER --samples 0`, with the front end extracted and the other blocks schematic.

=========  =======  ========================================================  ==================
bench      corner   result                                                    limit
=========  =======  ========================================================  ==================
link       tt       0 errors, 3.31 ns delay, 0.06 ns distortion               0, 8 ns, 2 ns
link       ss_cold  0 errors, 6.14 ns delay, 3.20 ns distortion               0, 8 ns, 2 ns
idle       ss_cold  6.07 ns delay, 0.28 ns distortion                         8 ns, 2 ns
swing      ss_cold  0 errors (3.29 ns distortion)                             0
powerdown  ff_hot   1.371 uA                                                  2 uA
pulse      tt       761.5 mV                                                  400 mV
=========  =======  ========================================================  ==================

The pulse-width distortion of the link bench at ss_cold misses its 2 ns. The extraction gives out_p 32.7 fF and out_n 31.7 fF of wiring in all, of which 4.1 fF lies between the two, 7.4 and 6.3 fF to the latch's load node and about 7 fF to vss_rx (build/extracted/frontend.spice from `signoff extract signoff/frontend.toml frontend`). The schematic with 15 fF more on each output gave 0.11 ns (Latch outputs with added load), so the loss is in the extra wiring. The latch outputs run from the PMOS row through the input row to the steering row, about 34 um of spine each, and are tapped in five channels.

The latch outputs coupled to each other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean drawing put the out_p and out_n spines 0.75 um apart and their tracks next to each other in every channel. The extraction gave 11.4 fF between them, 35.4 fF on out_p and 33.6 fF on out_n, and the link bench at ss_cold gave 3.96 ns of distortion and 6.80 ns of delay. The load spine now runs between the two spines, and each channel has a quiet track (vdd_rx, pd, the tail or the load node) between out_p and out_n, which brought the mutual capacitance to 4.1 fF and the distortion to 3.20 ns.

Deep n-well capacitance in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the substrate tied to vss by the ring, the extraction holds 1,614.6 fF between vdd_rx and vss. That is Magic's area capacitance of the deep n-well (120 aF/um2 over 13,057 um2) and its perimeter, so the extraction already contains the well to substrate capacitance that the ps2dn diode in cells/link.spice also carries. Magic adds the p-well to deep n-well capacitance the same way. The diodes stay, because they carry the junction leakage at 125 C that the power-down row budgets, so the well capacitance is counted twice. The error is on the pessimistic side for the ground swing, whose displacement current it overstates.

DRC of the first drawing
~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing matched in LVS and failed DRC on five rules. The cells' own n-well reaches 15 nm past their extent, so the PMOS row's n-well and the inverter islands left slivers under nwell.2a, and both now reach 0.3 um past the cells. Via pads taller than their 0.2 um track left notches under met2.2, so the tracks are as tall as the pads. Spines on a 0.7 um pitch with 0.42 um pads broke met3.2 and now sit on 0.75 um. A middle-node via beside the unit's drain strip left a 50 nm notch in metal 1 and now sits on the cascode's source strip.

What is left
~~~~~~~~~~~~

The pulse-width distortion at ss_cold is the open row. Shorter latch outputs need the steering pair and the reset and power-down devices moved into the input row beside the input pair, so that the spines end there, and a layout with the PMOS loads directly over the input pair. The script is about 930 lines, longer than the first drawing, mostly in the DAC array and the capacitor arrays. The middle rows leave about a third of the well's width empty, so the well can shrink further once the latch is reordered. The seed rows of the link bench ran once on the first clean drawing (tt and ss_cold, 20 seeds, extracted) and missed at ss_cold with up to 7.17 ns of distortion. The enable, supply, fast, ramp and trim benches were not run on this drawing.

The latch was too slow on its extracted outputs
-----------------------------------------------

With the redrawn front end the latch outputs carry about 32 fF of wiring each. On four tail units of the bias block (10 uA into itail) the link bench at ss_cold gave 3.33 ns of pulse-width distortion and 6.0 ns of delay (extracted), because the latch needed about 4.8 ns to cross after each pulse. The bias block now sources itail from eight units (xptail1 to xptail8, 20 uA), which doubles the latch's tail and both replica tails. The link bench at ss_cold then gives 0.36 ns of distortion and 3.85 ns of delay, and 0 to 1.10 ns and 3.38 to 4.37 ns over its 10 mismatch seeds (`signoff sim signoff/link.toml link --corner ss_cold --samples 10 -j 2`, extracted). The supply current at tt is given under Start-up of the holding path below (Results).

Start-up of the holding path
----------------------------

With the doubled tail, the link bench at ss_cold lost one bit on samples 2 and 4 of its 10 mismatch seeds (extracted, commit 3f8e32d). In both, the latch flipped high by itself 55 to 80 ns after rst fell, so Dout rose with Din low.

Cause
~~~~~

A probe rerun of sample 2 (the run folder's deck cut to 400 ns, with the replica gates, the full-scale mirror, the unit gate line and the currents of the reference, the kick, the full-scale source and the hold units saved) gave the figures below. pd is released at 20 ns and rst falls at 75.7 ns.

=====  ========  ===========  ==============  ===========  ============
t      idac (V)  V_T rise     full-scale      hold_rise    out_p / out_n
(ns)             (mV)         source (uA)     (uA)         (V)
=====  ========  ===========  ==============  ===========  ============
70     0.559     -1.2         0.00            0.00         0.17 / 1.30
78     0.599     -0.2         0.00            0.00         0.54 / 1.41
110    0.622     -12.9        0.01            0.45         0.66 / 0.93
140    0.634     +6.0         1.69            0.24         0.72 / 0.83
200    0.642     +35.5        3.41            12.7         1.36 / 0.56
300    0.643     +37.6        3.54            14.0         1.38 / 0.54
=====  ========  ===========  ==============  ===========  ============

Three lags add up:

- The unit gate line (idac) holds the gates of 152 units of w=1, l=2 and about 0.38 pF of wiring, about 3 pF in all, and the reference feeds it 3.35 uA. The kick (about 9 uA) ended at st, when idac was still 44 mV short, so the units carried about a fifth of their final current.
- The full-scale mirror's gate (fulldiode) sits at 1.36 V in power-down and must fall to 0.63 V, on about 90 fF of wiring and the gates of two pfet_01v8_lvt of w=4, l=4. On a fifth of 31 units it took until about 200 ns. Until then the steered units pulled gate_p down with no source against them, so V_T was negative.
- While V_T is negative, the replica's difference diode is off, its gate (drain_p) sits near vdd_rx and the fold diode of the hold units is discharged. Each must slew again once V_T turns positive, which takes another 20 to 40 ns.

The latch thus held with no holding current for some 60 ns after rst, and a seed whose offset exceeds the latch's own hysteresis drifts across. vcm overshoot (0.968 V at 70 ns, 0.902 V settled) moves both ends of R_T together and was not the cause. Note that the hold units cannot carry current while rst holds out_p low, so the holding current itself always starts at the release.

Attempts
~~~~~~~~

The probe runs (p) rerun one sample deck of the link bench at ss_cold with an edited copy of its netlist. The link runs are `signoff sim signoff/link.toml link --corner ss_cold --samples 10 -j 2`. Every run simulates the front end from its extraction.

====  ======================================================================  ==================================================================
run   change                                                                  result
====  ======================================================================  ==================================================================
a0    commit 3f8e32d: kick of w=1 until st, full-scale mirror l=4             samples 2 and 4 lose one bit each
p1    a0 with the CTAT mirror at l=2 (w=8 and 3.1)                            CTAT share settled by 60 ns, but its final current rose from 2.61
                                                                              to 3.25 uA through the drain-voltage difference of the mirror,
                                                                              which breaks the flat reference; dropped
p2    a0 with the full-scale mirror at l=1                                    no change at release, since the units are still short; at l=1
                                                                              the settled V_T of sample 9 moves by 3 mV against l=2; dropped
a1    kick of w=4 (about 18 uA) until vcm good, full-scale mirror l=2         samples 2 and 4 pass, sample 9 loses one bit: its kick left idac
                                                                              near its final value, the full-scale source still lagged,
                                                                              V_T was -17 mV at rst and the latch flipped at 117.7 ns
a2    a1 with the kick at w=8 (about 20 uA)                                   0 errors on all 10 seeds
====  ======================================================================  ==================================================================

In a2 the kick overdrives the unit gate line before vcm turns the cascodes on (about 60 ns at ss_cold), so the full-scale mirror slews within a few nanoseconds of the steered units. The kick stops at vcm good, and st keeps it off after any later dip of the detector. From there idac settles from above, and every threshold is too large and never too small. On sample 9 the probe gives V_T = +68 mV at the release of rst (75.5 ns) against +33 mV settled, +43 mV at 100 ns and +37 mV at 120 ns. The holding current follows from about 90 ns.

The full-scale mirror is at l=2. Its settled V_T on sample 2 moves from 37.6 to 38.4 mV against l=4, and `signoff run signoff/frontend.toml -j 2` ends SIGNOFF PASS with full_l at 2 in the layout script.

Results
~~~~~~~

The whole CI run of commit 9d8a9b8 (.ci/run in a fresh clone, front end extracted, the other blocks schematic) holds the doubled tail and the kick until vcm good. function_seeds is met with 0 bits on all 20 runs (10 seeds at ss_hot and at ss_cold), delay_seeds gives at most 4.37 ns and pulse_width_distortion_seeds at most 1.10 ns, both at ss_cold. At each seed's trimmed codes the link gives 0 bits, at most 4.17 ns and 0.47 ns at ss_hot and ss_cold. enable_time is at most 118.3 ns (ss_hot) with 0 ns early high at every corner, and 105.2 ns over 40 seeds at ss_cold and ff_cold. The supply current at tt is 375.7 uA of 400, and the power-down current at ff_hot 1.38 uA of 2. The link bench gives 3.84 ns of delay and 0.22 ns of distortion at ss_cold.

The trim search closed the hold-low gate again
----------------------------------------------

The whole CI run of commit 247420c (.ci/run in a fresh clone) failed threshold_trimmed: samples 13 and 17 of the trim bench stopped with "Dout reads low with the latch high", at 1940.5 ns during a rising hold and at 4420.8 ns during the far-end set before the falling choice. Since the search runs at 27 C, typical process, whatever the corner, the same two samples failed at all five corners, and the trimmed twins of the enable bench failed with them. The search decks ran at 10 ns with Gear integration, which The trim search closed the hold-low gate on seed 3 had found to pass. The search was rerun on the same 20 samples with other steps (`signoff sim signoff/link.toml trim --corner CORNER --samples 20`, front end extracted):

=================================  ==========  ====================================
search deck                        corner      samples with the gate closed
=================================  ==========  ====================================
Gear, 10 ns                        tt          13 and 17
Gear, 5 ns                         tt          4 of 20
Gear, 4 ns                         ss_cold     2 of 20
Gear, 10 ns, trtol=1               ss_cold     2 of 20
Gear, 2 ns                         tt          none; 20 searches of about 44 s each
=================================  ==========  ====================================

At 2 ns the search takes about 44 s of CPU against about 17 s at 10 ns. The search now runs at 10 ns, and where the check of Dout against the latch finds the gate closed, the whole search runs again from the start at 2 ns in a new simulator (search_fine.sp), whose decisions alone count. A gate that also closes at 2 ns fails the sample, so a gate that closes in the circuit is still caught. The measurement tests cover the rerun, the failure at the fine step and a failure of another kind, which is not rerun. Note that a tester's run of the procedure reads only Dout, so a real closed gate would give a wrong code; the circuit's gate cannot close while ready and pd hold (The hold-low gate closed in the trim search).

The planted output fault stopped failing model_record
-----------------------------------------------------

In the same CI run the planted fault restore_pullup_long was not caught: no item of model_record went from pass to fail. With the doubled tail the latch flips sooner, and the faulted rising delay at ss_cold fell from 21.7 ns to 20.1 ns on the transistors and 19.8 ns on the model, so the model's PRBS-15 record no longer lost bits at 20 ns a bit. Its model_delay was 32.2% at ss_cold and 29.9% at ss_hot, against at most 5.2% without the fault, because the model no longer follows the faulted falling delay (8.0 ns on the transistors against 5.4 ns). The fault entry now names model_delay.

One search a sample
-------------------

The same CI run took 32.5 min of wall time on 8 cores and 229.3 CPU-minutes (user 224.4, system 4.9), against the 120 of the plan's budget. The table gives the CPU of each bench in that run, from the times of the files in each run folder (one ngspice thread a run, eight runs at a time).

=====================  =====  ==============  =============
bench                  runs   CPU a run (s)   CPU-minutes
=====================  =====  ==============  =============
trim                   100    33.8            56.3
link_trimmed           20     80.4            26.8
link                   25     58.1            24.2
enable_short_trimmed   40     35.7            23.8
poweron                5      165.4           13.8
enable_short           40     15.4            10.3
model                  5      100.8           8.4
swing_fast             2      189.7           6.3
enable                 5      67.7            5.6
fast                   5      65.7            5.5
swing                  5      61.4            5.1
startup                5      61.1            5.1
enable_phase           3      86.4            4.3
enable_phase_codes     1      246.8           4.1
enable_codes           1      205.7           3.4
reset_trip             45     4.5             3.4
enable_short_codes     5      39.2            3.3
idle                   5      36.3            3.0
powerdown              2      73.0            2.4
ramp                   5      18.7            1.6
hold                   1      92.4            1.5
supply                 1      67.0            1.1
loop                   5      0.9             0.1
total                                         219.5
=====================  =====  ==============  =============

The enable_codes, enable_short_codes and enable_phase_codes runs stopped early where codes (31,31) failed, so their full cost is higher.

A sample's search runs at 27 C, typical process and 1.8 V whatever the corner, so the trim bench ran the same search five times a sample, and each trimmed twin ran it again at each of its corners. The search now runs once a run, and the run reads or runs the same part at the corners that its rows need, by moving its own header to each corner with its seed and mismatch switches kept (measure.trim.moved, which the tests check against a corner's header):

- the trim bench runs at tt with 20 samples, reads tt for threshold_trimmed and the four other corners for threshold_trimmed_corners, whose figure is the worst of the four;
- link_trimmed runs at tt with 10 samples and runs the link at ss_hot and ss_cold;
- enable_short_trimmed runs at tt with 20 samples and enables the link at ss_cold and ff_cold.

Each row keeps its samples and corners; signoff names the run tt, and the row's reason says where it was read. The trim bench's first sample gave the same error at ss_cold, 3.786 mV, in its own ss_cold run and as a corner of its tt run.

The whole CI run of commit 9d8a9b8 (.ci/run in a fresh clone) then took 1957 s of wall time and 223.7 CPU-minutes, and ended SIGNOFF OPEN with only the rows at codes (31,31) missed. The trim bench took 104.6 s of CPU a run (20 runs, 34.9 CPU-minutes against 56.3), link_trimmed 149.5 s (10 runs, 24.9 against 26.8) and enable_short_trimmed 56.3 s (20 runs, 18.8 against 23.8). Every other bench ran about 20% slower than in the run of commit 247420c (68.9 s a link run against 58.1 s) with nothing else on the machine, so the saving of about 28 CPU-minutes at the earlier speed shows as 5.6 in the total. Two of the 20 trim searches reran at 2 ns. The CI budget stays missed; the extracted front end's 519 devices and 1,233 capacitors in every link run set it, and fewer seeds or corners in the own rows, or a netlist of the DAC with fewer devices, are the steps left.

The datasheet generator stopped at the new rows
-----------------------------------------------

`make datasheet` on the closing CI run stopped four times before it wrote anything: on the poweron rows, whose values.csv places carry the row's settings ("tt din_start=1") and whose run folders carry them too (tt_din_start_1); on the rows at codes (31,31), whose report status is "error" because some or all runs gave no value; on the stretch rows of the hold bench, which were not measured; and on the reset_trip rows, whose deck holds the bias block alone. scripts/datasheet.py now reads the settings and finds their folders, gives an error row as missed with the report's count of runs without a value, gives a stretch row that was not measured as such, and names the bias block as the block that the reset_trip rows stand on alone. A report error without its count, and a garbled setting, still fail, and the tests cover both. The trim bench's tt runs now print each other corner's error, which the generator reads beside the required figures; the thresholds figure therefore shows the seeds at tt alone.

Crossings on the final circuit
------------------------------

`python3 scripts/crossings.py --jobs 8` on the circuit of commit 9d8a9b8 (front end extracted, 242 CPU-minutes) met every figure at the 13 crossings, and the trimmed error over 20 seeds stayed within 10 mV at each of them: 8.62 mV at sf_cold, 7.94 mV at fs_hot and 7.19 mV at ff_hot with low supply were the largest. Before the doubled tail and the start-up kick the same crossings gave 10.82 mV at sf_cold and 12.67 mV at fs_hot. The 7 mV that the plan aims at over the five corners is not an aim at the crossings, and three of them exceed it.

Seeds on the final circuit
--------------------------

`python3 scripts/seeds.py --jobs 8` ran the trim bench with 200 seeds at ss_cold (194.9 CPU-minutes) and at ff_hot (173.9 CPU-minutes) on the circuit of commit 9d8a9b8 and was then stopped, for lack of machine time, before its enable and link runs. signoff left both trim rows out of its values, because one sample failed, so scripts/seeds.py now reads the figures from each sample's command log in that case, and `--runs trim_ss_cold trim_ff_hot --reuse` wrote doc/seeds.rst from the stopped run. The trimmed error has a worst of 7.66 mV at ss_cold and 5.31 mV at ff_hot over 199 seeds each, so none is over 10 mV, against 6 of 100 over it at ff_hot on the first drawn front end.

52 of the 400 searches found the hold-low gate closed at the 10 ns step and ran again at 2 ns. Seed 85, whose search is the same at both corners, found it closed again at 2 ns, 3340.2 ns into the fine search, and gave no codes. Whether the gate closes in the circuit under that seed's slow flip, or the 2 ns step is still too long for it, was not traced; a rerun of that seed's search at 0.5 ns, with the gate's nodes saved, is the next step.

The trim step fell short of 4 mV
--------------------------------

One code moved each threshold by 3.35 mV at tt and by 2.09 mV at ss_hot (step bench, codes (2,2) and (26,26), front end extracted). Probe runs of slow ramps at both codes with the devices' currents saved (schematic) gave three causes:

- I_u x R_T was 3.83 mV a code at tt, because 28 reference units were sized for 4.0 mV.
- The difference mirror (pfet_01v8_lvt, w=2.67, l=4) needed about 1.3 V of gate drive for the 13 uA of code 26, so the replica's high-side drain fell to 0.47 V at tt and 0.35 V at ss_hot, 0.1 to 0.24 V above its source. That device then left saturation, and the holding current fell behind V_T at the top codes, most at 1.62 V.
- The fold-to-hold mirror (w=4, l=2) lost 6% at ss_cold, where hold_rise sits near 0.23 V against 0.62 to 0.72 V on the fold diode.

The table gives the step a code at each corner from the step bench on schematic copies of the front end, and with the front end extracted where it says so (mV, tt / ss_cold / ss_hot / ff_hot / ff_cold).

=====================================================================  ==================================
front end                                                              step a code
=====================================================================  ==================================
as before, schematic                                                   3.20 / 2.72 / 1.94 / 3.13 / 3.43
as before, extracted                                                   3.35 / 2.99 / 2.09 / 3.21 / 3.61
1. difference mirror w=16 l=2, hold units and fold diode w=8 l=1       3.54 / 3.04 / 3.20 / 3.58 / 3.74
   the same with the difference mirror at w=8 l=2                      3.47 / 3.00 / 3.14 / 3.50 / 3.66
   difference mirror w=10.68 l=4 and lvt cascodes on the replica       2.90 / 2.74 / 2.26 / 2.48 / 3.30
   drains with their gates on vcm
2. w=8 l=2 mirror, 27 reference units, fold diode 7.6 um               3.89 / 3.40 / 3.45 / 3.88 / 4.22
   the same, extracted                                                 4.03 / 3.63 / 3.52 / 3.91 / 4.37
3. as 1, with a lvt series device that holds the fold diode's drain    4.21 / 3.71 / 3.70 / 4.17 / 4.64
   near 0.13 V, as low as hold_rise
   as 1, with the fold diode at 6.8 um                                 4.73 / 4.23 / 3.91 / 4.49 / 5.70
4. as 2 with the hold units back at w=4 l=2, fold diode 3.82 um,       4.03 / 3.67 / 3.23 / 3.83 / 4.38
   extracted (kept)
=====================================================================  ==================================

The cascodes on vcm put the replica drains at 0.29 to 0.37 V, deeper in triode than before, and were dropped. A larger hold ratio does not scale the step evenly, because the main pair is compressed at the top codes and turns a few percent of holding current into many millivolts there: 18% more current gave 34% more step at tt and 52% at ff_cold, and the fold diode at 3.8, 3.82, 3.85 and 3.9 um gave 3.71, 3.67, 3.59 and 3.52 mV at ss_cold against 4.43, 4.38, 4.27 and 4.17 mV at ff_cold (attempt 4, extracted). A larger I_u x R_T scales the replica's input with the main pair's and moves the step in proportion, so the unit current carries the step's scale and the fold diode only the latch's own share.

The whole run of signoff/link.toml on attempt 2 (front end extracted) met every row it had met before except enable_phase_time_codes, which read 162.9 ns at ss_hot against 121.1 ns: at codes (31,31) the first Din edge after rst was lost. A probe rerun of that deck gave V_T of the rising DAC at 0.56 V at the release of rst and 0.175 V at 140 ns, against 0.123 V settled, because the DAC kick leaves every threshold too large at first. The hold units of w=8, l=1 stayed saturated through that, so the holding current passed the latch's tail and no pulse could flip the latch until V_T came down. Units of w=4, l=2 leave saturation first, as in the first drawn front end, and give 122.9 ns. The difference mirror at w=4, l=2, the fold diode at 8 um and units of w=6, l=1.5 each left the row at 162 ns. Attempt 4 therefore keeps the old hold units and gives up the step at ss_hot that the wider units had won.

The step that is left follows the supply and the temperature. In probe runs with the mirror replaced by an exact current copy and the replica drains held at a fixed voltage (schematic), the threshold followed V_T with a slope of 0.85 to 0.99 over the corners, lowest at the hot ones. At 1.62 V the latch's low output falls to about 0.5 V at code 26, so the input device on that side loses current through its short channel and the main pair unbalances sooner than its replica, whose drains do not follow. At tt the slope read 0.865 at 1.62 V against 0.924 at 1.8 V. With attempt 4 the step is within 10% of 4 mV at tt, ss_cold, ff_hot and ff_cold and 3.23 mV at ss_hot, where both rows stay open. A clamp of the holding current just below the tail, so that the hold units can stay saturated below it, or a replica whose drains follow the latch's held outputs, is the step left, and neither was tried.

Sample 11 of the trim bench on attempt 2 found the hold-low gate closed at the 10 ns step and again at 2 ns, during the far-end set before the falling choice (4420 ns into the search). Its search from the same header passed at 0.5 ns with codes 7 and 7 in 73 s of CPU, so the search now runs once more at 0.5 ns before a closed gate fails the sample. Seed 85 of make seeds was not rerun.
