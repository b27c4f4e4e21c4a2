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

   func ff_hot_low: pout_dbm=13.046, range_db=26.183, feedthrough_db=-55.378
   row function_tt, met on the schematic: 13.0455 dBm (at least 12) at ff_hot_low
   row function_range, missed on the schematic: 26.1826 dB (at least 18, at most 22) at ff_hot_low
   row feedthrough, met on the schematic: -55.3784 dB (at most -50) at ff_hot_low

ss_cold_low, exit status 1::

   func ss_cold_low: pout_dbm=14.104, range_db=24.034, feedthrough_db=-57.331
   row function_tt, met on the schematic: 14.104 dBm (at least 12) at ss_cold_low
   row function_range, missed on the schematic: 24.0337 dB (at least 18, at most 22) at ss_cold_low
   row feedthrough, met on the schematic: -57.3314 dB (at most -50) at ss_cold_low

ss_rc_low, exit status 1::

   func ss_rc_low: pout_dbm=13.281, range_db=27.841, feedthrough_db=-59.268
   row function_tt, met on the schematic: 13.2806 dBm (at least 12) at ss_rc_low
   row function_range, missed on the schematic: 27.8408 dB (at least 18, at most 22) at ss_rc_low
   row feedthrough, met on the schematic: -59.2677 dB (at most -50) at ss_rc_low

ff_rc_high, exit status 1::

   func ff_rc_high: pout_dbm=13.893, range_db=24.814, feedthrough_db=-56.022
   row function_tt, met on the schematic: 13.8932 dBm (at least 12) at ff_rc_high
   row function_range, missed on the schematic: 24.8143 dB (at least 18, at most 22) at ff_rc_high
   row feedthrough, met on the schematic: -56.0221 dB (at most -50) at ff_rc_high

testbus
-------

ff_hot_low, exit status 0::

   testbus ff_hot_low: atb_err_pct=0.27055
   row test_bus, met on the schematic: 0.27055 % (at most 3) at ff_hot_low

ss_cold_low, exit status 0::

   testbus ss_cold_low: atb_err_pct=0.34121
   row test_bus, met on the schematic: 0.341208 % (at most 3) at ss_cold_low

ss_rc_low, exit status 0::

   testbus ss_rc_low: atb_err_pct=0.6937
   row test_bus, met on the schematic: 0.693702 % (at most 3) at ss_rc_low

ff_rc_high, exit status 0::

   testbus ff_rc_high: atb_err_pct=0.22253
   row test_bus, met on the schematic: 0.22253 % (at most 3) at ff_rc_high

startup
-------

ff_hot_low, exit status 1::

   startup ff_hot_low order=0: stress_pct=83.871, vlog_v=1.4505..1.4732, settle_us=0.61795
   startup ff_hot_low order=1: stress_pct=83.541, vlog_v=1.4505..1.4732, settle_us=0.61995
   startup ff_hot_low order=2: stress_pct=83.55, vlog_v=1.4505..1.4732, settle_us=0.61595
   startup ff_hot_low: stress_pct=83.871, vlog_v=1.4505..1.4732, settle_us=0.61795
   row stress_startup, met on the schematic: 83.87052 % (at most 100) at ff_hot_low order=0; 3 values from 83.541 to 83.871
   row startup, met on the schematic: 0.619946 us (at most 2) at ff_hot_low order=1; 3 values from 0.61595 to 0.61995
   row vlog, missed on the schematic: 1.45047 V (at least 1.5, at most 1.85) at ff_hot_low; 2 values from 1.4505 to 1.4732, 2 outside

