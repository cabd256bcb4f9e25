Capacitive data link datasheet
==============================

The capacitive data link is a hard macro in SKY130 that carries a 50 Mb/s NRZ stream from the 1.8 V logic domain into a receive domain in a deep n-well, whose ground can move by up to 1 V either way at 5 V/us. Each edge of Din is sent as a differential pulse through a pair of MIM coupling capacitors, a rising edge as a positive pulse and a falling edge as a negative one. A latching pre-amplifier flips on the pulse's polarity and holds the level until the next edge, so the link needs no carrier, clock or refresh. Two current DACs set the latch's rising and falling thresholds from the pins trim_rise[4:0] and trim_fall[4:0]. A Bazes post-amplifier restores CMOS levels on Dout, and a beta-multiplier bias block with its own start-up feeds the receiver and tells it when it is ready.

.. figure:: datasheet_blocks.png
   :width: 100%

   Block diagram of the link. The picture is a drawing made by scripts/datasheet.py, not a simulation result.

The transmitter and the coupling capacitors sit on the substrate, outside the deep n-well. Every receive device sits in the isolated p-well of the deep n-well, which is tied to vdd_rx. Only junction capacitance and leakage couple the two domains.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 50

   * - pin
     - domain
     - direction
     - use
   * - din
     - vdd, vss
     - input
     - Data in, 50 Mb/s NRZ. Din must be low when you release pd.
   * - dout
     - vdd_rx, vss_rx
     - output
     - Data out, for a load of 100 fF. Dout is held low in power-down, while the power-on reset holds, and until the receiver is ready and the latch reads low.
   * - pd
     - vdd_rx, vss_rx
     - input
     - Power-down, active high. It turns off every receiver bias current and holds Dout low. The power-on reset acts as pd while vdd_rx lies below its trip.
   * - trim_rise[4:0]
     - vdd_rx, vss_rx
     - input
     - Code of the rising threshold, binary with trim_rise[4] as the most significant bit. The nominal code is 9 (01001). One code moves the threshold by 4.03 mV at tt and by 3.23 to 4.38 mV over the corners (step bench, codes 2 and 26, front end extracted).
   * - trim_fall[4:0]
     - vdd_rx, vss_rx
     - input
     - Code of the falling threshold, in the same form. A larger code makes the falling threshold more negative.
   * - vcm
     - vdd_rx, vss_rx
     - output
     - Input common mode, driven by a buffer in the bias block with 3.7 pF inside the macro. Load it with a meter alone (the trim bench reads it through 10 MOhm).
   * - vcm_p, vcm_n
     - vdd_rx, vss_rx
     - input
     - Bias ends of the two 4.5 kOhm input resistors. Join both to vcm in normal use, and drive them around vcm only to trim (see Trim).
   * - vdd
     - transmit
     - supply
     - Transmit supply, 1.62 to 1.98 V above vss.
   * - vss
     - transmit
     - ground
     - Transmit ground and substrate.
   * - vdd_rx
     - receive
     - supply
     - Receive supply, 1.62 to 1.98 V above vss_rx. It also biases the deep n-well.
   * - vss_rx
     - receive
     - ground
     - Receive ground, from -1 V to +1 V against vss.

The trim pins and pd are levels against vss_rx. The testbenches drive them through 1 kOhm, drive Din from the kit's sky130_fd_sc_hd__buf_2 with 100 ps edges and load Dout with 100 fF.

Operating conditions
--------------------

Each supply can lie anywhere from 1.62 to 1.98 V, independently of the other, over -40 to 125 C. The receive ground can swing between -1 V and +1 V against vss at up to 5 V/us while the link runs. Every figure of this datasheet comes from the five sign-off corners below, where both supplies are set together.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - corner
     - process
     - temperature
     - vdd
     - vdd_rx
     - resistors and capacitors
   * - tt
     - tt
     - 27 C
     - 1.8 V
     - 1.8 V
     - typical
   * - ss_cold
     - ss
     - -40 C
     - 1.62 V
     - 1.62 V
     - high
   * - ss_hot
     - ss
     - 125 C
     - 1.62 V
     - 1.62 V
     - high
   * - ff_hot
     - ff
     - 125 C
     - 1.98 V
     - 1.98 V
     - low
   * - ff_cold
     - ff
     - -40 C
     - 1.98 V
     - 1.98 V
     - low

The crossings of the ranges that these corners leave out (crossed supplies, skewed processes, low supply with fast devices and hot, slow and cold with low passives) were run once with ``make crossings``, with the front end from its extraction, as the document Crossings records, on the circuit before the holding path was resized for the 4 mV step. Each block's shortest bench met its rows at every crossing, and the largest threshold error at the nominal codes was 8.5 mV (fs, 125 C, 1.62 V). They have not been run on the present circuit, and they bound no row of this datasheet's table.

