Crossings
=========

You generate this file with ``make crossings`` (scripts/crossings.py), so do not edit it by hand. Each block's shortest bench runs once, with the front end simulated from its extraction (capacitance only) and the other blocks from their schematics, at every crossing of the ranges that the sign-off corners leave out. Every result is listed, failures included. The run took 242 CPU-minutes.

A figure is judged against the rows of the link's configuration that hold it at every corner. A figure that no such row bounds is only reported. The ground-low case feeds the receive rails through 10 Ohm each and reads the substrate current of the whole link.

Corners
-------

=============  =======  =====  ================  ========
corner         process  temp   vdd / vdd_rx (V)  passives
=============  =======  =====  ================  ========
ss_cold_weak   ss       -40 C  1.62 / 1.62       low
ff_hot_low     ff       125 C  1.62 / 1.62       high
tt_tx_low      tt       27 C   1.62 / 1.98       typical
tt_rx_low      tt       27 C   1.98 / 1.62       typical
ss_hot_tx_low  ss       125 C  1.62 / 1.98       high
ss_hot_rx_low  ss       125 C  1.98 / 1.62       high
ff_hot_tx_low  ff       125 C  1.62 / 1.98       low
ff_hot_rx_low  ff       125 C  1.98 / 1.62       low
sf_cold        sf       -40 C  1.62 / 1.62       typical
sf_hot         sf       125 C  1.62 / 1.62       typical
fs_cold        fs       -40 C  1.62 / 1.62       typical
fs_hot         fs       125 C  1.62 / 1.62       typical
tt_ground_low  tt       27 C   1.8 / 1.8         typical
=============  =======  =====  ================  ========

Slow and cold, weak passives
----------------------------

============  =====  ==============  ==============  =======  ================================  ========
corner        bench  block           figure          value    row                               result
============  =====  ==============  ==============  =======  ================================  ========
ss_cold_weak  idle   tx and postamp  delay_ns        3.4944   idle_delay <= 8                   met
ss_cold_weak  idle   tx and postamp  pwd_ns          0.2382   idle_pulse_width_distortion <= 2  met
ss_cold_weak  ramp   frontend        rise_mv         35.042                                     reported
ss_cold_weak  ramp   frontend        fall_mv         -35.053                                    reported
ss_cold_weak  ramp   frontend        error_mv        4.958    threshold_corners <= 10           met
ss_cold_weak  loop   bias            bias_margin_db  8.663    bias_loop >= 3                    met
============  =====  ==============  ==============  =======  ================================  ========

Fast and hot at low supply
--------------------------

==========  =====  ==============  ==============  =======  ================================  ========
corner      bench  block           figure          value    row                               result
==========  =====  ==============  ==============  =======  ================================  ========
ff_hot_low  idle   tx and postamp  delay_ns        1.7541   idle_delay <= 8                   met
ff_hot_low  idle   tx and postamp  pwd_ns          0.1345   idle_pulse_width_distortion <= 2  met
ff_hot_low  ramp   frontend        rise_mv         34.702                                     reported
ff_hot_low  ramp   frontend        fall_mv         -34.702                                    reported
ff_hot_low  ramp   frontend        error_mv        5.298    threshold_corners <= 10           met
ff_hot_low  loop   bias            bias_margin_db  9.317    bias_loop >= 3                    met
==========  =====  ==============  ==============  =======  ================================  ========

Supplies crossed
----------------

=============  =====  ==============  ==============  =======  ================================  ========
corner         bench  block           figure          value    row                               result
=============  =====  ==============  ==============  =======  ================================  ========
tt_tx_low      idle   tx and postamp  delay_ns        2.1869   idle_delay <= 8                   met
tt_tx_low      idle   tx and postamp  pwd_ns          0.016    idle_pulse_width_distortion <= 2  met
tt_tx_low      ramp   frontend        rise_mv         41.356                                     reported
tt_tx_low      ramp   frontend        fall_mv         -41.358                                    reported
tt_tx_low      ramp   frontend        error_mv        1.358    threshold_corners <= 10           met
tt_tx_low      loop   bias            bias_margin_db  9.148    bias_loop >= 3                    met
tt_rx_low      idle   tx and postamp  delay_ns        2.3108   idle_delay <= 8                   met
tt_rx_low      idle   tx and postamp  pwd_ns          0.0379   idle_pulse_width_distortion <= 2  met
tt_rx_low      ramp   frontend        rise_mv         37.736                                     reported
tt_rx_low      ramp   frontend        fall_mv         -37.719                                    reported
tt_rx_low      ramp   frontend        error_mv        2.281    threshold_corners <= 10           met
tt_rx_low      loop   bias            bias_margin_db  8.999    bias_loop >= 3                    met
ss_hot_tx_low  idle   tx and postamp  delay_ns        2.2349   idle_delay <= 8                   met
ss_hot_tx_low  idle   tx and postamp  pwd_ns          0.0663   idle_pulse_width_distortion <= 2  met
ss_hot_tx_low  ramp   frontend        rise_mv         41.614                                     reported
ss_hot_tx_low  ramp   frontend        fall_mv         -41.611                                    reported
ss_hot_tx_low  ramp   frontend        error_mv        1.614    threshold_corners <= 10           met
ss_hot_tx_low  loop   bias            bias_margin_db  9.374    bias_loop >= 3                    met
ss_hot_rx_low  idle   tx and postamp  delay_ns        2.4357   idle_delay <= 8                   met
ss_hot_rx_low  idle   tx and postamp  pwd_ns          0.0572   idle_pulse_width_distortion <= 2  met
ss_hot_rx_low  ramp   frontend        rise_mv         38.415                                     reported
ss_hot_rx_low  ramp   frontend        fall_mv         -38.243                                    reported
ss_hot_rx_low  ramp   frontend        error_mv        1.757    threshold_corners <= 10           met
ss_hot_rx_low  loop   bias            bias_margin_db  9.258    bias_loop >= 3                    met
ff_hot_tx_low  idle   tx and postamp  delay_ns        1.4502   idle_delay <= 8                   met
ff_hot_tx_low  idle   tx and postamp  pwd_ns          0.0777   idle_pulse_width_distortion <= 2  met
ff_hot_tx_low  ramp   frontend        rise_mv         37.81                                      reported
ff_hot_tx_low  ramp   frontend        fall_mv         -37.81                                     reported
ff_hot_tx_low  ramp   frontend        error_mv        2.19     threshold_corners <= 10           met
ff_hot_tx_low  loop   bias            bias_margin_db  9.266    bias_loop >= 3                    met
ff_hot_rx_low  idle   tx and postamp  delay_ns        1.5194   idle_delay <= 8                   met
ff_hot_rx_low  idle   tx and postamp  pwd_ns          0.1279   idle_pulse_width_distortion <= 2  met
ff_hot_rx_low  ramp   frontend        rise_mv         34.756                                     reported
ff_hot_rx_low  ramp   frontend        fall_mv         -34.8                                      reported
ff_hot_rx_low  ramp   frontend        error_mv        5.244    threshold_corners <= 10           met
ff_hot_rx_low  loop   bias            bias_margin_db  9.154    bias_loop >= 3                    met
=============  =====  ==============  ==============  =======  ================================  ========

