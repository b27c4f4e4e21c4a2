Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand. Every finding below names the case that fails, how serious it is, the fix
that Arbrix carries, and the testbench, row or run that exercises it. Rows are those of
``signoff/arbrix.limits.toml`` and ``signoff/arbrix.toml``. A row that is still missed stands in
``signoff/pending`` with its best figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cascode on the substrate gets about 0.5 V of body effect at VDDE = 1.6 V, so its gate would
       need 2.93 V at tt and 3.05 V at ss_cold, above the lowest VDD33.
     - serious
     - M2 and both replicas sit in an isolated p-well over deep n-well with the body tied to source.
     - am_pm, am_am and stress_operation at ss_cold (linearity)
   * - R2
     - In test mode the gated stage draws nothing, so the replica current lifts VDDE and the light load
       moves the VDDE pole down to about 2 MHz.
     - serious
     - A dummy load near the class-E DC resistance is switched onto VDDE whenever the drive is gated,
       and the replica current is returned to VSS by a matched sink.
     - test_mode_phase_margin (envloop, test = 1), test_bus and test_bus_mismatch (testbus)
   * - R3
     - TEST rising at full envelope removes about 37 mA within a few cycles, VDDE rises toward VPA33
       and M1 is overstressed. A full-scale envelope step overshoots, and ENV above full scale
       overstresses M2.
     - serious
     - The dummy load connects one clock before the drive is gated, the cascode gate is capped at the
       lower of VDDE and 1.7 V plus one threshold, the modulator reference is clamped at 0.82 V and
       VDDE has an active sink.
     - stress_modes (modes: steps 10% to 100% and back, ENV at 1.0 V and 1.8 V, TEST and EN toggled
       with the carrier on)
   * - R4
     - VDD33 up with VDD18 absent leaves the shifters and the error amplifier undefined, the pass device
       turns on and M1 is overstressed. With VPA33 before VDD33 a well diode clamps the pass gate low.
     - serious
     - A VDD18 detector in the 3.3 V domain forces the safe state, and the error amplifier's output
       stage and the pass-gate pull-up run from VPA33.
     - startup and stress_startup in supply orders 0, 1 and 2
   * - R5
     - A 3 mm cascode puts three times the class-E shunt capacitance on the drain, and at a 30 ohm load
       the pass device stalls VDDE at 1.23 V at ss_hot.
     - serious
     - The drain load (about 45 to 55 ohm) and a 2 mm cascode follow from the drain capacitance, and
       the pass device is sized for 1.3 times the ss_hot current.
     - output_power, pae and am_am at ss_hot (linearity)
   * - R6
     - Feedthrough 45 dB under full output is 25 dB under the carrier at 10% envelope, worth 3.2 degrees
       of AM-PM alone.
     - serious
     - Feedthrough at least 60 dB under full output, within a split of the 5 degree budget.
     - am_pm at every corner, feedthrough_db printed by func at ENV = 0. CI reads -32.8 dB at
       ss_hot and -38.7 dB at tt, so the fix is not reached yet and am_pm stays pending.
   * - R7
     - The switch-gate swing scales with VDRV and reaches 103% of the thin-oxide rating at ff_cold.
     - serious
     - The switch gate stays between 0 V and 1.85 V at ff_cold.
     - stress_operation at ff_cold (linearity)
   * - R8
     - The carrier through the sequencer start, carrier-on test-bus samples and a six-level model
       check take CI to 51 to 56 minutes on 8 cores.
     - serious
     - The carrier starts after the sequencer is ready and stays off in the test-bus testbench, and
       circuit faults aim at func.
     - CI time printed at the end of ``.ci/run``
   * - R9
     - EN low reaches the enables only through the synchroniser, so a stopped clock leaves the
       amplifier biased.
     - minor
     - EN low and RST_N low clear every enable asynchronously, and only rising edges are synchronised.
     - logic_bench case with the clock stopped (pending, the logic bench is not built)
   * - R10
     - The auxiliary budget left out a fast divider and the power to track 60 MHz on a 30 pF gate
       bypass.
     - minor
     - A compensated divider that draws microamps, and the gate bypass returned to VDDE.
     - aux_power (linearity, tt)
   * - R11
     - A 0.8 mV offset and a 0.5% divider ratio error fail the test bus at 10% about one seed in seven.
     - minor
     - Offset sigma at most 0.6 mV and divider ratio sigma at most 0.3%.
     - test_bus_mismatch (testbus, 20 samples)

Second review
-------------

A second reading of the plan raised five more cases. Each was checked with the shortest run that
shows it, and the ones that held are listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sequencer drops the dummy load one clock after the drive is enabled, whether or not a
       carrier has arrived. In the whole circuit at tt without a carrier, VDDE rose to 2.62 V, the
       cascode gate to 3.30 V, and the switch gate rested at 0.85 V, so M1 conducted DC. A carrier
       that stops during operation removes the stage load in the same way.
     - serious
     - A carrier detector (cardet) on RFIN tells pa_ctrl when a carrier is present. Without one the
       dummy load stays on and the switch-gate clamp holds M1 off, and both return within
       nanoseconds when the carrier stops. The overshoot of VDDE at each abrupt load change is
       still open, listed under stress_modes in ``signoff/pending``.
     - carrier_loss, carrier_start and stress_modes (modes: carrier started at full envelope and
       stopped for 40 ns)
   * - S2
     - The thin-oxide logic (kit cells of pa_ctrl, thin-oxide devices of lvlshift and of the driver
       enables) sits on VDD18 or VDRV, which reach 1.98 V at ff_cold against a 1.95 V rating. The
       logic inside d_cosim has no transistors, so the stress figure cannot see it.
     - serious
     - Not fixed yet. The logic needs an internal rail held under 1.95 V by thick-oxide devices, and
       that rail must count in the stress figure.
     - stress_operation at ff_cold reads 106.6% on the CARRIER input buffer of ctrl, and
       stress_startup at ff_cold 105.4% on the driver's enable inverter. Both rows and the case
       (``thin_oxide_logic``) stay in ``signoff/pending``.
   * - S3
     - aux_power could leave out the modulator's quiescent current drawn from VPA33.
     - serious
     - aux_power already adds VPA33 times the VPA33 current that does not reach the feed coil, which
       holds the error amplifier's output stage and the divider.
     - aux_power (linearity, tt)
   * - S4
     - output_power is judged with the schematic core, while the requirement names the extracted one.
     - serious
     - The core is not drawn yet. Once it is, linearity at ss_hot must instantiate the extracted
       ce_core netlist and fail if it is missing.
     - ``ce_core_layout`` in ``signoff/pending``
   * - S5
     - No row showed that test mode gates the RF drive with a carrier at RFIN.
     - serious
     - The modes testbench keeps the 0 dBm carrier on through test mode and reads the switch-gate
       peak and the carrier at RFOUT.
     - test_mode_gate and test_mode_output (modes, every corner)
