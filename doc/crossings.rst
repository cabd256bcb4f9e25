Crossings
=========

You generate this file with ``make crossings`` (scripts/crossings.py), so do not edit it by hand. Each block's shortest bench runs once, on the schematic, at every crossing of the ranges that the sign-off corners leave out. Every result is listed, failures included. The run took 7 CPU-minutes.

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

============  =====  ==============  ==============  =======  ================================  =========================
corner        bench  block           figure          value    row                               result
============  =====  ==============  ==============  =======  ================================  =========================
ss_cold_weak  idle   tx and postamp  delay_ns        2.6361   idle_delay <= 8                   met
ss_cold_weak  idle   tx and postamp  pwd_ns          0.0396   idle_pulse_width_distortion <= 2  met
ss_cold_weak  ramp   frontend        rise_mv         24.604                                     reported
ss_cold_weak  ramp   frontend        fall_mv         -24.607                                    reported
ss_cold_weak  ramp   frontend        error_mv        15.396   threshold_corners <= 10           missed: threshold_corners
ss_cold_weak  loop   bias            bias_margin_db  8.663    bias_loop >= 3                    met
============  =====  ==============  ==============  =======  ================================  =========================

Fast and hot at low supply
--------------------------

==========  =====  ==============  ==============  ======  ================================  =========================
corner      bench  block           figure          value   row                               result
==========  =====  ==============  ==============  ======  ================================  =========================
ff_hot_low  idle   tx and postamp  delay_ns        1.8178  idle_delay <= 8                   met
ff_hot_low  idle   tx and postamp  pwd_ns          0.4096  idle_pulse_width_distortion <= 2  met
ff_hot_low  ramp   frontend        rise_mv         53.448                                    reported
ff_hot_low  ramp   frontend        fall_mv         -53.74                                    reported
ff_hot_low  ramp   frontend        error_mv        13.74   threshold_corners <= 10           missed: threshold_corners
ff_hot_low  loop   bias            bias_margin_db  9.317   bias_loop >= 3                    met
==========  =====  ==============  ==============  ======  ================================  =========================

Supplies crossed
----------------

=============  =====  ==============  ==============  =======  ================================  =========================
corner         bench  block           figure          value    row                               result
=============  =====  ==============  ==============  =======  ================================  =========================
tt_tx_low      idle   tx and postamp  delay_ns        1.7847   idle_delay <= 8                   met
tt_tx_low      idle   tx and postamp  pwd_ns          0.2307   idle_pulse_width_distortion <= 2  met
tt_tx_low      ramp   frontend        rise_mv         47.384                                     reported
tt_tx_low      ramp   frontend        fall_mv         -47.407                                    reported
tt_tx_low      ramp   frontend        error_mv        7.407    threshold_corners <= 10           met
tt_tx_low      loop   bias            bias_margin_db  9.148    bias_loop >= 3                    met
tt_rx_low      idle   tx and postamp  delay_ns        2.2132   idle_delay <= 8                   met
tt_rx_low      idle   tx and postamp  pwd_ns          0.2772   idle_pulse_width_distortion <= 2  met
tt_rx_low      ramp   frontend        rise_mv         37.516                                     reported
tt_rx_low      ramp   frontend        fall_mv         -37.516                                    reported
tt_rx_low      ramp   frontend        error_mv        2.484    threshold_corners <= 10           met
tt_rx_low      loop   bias            bias_margin_db  8.999    bias_loop >= 3                    met
ss_hot_tx_low  idle   tx and postamp  delay_ns        1.7873   idle_delay <= 8                   met
ss_hot_tx_low  idle   tx and postamp  pwd_ns          0.1778   idle_pulse_width_distortion <= 2  met
ss_hot_tx_low  ramp   frontend        rise_mv         61.131                                     reported
ss_hot_tx_low  ramp   frontend        fall_mv         -60.958                                    reported
ss_hot_tx_low  ramp   frontend        error_mv        21.131   threshold_corners <= 10           missed: threshold_corners
ss_hot_tx_low  loop   bias            bias_margin_db  9.374    bias_loop >= 3                    met
ss_hot_rx_low  idle   tx and postamp  delay_ns        2.0086   idle_delay <= 8                   met
ss_hot_rx_low  idle   tx and postamp  pwd_ns          0.1753   idle_pulse_width_distortion <= 2  met
ss_hot_rx_low  ramp   frontend        rise_mv         54.455                                     reported
ss_hot_rx_low  ramp   frontend        fall_mv         -54.455                                    reported
ss_hot_rx_low  ramp   frontend        error_mv        14.455   threshold_corners <= 10           missed: threshold_corners
ss_hot_rx_low  loop   bias            bias_margin_db  9.258    bias_loop >= 3                    met
ff_hot_tx_low  idle   tx and postamp  delay_ns        1.3467   idle_delay <= 8                   met
ff_hot_tx_low  idle   tx and postamp  pwd_ns          0.2033   idle_pulse_width_distortion <= 2  met
ff_hot_tx_low  ramp   frontend        rise_mv         63.541                                     reported
ff_hot_tx_low  ramp   frontend        fall_mv         -63.491                                    reported
ff_hot_tx_low  ramp   frontend        error_mv        23.541   threshold_corners <= 10           missed: threshold_corners
ff_hot_tx_low  loop   bias            bias_margin_db  9.266    bias_loop >= 3                    met
ff_hot_rx_low  idle   tx and postamp  delay_ns        1.5405   idle_delay <= 8                   met
ff_hot_rx_low  idle   tx and postamp  pwd_ns          0.304    idle_pulse_width_distortion <= 2  met
ff_hot_rx_low  ramp   frontend        rise_mv         57.058                                     reported
ff_hot_rx_low  ramp   frontend        fall_mv         -57.058                                    reported
ff_hot_rx_low  ramp   frontend        error_mv        17.058   threshold_corners <= 10           missed: threshold_corners
ff_hot_rx_low  loop   bias            bias_margin_db  9.154    bias_loop >= 3                    met
=============  =====  ==============  ==============  =======  ================================  =========================