ss_cold_low, exit status 0::

   startup ss_cold_low order=0: stress_pct=90.804, vlog_v=1.6001..1.616, settle_us=0.60391
   startup ss_cold_low order=1: stress_pct=87.519, vlog_v=1.6001..1.616, settle_us=0.59649
   startup ss_cold_low order=2: stress_pct=87.519, vlog_v=1.6001..1.616, settle_us=0.59641
   startup ss_cold_low: stress_pct=90.804, vlog_v=1.6001..1.616, settle_us=0.60391
   row stress_startup, met on the schematic: 90.80382 % (at most 100) at ss_cold_low order=0; 3 values from 87.519 to 90.804
   row startup, met on the schematic: 0.603911 us (at most 2) at ss_cold_low order=0; 3 values from 0.59641 to 0.60391
   row vlog, met on the schematic: 1.60011 V (at least 1.5, at most 1.85) at ss_cold_low; 2 values from 1.6001 to 1.616

ss_rc_low, exit status 0::

   startup ss_rc_low order=0: stress_pct=92.343, vlog_v=1.7125..1.737, settle_us=0.58483
   startup ss_rc_low order=1: stress_pct=92.586, vlog_v=1.7124..1.737, settle_us=0.57475
   startup ss_rc_low order=2: stress_pct=92.492, vlog_v=1.7124..1.737, settle_us=0.57396
   startup ss_rc_low: stress_pct=92.343, vlog_v=1.7125..1.737, settle_us=0.58483
   row stress_startup, met on the schematic: 92.5862 % (at most 100) at ss_rc_low order=1; 3 values from 92.343 to 92.586
   row startup, met on the schematic: 0.584831 us (at most 2) at ss_rc_low order=0; 3 values from 0.57396 to 0.58483
   row vlog, met on the schematic: 1.73697 V (at least 1.5, at most 1.85) at ss_rc_low; 2 values from 1.7125 to 1.737

ff_rc_high, exit status 0::

   startup ff_rc_high order=0: stress_pct=86.765, vlog_v=1.5977..1.6196, settle_us=0.61367
   startup ff_rc_high order=1: stress_pct=85.504, vlog_v=1.5977..1.6196, settle_us=0.60419
   startup ff_rc_high order=2: stress_pct=85.399, vlog_v=1.5977..1.6196, settle_us=0.60321
   startup ff_rc_high: stress_pct=86.765, vlog_v=1.5977..1.6196, settle_us=0.61367
   row stress_startup, met on the schematic: 86.76499 % (at most 100) at ff_rc_high order=0; 3 values from 85.399 to 86.765
   row startup, met on the schematic: 0.61367 us (at most 2) at ff_rc_high order=0; 3 values from 0.60321 to 0.61367
   row vlog, met on the schematic: 1.59769 V (at least 1.5, at most 1.85) at ff_rc_high; 2 values from 1.5977 to 1.6196

envloop
-------

ff_hot_low, exit status 0::

   envloop ff_hot_low level=0.1: fb_carrier_mv=0.27514, crossing_mhz=15.62, pm_deg=85.665, bw_mhz=23.969
   envloop ff_hot_low level=1.0: fb_carrier_mv=6.9693, crossing_mhz=23.93, pm_deg=57.156, bw_mhz=60.446
   envloop ff_hot_low level=0.1 test=1: crossing_mhz=18.171, pm_deg=73.107, bw_mhz=26.813
   envloop ff_hot_low level=1.0 test=1: crossing_mhz=23.882, pm_deg=66.014, bw_mhz=56.111
   row envelope_bandwidth, met on the schematic: 23.9688 MHz (at least 20) at ff_hot_low level=0.1; 2 values from 23.969 to 60.446
   row envelope_phase_margin, met on the schematic: 57.1558 deg (at least 50) at ff_hot_low level=1.0; 2 values from 57.156 to 85.665
   row test_mode_phase_margin, met on the schematic: 66.0143 deg (at least 50) at ff_hot_low level=1.0 test=1; 2 values from 66.014 to 73.107

