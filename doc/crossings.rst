Crossing runs
=============

This file is written by ``make crossings`` (``bench/crossings.tcl``), which runs the shortest
bench of each block once at each crossing of the specification's ranges, without mismatch. The
corners are defined in ``bench/crossing_corners.toml``. What each run printed is kept below as it
was, misses and failed runs included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ff_hot_low
     - ff, 1.62 V and 2.97 V, 85 C, typical resistors and capacitors
   * - ss_cold_low
     - ss, 1.62 V and 2.97 V, -40 C, typical resistors and capacitors
   * - ss_rc_low
     - ss, 1.8 V and 3.3 V, 27 C, low resistors and capacitors
   * - ff_rc_high
     - ff, 1.8 V and 3.3 V, 27 C, high resistors and capacitors

func
----

ff_hot_low, exit status 1::

   func ff_hot_low: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ff_hot_low/run.log
   row function_tt, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ff_hot_low/run.log
   row function_range, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ff_hot_low/run.log
   row feedthrough, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ff_hot_low/run.log

ss_cold_low, exit status 1::

   func ss_cold_low: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_cold_low/run.log
   row function_tt, not measured: 1 of 1 runs gave no value: at ss_cold_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_cold_low/run.log
   row function_range, not measured: 1 of 1 runs gave no value: at ss_cold_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_cold_low/run.log
   row feedthrough, not measured: 1 of 1 runs gave no value: at ss_cold_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_cold_low/run.log

ss_rc_low, exit status 1::

   func ss_rc_low: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_rc_low/run.log
   row function_tt, not measured: 1 of 1 runs gave no value: at ss_rc_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_rc_low/run.log
   row function_range, not measured: 1 of 1 runs gave no value: at ss_rc_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_rc_low/run.log
   row feedthrough, not measured: 1 of 1 runs gave no value: at ss_rc_low, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.func/spec/func/ss_rc_low/run.log

ff_rc_high, exit status 1::

   func ff_rc_high: pout_dbm=13.784, range_db=25.091, feedthrough_db=-55.096
   row function_tt, met on the schematic: 13.7842 dBm (at least 12) at ff_rc_high
   row function_range, missed on the schematic: 25.0915 dB (at least 18, at most 22) at ff_rc_high
   row feedthrough, met on the schematic: -55.0959 dB (at most -50) at ff_rc_high

testbus
-------

ff_hot_low, exit status 0::

   testbus ff_hot_low: atb_err_pct=0.7849
   row test_bus, met on the schematic: 0.784896 % (at most 3) at ff_hot_low

ss_cold_low, exit status 0::

   testbus ss_cold_low: atb_err_pct=0.32224
   row test_bus, met on the schematic: 0.322237 % (at most 3) at ss_cold_low

ss_rc_low, exit status 0::

   testbus ss_rc_low: atb_err_pct=0.95407
   row test_bus, met on the schematic: 0.954073 % (at most 3) at ss_rc_low

ff_rc_high, exit status 0::

   testbus ff_rc_high: atb_err_pct=1.0848
   row test_bus, met on the schematic: 1.0848 % (at most 3) at ff_rc_high

startup
-------

ff_hot_low, exit status 1::

   startup ff_hot_low order=0: stress_pct=96.262, vlog_v=1.4447..1.4732, settle_us=0.43145
   startup ff_hot_low order=1: stress_pct=96.932, vlog_v=1.4447..1.4732, settle_us=0.35556
   startup ff_hot_low order=2: stress_pct=96.981, vlog_v=1.4447..1.4732, settle_us=0.35347
   startup ff_hot_low: stress_pct=96.262, vlog_v=1.4447..1.4732, settle_us=0.43145
   row stress_startup, met on the schematic: 96.98124 % (at most 100) at ff_hot_low order=2; 3 values from 96.262 to 96.981
   row startup, met on the schematic: 0.431447 us (at most 2) at ff_hot_low order=0; 3 values from 0.35347 to 0.43145
   row vlog, missed on the schematic: 1.44472 V (at least 1.5, at most 1.85) at ff_hot_low; 2 values from 1.4447 to 1.4732, 2 outside