Skewed, for distortion
----------------------

=======  =====  ==============  ==============  =======  ================================  =========================
corner   bench  block           figure          value    row                               result
=======  =====  ==============  ==============  =======  ================================  =========================
sf_cold  idle   tx and postamp  delay_ns        2.8602   idle_delay <= 8                   met
sf_cold  idle   tx and postamp  pwd_ns          0.4207   idle_pulse_width_distortion <= 2  met
sf_cold  ramp   frontend        rise_mv         24.44                                      reported
sf_cold  ramp   frontend        fall_mv         -24.499                                    reported
sf_cold  ramp   frontend        error_mv        15.56    threshold_corners <= 10           missed: threshold_corners
sf_cold  loop   bias            bias_margin_db  8.759    bias_loop >= 3                    met
sf_hot   idle   tx and postamp  delay_ns        2.0038   idle_delay <= 8                   met
sf_hot   idle   tx and postamp  pwd_ns          0.3401   idle_pulse_width_distortion <= 2  met
sf_hot   ramp   frontend        rise_mv         56.482                                     reported
sf_hot   ramp   frontend        fall_mv         -56.503                                    reported
sf_hot   ramp   frontend        error_mv        16.503   threshold_corners <= 10           missed: threshold_corners
sf_hot   loop   bias            bias_margin_db  9.217    bias_loop >= 3                    met
fs_cold  idle   tx and postamp  delay_ns        2.5629   idle_delay <= 8                   met
fs_cold  idle   tx and postamp  pwd_ns          0.2264   idle_pulse_width_distortion <= 2  met
fs_cold  ramp   frontend        rise_mv         23.568                                     reported
fs_cold  ramp   frontend        fall_mv         -23.859                                    reported
fs_cold  ramp   frontend        error_mv        16.432   threshold_corners <= 10           missed: threshold_corners
fs_cold  loop   bias            bias_margin_db  8.776    bias_loop >= 3                    met
fs_hot   idle   tx and postamp  delay_ns        1.8835   idle_delay <= 8                   met
fs_hot   idle   tx and postamp  pwd_ns          0.3872   idle_pulse_width_distortion <= 2  met
fs_hot   ramp   frontend        rise_mv         54.98                                      reported
fs_hot   ramp   frontend        fall_mv         -55.242                                    reported
fs_hot   ramp   frontend        error_mv        15.242   threshold_corners <= 10           missed: threshold_corners
fs_hot   loop   bias            bias_margin_db  9.22     bias_loop >= 3                    met
=======  =====  ==============  ==============  =======  ================================  =========================

Receive ground low at power-up
------------------------------

=============  =========  =====  ===============  ======  ===  ========
corner         bench      block  figure           value   row  result
=============  =========  =====  ===============  ======  ===  ========
tt_ground_low  groundlow  link   well_current_ua  33088        reported
tt_ground_low  groundlow  link   dout_peak_v      0.0033       reported
tt_ground_low  groundlow  link   dout_high_ns     0            reported
=============  =========  =====  ===============  ======  ===  ========