ss_cold_low, exit status 0::

   envloop ss_cold_low level=0.1: fb_carrier_mv=0.47705, crossing_mhz=20.488, pm_deg=72.922, bw_mhz=27.018
   envloop ss_cold_low level=1.0: fb_carrier_mv=9.6743, crossing_mhz=35.275, pm_deg=54.157, bw_mhz=85
   envloop ss_cold_low level=0.1 test=1: crossing_mhz=24.404, pm_deg=68.388, bw_mhz=45.865
   envloop ss_cold_low level=1.0 test=1: crossing_mhz=31.3, pm_deg=60.956, bw_mhz=85
   row envelope_bandwidth, met on the schematic: 27.0183 MHz (at least 20) at ss_cold_low level=0.1; 2 values from 27.018 to 85
   row envelope_phase_margin, met on the schematic: 54.1572 deg (at least 50) at ss_cold_low level=1.0; 2 values from 54.157 to 72.922
   row test_mode_phase_margin, met on the schematic: 60.9557 deg (at least 50) at ss_cold_low level=1.0 test=1; 2 values from 60.956 to 68.388

ss_rc_low, exit status 1::

   envloop ss_rc_low level=0.1: fb_carrier_mv=0.40529, crossing_mhz=16.086, pm_deg=77.967, bw_mhz=16.756
   envloop ss_rc_low level=1.0: fb_carrier_mv=5.8684, crossing_mhz=31.726, pm_deg=54.369, bw_mhz=81.297
   envloop ss_rc_low level=0.1 test=1: crossing_mhz=19.738, pm_deg=70.874, bw_mhz=29.58
   envloop ss_rc_low level=1.0 test=1: crossing_mhz=27.696, pm_deg=61.751, bw_mhz=66.912
   row envelope_bandwidth, missed on the schematic: 16.7564 MHz (at least 20) at ss_rc_low level=0.1; 2 values from 16.756 to 81.297, 1 outside
   row envelope_phase_margin, met on the schematic: 54.3692 deg (at least 50) at ss_rc_low level=1.0; 2 values from 54.369 to 77.967
   row test_mode_phase_margin, met on the schematic: 61.7508 deg (at least 50) at ss_rc_low level=1.0 test=1; 2 values from 61.751 to 70.874

ff_rc_high, exit status 0::

   envloop ff_rc_high level=0.1: fb_carrier_mv=0.57941, crossing_mhz=19.819, pm_deg=80.913, bw_mhz=20.035
   envloop ff_rc_high level=1.0: fb_carrier_mv=10.045, crossing_mhz=31.122, pm_deg=57.755, bw_mhz=85
   envloop ff_rc_high level=0.1 test=1: crossing_mhz=21.392, pm_deg=70.88, bw_mhz=39.038
   envloop ff_rc_high level=1.0 test=1: crossing_mhz=31.427, pm_deg=65.793, bw_mhz=85
   row envelope_bandwidth, met on the schematic: 20.0352 MHz (at least 20) at ff_rc_high level=0.1; 2 values from 20.035 to 85
   row envelope_phase_margin, met on the schematic: 57.7553 deg (at least 50) at ff_rc_high level=1.0; 2 values from 57.755 to 80.913
   row test_mode_phase_margin, met on the schematic: 65.7927 deg (at least 50) at ff_rc_high level=1.0 test=1; 2 values from 65.793 to 70.88

core
----

ff_hot_low, exit status 0::

   core ff_hot_low: pout_dbm=13.093
   row core_output_power, met: 13.0927 dBm (at least 12) at ff_hot_low

ss_cold_low, exit status 0::

   core ss_cold_low: pout_dbm=12.933
   row core_output_power, met: 12.9329 dBm (at least 12) at ss_cold_low

ss_rc_low, exit status 0::

   core ss_rc_low: pout_dbm=13.254
   row core_output_power, met: 13.2541 dBm (at least 12) at ss_rc_low

ff_rc_high, exit status 0::

   core ff_rc_high: pout_dbm=14.002
   row core_output_power, met: 14.0015 dBm (at least 12) at ff_rc_high