Electrical characteristics
--------------------------

Every value below except the model's comes from transistor-level simulation in ngspice, and the source column says which netlist each row simulated. In the link's benches the front end (coupling capacitors, input network, pre-amplifier and trim DACs) is simulated from its Magic extraction, with capacitance only, while the transmitter, the post-amplifier and the bias block are still schematics. The rows marked as own rows are figures that the design review asked to be shown beside the specification's rows. The seed rows of the link and enable benches run at the nominal codes, before trim.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: characteristics
   :end-before: .. datasheet-end: characteristics

The specification sets the supply current at tt, where the table gives it. The Bazes post-amplifier and the latch's tail draw more at the fast corners and 1.98 V. The supply bench run once at the other corners with ``signoff sim signoff/link.toml supply`` on the present circuit (front end extracted) gave 236.8 uA at ss_cold, 327.8 uA at ss_hot, 604.7 uA at ff_hot and 496.1 uA at ff_cold. No row bounds these figures.

Timing
~~~~~~

Dout follows Din with the delay and pulse-width distortion of the table. The PRBS-7 runs hold one to seven equal bits, and the idle bench adds a single 20 ns bit after each 10 us of idle, so the figures include the drift of the Bazes self-bias node over a long run.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: waves
   :end-before: .. datasheet-end: waves

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: timing
   :end-before: .. datasheet-end: timing

Enable and power-down
---------------------

Hold pd high until both supplies are up, and release it with Din low, or tie pd low and let the power-on reset below release the receiver. The bias core starts, vcm charges, the latch is held low by rst, and ready rises once the core current and vcm have settled. rst is released shortly before ready, and the hold-low gate of the post-amplifier opens only when the latch reads low after ready, so Dout stays low through the whole sequence. The enable time of the table runs from the release of pd to the Dout edge of the first Din rising edge that is reproduced with every later edge. Din edges that come before the receiver is ready are not reproduced. The enable bench starts 1010 at four phases, 20, 25, 30 and 35 ns after the release, in four copies of the link.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: enable
   :end-before: .. datasheet-end: enable

Power-on reset
~~~~~~~~~~~~~~

A power-on reset inside the bias block watches vdd_rx and acts as pd while vdd_rx is low. It releases the receiver when vdd_rx rises through its rising trip and holds it in power-down again when vdd_rx falls below its falling trip, which lies at or above 1.30 V, the lowest receive supply at which the enabled link still met its delay at ss_cold. A dip below the falling trip therefore runs the whole start-up again, with rst and the hold-low gate, so Dout stays low until the first Din edge after the receiver is ready. You may tie pd low: the link then starts by itself once vdd_rx passes the rising trip. If Din is high when the reset releases, Dout stays low until Din's next rising edge, because the hold-low gate opens only on a low reading of the latch; data count from the first edge that Dout reproduces. The reset draws no current in power-down, because pd cuts its divider and its detector.

The trips come from the reset_trip bench, which ramps vdd_rx from 1.0 V to 1.98 V and back at 0.1 mV/ns on the bias block with the front end's loads (schematic, whole CI run of commit 247420c):

========================  ====================  ====================  ==============================
figure                    five corners          20 seeds, ss_cold     limit
                                                and ff_hot
========================  ====================  ====================  ==============================
rising trip               1.423 to 1.466 V      up to 1.503 V         at most 1.55 V
falling trip              1.343 to 1.382 V      from 1.328 V          at least 1.30 V
hysteresis                79.5 to 89.0 mV       78.5 to 93.4 mV       50 to 100 mV
========================  ====================  ====================  ==============================

The poweron bench ramps both supplies from zero with pd tied low, over 1 us with Din high at tt, ss_hot and ff_hot and over 10 us with Din low at ss_cold and ff_cold, then dips vdd_rx to 1.0 V and to just above the falling trip. In the same run the link made no bit error after its first correct edge, Dout was never high with Din low from vdd_rx passing 0.9 V, and the first correct edge came at most 47.7 ns after the reset released at the end of the deep dip.

When you assert pd, every receiver bias current stops and Dout is held low. Keep Din static in power-down. A toggling Din still charges the coupling capacitors from vdd, which draws several times the power-down current of the table. That current is measured with Din held high and held low.

Power-up order of the deep n-well
---------------------------------

The deep n-well is tied to vdd_rx, and its junction to the substrate is reverse-biased only while vdd_rx lies above vss. While the receive ground sits 1 V below the substrate, a receive supply below about 1 V puts vdd_rx below vss and forward-biases that junction, which then injects current into the substrate beside the transmitter. You must therefore bring the receive supply up before the receive ground moves below the substrate. Once vdd_rx is at least 1.62 V above vss_rx, the well stays at least 0.62 V above the substrate over the whole swing of vss_rx. When you power down, bring vss_rx back to vss or above before you remove the receive supply.