ss_cold_low, exit status 0::

   startup ss_cold_low order=0: stress_pct=94.141, vlog_v=1.5946..1.616, settle_us=0.38629
   startup ss_cold_low order=1: stress_pct=94.493, vlog_v=1.5946..1.616, settle_us=0.42054
   startup ss_cold_low order=2: stress_pct=94.556, vlog_v=1.5946..1.616, settle_us=0.43093
   startup ss_cold_low: stress_pct=94.141, vlog_v=1.5946..1.616, settle_us=0.38629
   row stress_startup, met on the schematic: 94.55613 % (at most 100) at ss_cold_low order=2; 3 values from 94.141 to 94.556
   row startup, met on the schematic: 0.430926 us (at most 2) at ss_cold_low order=2; 3 values from 0.38629 to 0.43093
   row vlog, met on the schematic: 1.59456 V (at least 1.5, at most 1.85) at ss_cold_low; 2 values from 1.5946 to 1.616

ss_rc_low, exit status 1::

   startup ss_rc_low order=0: stress_pct=102.41, vlog_v=1.7051..1.737, settle_us=0.36375
   startup ss_rc_low order=1: stress_pct=102.37, vlog_v=1.7051..1.737, settle_us=0.49701
   startup ss_rc_low order=2: stress_pct=102.32, vlog_v=1.7051..1.737, settle_us=0.50551
   startup ss_rc_low: stress_pct=102.41, vlog_v=1.7051..1.737, settle_us=0.36375
   row stress_startup, missed on the schematic: 102.4135 % (at most 100) at ss_rc_low order=0; 3 values from 102.32 to 102.41, 3 outside
   row startup, met on the schematic: 0.505512 us (at most 2) at ss_rc_low order=2; 3 values from 0.36375 to 0.50551
   row vlog, met on the schematic: 1.73697 V (at least 1.5, at most 1.85) at ss_rc_low; 2 values from 1.7051 to 1.737

ff_rc_high, exit status 0::

   startup ff_rc_high order=0: stress_pct=96.372, vlog_v=1.592..1.6196, settle_us=0.40091
   startup ff_rc_high order=1: stress_pct=97.267, vlog_v=1.592..1.6196, settle_us=0.37465
   startup ff_rc_high order=2: stress_pct=97.291, vlog_v=1.592..1.6196, settle_us=0.36965
   startup ff_rc_high: stress_pct=96.372, vlog_v=1.592..1.6196, settle_us=0.40091
   row stress_startup, met on the schematic: 97.29068 % (at most 100) at ff_rc_high order=2; 3 values from 96.372 to 97.291
   row startup, met on the schematic: 0.400905 us (at most 2) at ff_rc_high order=0; 3 values from 0.36965 to 0.40091
   row vlog, met on the schematic: 1.592 V (at least 1.5, at most 1.85) at ff_rc_high; 2 values from 1.592 to 1.6196

envloop
-------

ff_hot_low, exit status 1::

   envloop ff_hot_low level=0.1: the post of bench envloop exited with 1: "error "envloop: VDDE is not settled in the window, so no loop gain is read""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_hot_low_level_0.1/post.log
   envloop ff_hot_low level=1.0: the post of bench envloop exited with 1: "error "measure: closed-loop gain $first at [lindex $rows 0 0] Hz is far from its DC value $dc_gain""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_hot_low_level_1.0/post.log
   envloop ff_hot_low level=0.1 test=1: crossing_mhz=17.89, pm_deg=73.673, bw_mhz=26.152
   envloop ff_hot_low level=1.0 test=1: crossing_mhz=23.575, pm_deg=62.245, bw_mhz=51.635
   row envelope_bandwidth, not measured: 2 of 2 runs gave no value: at ff_hot_low level=0.1, the post of bench envloop exited with 1: "error "envloop: VDDE is not settled in the window, so no loop gain is read""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_hot_low_level_0.1/post.log
   row envelope_phase_margin, not measured: 2 of 2 runs gave no value: at ff_hot_low level=0.1, the post of bench envloop exited with 1: "error "envloop: VDDE is not settled in the window, so no loop gain is read""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_hot_low_level_0.1/post.log
   row test_mode_phase_margin, met on the schematic: 62.2449 deg (at least 50) at ff_hot_low level=1.0 test=1; 2 values from 62.245 to 73.673