Skewed, for distortion
----------------------

=======  =====  ==============  ==============  =======  ================================  ========
corner   bench  block           figure          value    row                               result
=======  =====  ==============  ==============  =======  ================================  ========
sf_cold  idle   tx and postamp  delay_ns        3.4979   idle_delay <= 8                   met
sf_cold  idle   tx and postamp  pwd_ns          0.0679   idle_pulse_width_distortion <= 2  met
sf_cold  ramp   frontend        rise_mv         34.32                                      reported
sf_cold  ramp   frontend        fall_mv         -34.327                                    reported
sf_cold  ramp   frontend        error_mv        5.68     threshold_corners <= 10           met
sf_cold  loop   bias            bias_margin_db  8.759    bias_loop >= 3                    met
sf_hot   idle   tx and postamp  delay_ns        2.3764   idle_delay <= 8                   met
sf_hot   idle   tx and postamp  pwd_ns          0.0902   idle_pulse_width_distortion <= 2  met
sf_hot   ramp   frontend        rise_mv         38.095                                     reported
sf_hot   ramp   frontend        fall_mv         -38.142                                    reported
sf_hot   ramp   frontend        error_mv        1.905    threshold_corners <= 10           met
sf_hot   loop   bias            bias_margin_db  9.217    bias_loop >= 3                    met
fs_cold  idle   tx and postamp  delay_ns        2.5166   idle_delay <= 8                   met
fs_cold  idle   tx and postamp  pwd_ns          0.0554   idle_pulse_width_distortion <= 2  met
fs_cold  ramp   frontend        rise_mv         38.573                                     reported
fs_cold  ramp   frontend        fall_mv         -38.577                                    reported
fs_cold  ramp   frontend        error_mv        1.427    threshold_corners <= 10           met
fs_cold  loop   bias            bias_margin_db  8.776    bias_loop >= 3                    met
fs_hot   idle   tx and postamp  delay_ns        1.7777   idle_delay <= 8                   met
fs_hot   idle   tx and postamp  pwd_ns          0.0708   idle_pulse_width_distortion <= 2  met
fs_hot   ramp   frontend        rise_mv         33.765                                     reported
fs_hot   ramp   frontend        fall_mv         -33.765                                    reported
fs_hot   ramp   frontend        error_mv        6.235    threshold_corners <= 10           met
fs_hot   loop   bias            bias_margin_db  9.22     bias_loop >= 3                    met
=======  =====  ==============  ==============  =======  ================================  ========

Receive ground low at power-up
------------------------------

=============  =========  =====  ===============  ======  ===  ========
corner         bench      block  figure           value   row  result
=============  =========  =====  ===============  ======  ===  ========
tt_ground_low  groundlow  link   well_current_ua  32146        reported
tt_ground_low  groundlow  link   dout_peak_v      0.0152       reported
tt_ground_low  groundlow  link   dout_high_ns     0            reported
=============  =========  =====  ===============  ======  ===  ========

Trimmed threshold
-----------------

The trim bench runs with 20 seeds at every crossing. Each seed's codes are found from the pins at 27 C, typical process and 1.8 V, and its error at the crossing is held to the 10 mV of threshold_trimmed.

=============  =====  ================  ======  =================  ======
corner         seeds  worst error (mV)  failed  threshold_trimmed  result
=============  =====  ================  ======  =================  ======
ss_cold_weak   20     6.999             0       <= 10              met
ff_hot_low     20     7.186             0       <= 10              met
tt_tx_low      20     4.049             0       <= 10              met
tt_rx_low      20     3.584             0       <= 10              met
ss_hot_tx_low  20     4.133             0       <= 10              met
ss_hot_rx_low  20     2.911             0       <= 10              met
ff_hot_tx_low  20     4.609             0       <= 10              met
ff_hot_rx_low  20     6.832             0       <= 10              met
sf_cold        20     8.622             0       <= 10              met
sf_hot         20     3.966             0       <= 10              met
fs_cold        20     3.131             0       <= 10              met
fs_hot         20     7.936             0       <= 10              met
tt_ground_low  20     2.454             0       <= 10              met
=============  =====  ================  ======  =================  ======