The case was run once outside sign-off, with vss_rx held at -1 V and both receive rails fed through 10 Ohm while vdd_rx ramped over 10 us (document Crossings, section Receive ground low at power-up, present circuit with the front end extracted). The substrate current peaked at about 33 mA, and Dout stayed below 6 mV. That run bounds no row.

Trim
----

The latch's rising threshold must be trimmed to +40 mV and its falling threshold to -40 mV, each within 10 mV at every corner. You find both codes once per part, at 27 C with both supplies at 1.8 V and vss_rx at vss, and the chip keeps them on trim_rise[4:0] and trim_fall[4:0] from then on, because the macro holds no code of its own. The coupling capacitors block a slow input, so the tester reaches the pre-amplifier inputs through vcm_p and vcm_n instead, which must not be joined to vcm while you trim. Read vcm with a meter, then drive vcm_p to vcm + v/2 and vcm_n to vcm - v/2. The input resistors carry no DC current, so the latch sees the differential input v once the pins have settled. Every decision below is read from Dout and is a DC hold, never a ramp, because a ramp through the tester's source impedance (about 1 kOhm and 50 pF a pin) lags the inputs by about 5 mV at 0.1 mV/ns.

Prepare the part as follows:

#. Hold Din low, assert pd, apply the nominal codes 9 (01001) on both trim buses and set v to -170 mV.
#. Release pd and wait 400 ns. The receiver is then ready, the latch has been reset low, and the hold-low gate of the post-amplifier has opened on that low reading, so Dout follows the latch from now on.
#. Read vcm with the meter.

One decision tests a code against a level:

#. Apply the codes.
#. Drive v to the far end for 60 ns, -170 mV for a rising decision and +170 mV for a falling one, and check that Dout shows the state that the far end sets (low, or high). This is also the step that puts the latch in its high state before every falling decision.
#. Move v to the level and hold it for 300 ns, six time constants of the tester's source.
#. Read Dout at the end of the hold. A change of state means that the threshold at this code lies inside the level.

The rising code is found first, with trim_fall at 9:

#. For each bit from trim_rise[4] down to trim_rise[0], set the bit in a trial code and make a decision at +40 mV. Keep the bit if Dout flips. The result is the largest code c that flips at +40 mV.
#. Make one more decision with code c at +38 mV, half an LSB inside the target. If Dout does not flip, keep c. Otherwise use c + 1.

The falling code is then found the same way with the rising code in place, at -40 mV and -38 mV. The whole procedure takes 12 decisions, about 4.5 us of stimulus after the first 400 ns.

The trim bench runs exactly these steps on the link, with the tester's sources, at 27 C, typical process and 1.8 V, for each mismatch seed, and then reads both thresholds with the codes found at every corner by a slow ramp at the pre-amplifier inputs. The threshold that a DC hold finds lies 1 to 3 mV nearer zero than the ramp's reading of the same code, because the ramp reads the flip after the latch output has started to move, so the codes found from the pins read up to about 3 mV beyond the target by the ramp, against 2 mV of quantisation. The codes near the top of the range are not usable, as the Open items say.

The codes found at 27 C are judged at every corner: each run of the trim bench trims its part once and reads the same part at tt and at the four other corners. The figure shows the thresholds of every mismatch seed before and after trim at tt, and the nominal codes without mismatch at every corner. At the other corners the run prints each seed's error alone; over the 20 seeds the worst is 6.94 mV at ss_cold, 4.00 mV at ss_hot, 3.75 mV at ff_hot and 3.98 mV at ff_cold.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: thresholds
   :end-before: .. datasheet-end: thresholds

Model
-----

A Verilog-A model for OpenVAF stands in for the link where a record is too long for transistors, such as PRBS-15 under ground swing. It takes its pulse amplitude, decay, thresholds and delays from block simulations at the same corner, and its delay must agree with the transistors' within 15%.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: model
   :end-before: .. datasheet-end: model

Layout
------

.. figure:: frontend_layout.png
   :width: 100%

   Layout of the front end, pictured by ``make layout-png`` from the GDS that ``make layout`` draws from layout/frontend.tcl. The picture is of the drawing, not of a simulation, and it is not taken from the records of the run that the table names.

The coupling and load capacitors sit over the substrate on the left, each pair in common centroid with a ring of dummy units. Every receive device sits in the deep n-well on the right, whose ring is tied to vdd_rx. The drawn block alone is judged by its own sign-off run, which the table below gives.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: frontend
   :end-before: .. datasheet-end: frontend

Open items
----------

The rows and parts below stand on the project's pending list, and no release is cut while one of them does. A missed row keeps its worst figure and the reason as far as it is known.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-part: pending
   :end-before: .. datasheet-end: pending