ss_cold_low, exit status 1::

   envloop ss_cold_low level=0.1: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_cold_low_level_0.1/run.log
   envloop ss_cold_low level=1.0: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_cold_low_level_1.0/run.log
   envloop ss_cold_low level=0.1 test=1: crossing_mhz=22.525, pm_deg=67.088, bw_mhz=33.578
   envloop ss_cold_low level=1.0 test=1: crossing_mhz=28.386, pm_deg=60.921, bw_mhz=85
   row envelope_bandwidth, not measured: 2 of 2 runs gave no value: at ss_cold_low level=0.1, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_cold_low_level_0.1/run.log
   row envelope_phase_margin, not measured: 2 of 2 runs gave no value: at ss_cold_low level=0.1, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_cold_low_level_0.1/run.log
   row test_mode_phase_margin, met on the schematic: 60.9212 deg (at least 50) at ss_cold_low level=1.0 test=1; 2 values from 60.921 to 67.088

ss_rc_low, exit status 1::

   envloop ss_rc_low level=0.1: fb_carrier_mv=0.4894, crossing_mhz=18.351, pm_deg=80.544, bw_mhz=19.537
   envloop ss_rc_low level=1.0: ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_rc_low_level_1.0/run.log
   envloop ss_rc_low level=0.1 test=1: crossing_mhz=19.268, pm_deg=70.707, bw_mhz=27.641
   envloop ss_rc_low level=1.0 test=1: crossing_mhz=25.975, pm_deg=59.597, bw_mhz=60.456
   row envelope_bandwidth, not measured: 1 of 2 runs gave no value: at ss_rc_low level=1.0, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_rc_low_level_1.0/run.log
   row envelope_phase_margin, not measured: 1 of 2 runs gave no value: at ss_rc_low level=1.0, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.envloop/spec/envloop/ss_rc_low_level_1.0/run.log
   row test_mode_phase_margin, met on the schematic: 59.597 deg (at least 50) at ss_rc_low level=1.0 test=1; 2 values from 59.597 to 70.707

ff_rc_high, exit status 1::

   envloop ff_rc_high level=0.1: the post of bench envloop exited with 1: "error "envloop: VDDE is not settled in the window, so no loop gain is read""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_rc_high_level_0.1/post.log
   envloop ff_rc_high level=1.0: the post of bench envloop exited with 1: "error "measure: closed-loop gain $first at [lindex $rows 0 0] Hz is far from its DC value $dc_gain""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_rc_high_level_1.0/post.log
   envloop ff_rc_high level=0.1 test=1: crossing_mhz=19.826, pm_deg=70.35, bw_mhz=29.284
   envloop ff_rc_high level=1.0 test=1: crossing_mhz=27.954, pm_deg=64.23, bw_mhz=85
   row envelope_bandwidth, not measured: 2 of 2 runs gave no value: at ff_rc_high level=0.1, the post of bench envloop exited with 1: "error "envloop: VDDE is not settled in the window, so no loop gain is read""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_rc_high_level_0.1/post.log
   row envelope_phase_margin, not measured: 2 of 2 runs gave no value: at ff_rc_high level=0.1, the post of bench envloop exited with 1: "error "envloop: VDDE is not settled in the window, so no loop gain is read""; see build/signoff/crossings.sim.envloop/spec/envloop/ff_rc_high_level_0.1/post.log
   row test_mode_phase_margin, met on the schematic: 64.2295 deg (at least 50) at ff_rc_high level=1.0 test=1; 2 values from 64.23 to 70.35

core
----

ff_hot_low, exit status 0::

   core ff_hot_low: pout_dbm=13.039
   row core_output_power, met: 13.0387 dBm (at least 12) at ff_hot_low

ss_cold_low, exit status 0::

   core ss_cold_low: pout_dbm=12.928
   row core_output_power, met: 12.9284 dBm (at least 12) at ss_cold_low

ss_rc_low, exit status 0::

   core ss_rc_low: pout_dbm=13.255
   row core_output_power, met: 13.2554 dBm (at least 12) at ss_rc_low

ff_rc_high, exit status 0::

   core ff_rc_high: pout_dbm=13.995
   row core_output_power, met: 13.9947 dBm (at least 12) at ff_rc_high
