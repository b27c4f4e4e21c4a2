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
     - test_mode_phase_margin (envloop, test = 1), test_bus and test_bus_mismatch (testbus);
       logic_bench (ctrl_bench watches that VDDE is never left without the dummy or the drive)
   * - R3
     - TEST rising at full envelope removes about 37 mA within a few cycles, VDDE rises toward VPA33
       and M1 is overstressed. A full-scale envelope step overshoots, and ENV above full scale
       overstresses M2.
     - serious
     - The dummy load connects one clock before the drive is gated, the cascode gate is capped at the
       lower of VDDE and 1.7 V plus one threshold, the modulator reference is clamped at 0.82 V and
       VDDE has an active sink.
     - stress_modes (modes: steps 10% to 100% and back, ENV at 1.0 V and 1.8 V, TEST and EN toggled
       with the carrier on); logic_bench (ctrl_bench: the dummy on no later than the drive is gated
       at test entry and off no earlier than it returns at exit), and the planted logic fault,
       which releases the dummy a clock early at test exit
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
     - am_pm at every corner; the project's feedthrough row (func at ENV = 0, at most -50 dB),
       which reads -54.0 dB at ss_hot, its worst corner.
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
     - logic_bench (ctrl_bench cases "EN low" and "RST_N low", each with the clock stopped: every
       enable clears in the same time step and VDDE falls)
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
     - The logic rail VLOG, held under 1.85 V by a thick-oxide follower, carries the logic, and the
       driver's enables are thick oxide (R17 and R25 below).
     - stress_operation (linearity) reads 99.3% at ff_cold. stress_startup (startup) reads
       107.5% at ff_cold, now on M1's switch node as VDDE overshoots at enable, and stays in
       ``signoff/pending``.
   * - S3
     - aux_power could leave out the modulator's quiescent current drawn from VPA33.
     - serious
     - aux_power already adds VPA33 times the VPA33 current that does not reach the feed coil, which
       holds the error amplifier's output stage and the divider.
     - aux_power (linearity, tt)
   * - S4
     - output_power is judged with the schematic core, while the requirement names the extracted one.
     - serious
     - The core is drawn, and the whole-circuit configuration names its layout and its extraction,
       so every whole-circuit testbench, linearity at ss_hot among them, simulates the extracted
       core, and a missing extraction fails the run.
     - output_power (linearity, extracted core); core_output_power (core)
   * - S5
     - No row showed that test mode gates the RF drive with a carrier at RFIN.
     - serious
     - The modes testbench keeps the 0 dBm carrier on through test mode and reads the switch-gate
       peak and the carrier at RFOUT.
     - test_mode_gate and test_mode_output (modes, every corner)
   * - S6
     - The plan puts the cascode and its replicas in one isolated p-well with their bodies tied to
       source, and the replicas among the cascode's fingers. The cascode's source is the switch
       node and the replicas' sources are VDDE and the 1.7 V limit, so one well cannot hold all
       three.
     - minor
     - Each body has its own deep n-well, and the replica wells stand between the two halves of
       the cascode in the column, so a gradient along it moves the thresholds alike.
     - LVS of ce_core (signoff/ce_core.toml); the layout picture in the README
   * - S7
     - The whole-circuit testbenches run pa_ctrl through d_cosim with 200 ps of delay and 110 ps
       of bridges, but the routed carrier-to-dummy path takes 1.03 ns at the slow library
       (ss_n40C_1v40), 0.59 ns at ss_n40C_1v60 and 0.18 ns at the fast one, so carrier_loss at
       ss_cold (8.85 ns against 10 ns) holds less margin than it shows.
     - minor
     - The flow bounds the carrier paths to the drive and the dummy at 2 ns and meets the bound
       at the slow library. The testbenches keep the 200 ps delay. At the VLOG of ss_cold the routed
       path adds about 0.3 to 0.7 ns, which leaves 0.4 to 0.9 ns of the 10 ns.
     - logic_slack_slow (ctrl_flow); carrier_loss (modes)

Review of the first build
-------------------------

The first build was read as netlists and waveforms, and each finding names the run that shows it.
The fix column gives what Arbrix now carries; where a fix is not complete, the row that stays open
is named in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - M1's gate-drain capacitance couples the switch-gate drive into the switch node, so func at
       ENV = 0 read -38.7 dB (tt) and -32.8 dB (ss_hot) under full output, and AM-PM read 17.4
       degrees at tt. Neutralising from the driver gate held at tt only.
     - serious
     - A centre-tapped interstage transformer (primary 4 nH, secondary halves 2.5 nH, k 0.7, Q = 10
       a winding) gives GSW and its antiphase copy GSWB, with the switch-gate bias on the centre
       tap. GSWB carries a dummy gate that copies M1, and CN, a 14 um MIM in ce_core, runs from
       GSWB to the switch node. The cascode was widened to 3.5 mm. About 130 ohm between the centre
       tap and its RF ground keeps the gate drive from moving with the envelope.
     - feedthrough (func, every corner); am_pm (linearity, every corner)
   * - R13
     - The finite-DC-feed coil returns about 0.1 A of carrier into VDDE, and the divider's
       feedforward capacitor passes it to the error amplifier's input pair.
     - serious
     - An f0 trap (0.25 nH and 2 x 67 um MIM) on VDDE in outnet, and an RF low-pass (two 100 ohm
       resistors, 8 pF) between the divider and FB.
     - vdde_ripple_mv and fb_ripple_mv printed by linearity, and the fundamental beside them
   * - R14
     - The envelope-loop testbench measured noise: nineteen 1 mV tones against the carrier, a
       margin of 471 degrees at one corner.
     - serious
     - Five 10 mV tones (15 to 155 MHz) behind the RF filter, windows of whole periods with every
       tone fitted together with a straight-line trend, and a run that fails on a non-monotonic magnitude, a margin
       outside 0 to 180 degrees or a closed-loop gain far from 2. The loop was compensated again
       with a folded-cascode error amplifier and a Miller network across the pass device.
     - envelope_bandwidth, envelope_phase_margin, test_mode_phase_margin (envloop); the AC
       agreement record ``doc/envloop_agreement.txt`` (``make envloop_agreement``), within
       0.29 dB and 2.1 degrees of the AC analysis in test mode at tt
   * - R15
     - Output at ss_hot was 12.23 dBm on the schematic against a limit that binds on the extracted
       core.
     - serious
     - The core is drawn, and the whole circuit now simulates its extraction. The 13 dBm target at
       ss_hot on the schematic is not reached.
     - output_power (linearity, extracted core); core_output_power (core)
   * - R16
     - Every abrupt change of the VDDE load overshoots VDDE by 1 to 1.4 V, and M1 reads 146 to 164%
       of its rating.
     - serious
     - The dummy load ramps out over about 50 ns but returns within a few ns, sized to the stage's
       current, so the load hands over on one edge. The cascode gate's limit VLIM is held by a
       shunt, and the control circuit is enabled after the enable overshoot. The ENV step to 1.0 V
       still lifts VDDE for about 20 ns, because the ENV clamp amplifier is slow.
     - stress_modes and vdde_step (modes), stress_startup (startup)
   * - R17
     - Thin-oxide devices sat across VDD18 and VDRV, which reach 1.98 V.
     - serious
     - The logic runs on VLOG from a thick-oxide follower in its own p-well, the pins enter through
       thick-oxide receivers, and the driver's enables and clamps are thick oxide.
     - stress_operation and stress_startup at ff_cold; vlog (startup)
   * - R18
     - The 10% output sat 4.8 dB under the line through the origin, and function_range read 23.8
       to 25.8 dB.
     - serious
     - More overdrive at 10% brought the block range to 21.5 to 22.4 dB but raised AM-PM to 13.6
       degrees and the switch node to 1.90 V, so it was not taken. function_range stays open.
     - function_range (func); am_am (linearity)
   * - R19
     - In test mode at ff_cold the bus read VDDE at 1.397 V for a forced 100%, and start-up
       settling passed against whatever final value the run reached.
     - serious
     - The cause was the clamp level, 10 uA through a poly resistor, 0.708 V at ff_cold. It now
       takes 60% from VDD33 and 40% from the resistor, 0.866 to 0.896 V over the corners in modes
       with the present error amplifier. Start-up
       settling is measured against 2 x ENV.
     - test_bus at ff_cold; startup
   * - R20
     - The bus read the cascode gate 0.2 V low at ss_cold, before the tester's 10 pF had settled.
     - serious
     - Each reading is taken 0.45 us after SEL changes. The gate still dips by 75 mV at 10% at
       ss_cold while the tester's 10 pF charges and recovers in about 150 ns, before the reading,
       so no bus buffer is built. The error amplifier's offset sigma is now 0.57 mV.
     - test_bus, test_bus_mismatch (testbus)
   * - R21
     - linearity held each level for 50 ns and read only rising steps.
     - minor
     - Each level is held for 100 ns (120 ns after the carrier starts), and VDDE is printed beside
       2 x ENV at each level.
     - linearity
   * - R22
     - Nothing reported the harmonics.
     - minor
     - linearity prints h2_dbc and h3_dbc at full envelope.
     - linearity; the harmonics plot of the datasheet, whose script checks its H2 and H3 against
       the printed figures

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A PMOS clamp on VDDE is off at low envelope and far too small at full envelope.
     - serious
     - Not built. The comparator-driven sink needs 2 to 3 ns against a rise of 0.65 V/ns after a
       carrier loss. The fast return of the dummy load removes the rise instead: VDDE stays within
       1.39 to 1.86 V through the full-envelope carrier gap at ff_cold, against 3.1 V.
     - stress_modes (modes, carrier stopped at 10%, 40% and full envelope)
   * - R24
     - The dummy load went out before the stage's current came in, so VDDE fell toward 0.8 V at
       carrier start.
     - serious
     - The dummy load and the switch-gate clamp now move on ramps of about 50 ns at carrier start.
       At test-mode entry and exit the dummy load and the drive change on the same clock.
     - vdde_step (modes)
   * - R25
     - A substrate follower for VLOG needs a gate above VDD33 at ss_cold.
     - serious
     - The follower sits in an isolated p-well with its body on VLOG, its gate on a replica and
       two diodes fed from VDD33, at about 2.5 to 2.7 V.
     - vlog (startup, every corner)
   * - R26
     - More overdrive at 10% lifts the switch node above the drain peak and varies the drain
       capacitance over the range.
     - serious
     - The overdrive was left as it is, and the cascode widened to 3.5 mm for AM-PM. AM-PM is met
       at every corner once the transformer's centre tap is off the RF ground. function_range
       stays open.
     - am_pm and function_range; the crossing runs
   * - R27
     - The budgets gave 25% PAE at tt with the buffer in I(VPA33).
     - serious
     - Budgets as in the plan. VDDE plus VDRV reads about 75 mW at tt and 65 mW at ss_hot.
     - pae, pae_stretch, aux_power (linearity)
   * - R28
     - 50 dB of feedthrough is only 1.6 degrees of AM-PM, and CN tracks M1's overlap only within
       about 15% over the MIM corners.
     - minor
     - 52 dB as the design target, 50 dB as the project's row at every corner, and func at the
       crossings of devices against passives.
     - feedthrough (func); ``doc/crossings.rst``
   * - R29
     - An ENV clamp at 1.0 V puts the drain near 7.1 V.
     - minor
     - The clamp lies between 0.866 and 0.896 V at the four corners (modes).
     - stress_modes (modes, ENV at 1.0 V and 1.8 V)
   * - R30
     - A single follower on the pass gate cannot cover its range at both process ends.
     - minor
     - The folded-cascode amplifier drives the pass gate directly over about 0.45 V to
       VPA33 - 0.6 V. No class-AB buffer is built, and the loop crossing (15.5 MHz at ss_hot 10% to
       40 MHz at ff_cold 100%) still moves with the level and the corner.
     - envloop at 10% at ff_cold; output_power at ss_hot
   * - R31
     - The plan's run times added to about 245 CPU minutes.
     - minor
     - The core is simulated with its fingers joined, one circuit fault aims at func and the
       other at model, model_check runs the whole circuit at four levels beside its block runs, and
       ngspice factors the circuit with KLU. A run of func, envloop, linearity or modes still takes
       longer than the plan's time, so ``bench_time`` stands in ``signoff/pending``. The clean-clone
       run of 9b89e1b took 34 min 01 s, and one of 8fcdd58, with every figure the same, 44 min 30 s.
     - the CI time printed by ``.ci/run``; ``bench_time`` in ``signoff/pending``

Review of the drawn core
------------------------

The drawn core was read with the geometry's own resistance put into copies of its extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The core was one column 874 um tall, with the cascode quarters 100 to 500 um down metal3
       trunks from the switch. About 2.3 ohm on the switch node and 0.8 ohm on the drain gave
       11.35 dBm and 20.9% PAE at ss_hot.
     - serious
     - ce_core is drawn as one compact cascode cell from a floorplan written out in the layout
       script. Each cascode quarter stands over its own switch quarter, and the drain and VSS run on
       stacked metal to bars on the cell's edges. The strap table in the design notes counts 0.009
       ohm on the switch node, 0.055 ohm on the drain and 0.086 ohm on VSS.
     - DRC, LVS and core_output_power (signoff/ce_core.toml); ``make strap_run`` and its record
       ``doc/strap_run.txt``, linearity and core at ss_hot and ff_cold with the table inserted
   * - R33
     - The cascode gates reached their bypass over about 24 ohm of metal2, 18 ohm of poly and 20 ohm
       of metal4, and 10 ohm there gave 7.95 degrees of AM-PM at ss_hot.
     - serious
     - Cascode fingers of 8 um contacted at both ends, gate straps of metal2 and metal3 3 um wide,
       and four bypass capacitors beside each switch quarter whose VG plates are drawn out of the
       lower strap. Each quarter's gates reach their bypass over at most 0.69 ohm, 0.58 ohm of it
       poly. The switch gate's own 1.76 ohm is counted and inserted too.
     - the same table and strap run as R32
   * - R34
     - The output had no harmonic filter, with H2 at -9.9 to -15.1 dBc.
     - serious
     - A series coil and capacitor resonant at 2f0 on the output, its capacitance at f0 taken into
       the tuning.
     - the project rows second_harmonic and third_harmonic (linearity)
   * - R35
     - The f0 trap and the VDDE bypass anti-resonate near 3.27 GHz, 0.2 nH from the carrier.
     - serious
     - Not built yet. The damped trap beside the feed coil's cold end belongs to the envelope
       path's next revision.
     - vdde_ripple, in ``signoff/pending``
   * - R36
     - The envelope loop's crossing moves 3.2 times with the level at ss_hot.
     - serious
     - Not built yet. The class-AB pass-gate buffer or a bias that rises as the envelope falls
       belongs to the envelope path's next revision.
     - envelope_bandwidth, in ``signoff/pending``
   * - R37
     - The ENV clamp amplifier acts about 20 ns after an ENV step above full scale.
     - serious
     - Not built yet. A clamp on ENV ahead of the error amplifier belongs to the envelope path's
       next revision.
     - stress_modes and vdde_step, in ``signoff/pending``
   * - R38
     - The README's results table mixed three runs and the datasheet described an older commit.
     - minor
     - The README and the datasheet take every figure from one clean-clone run of the commit they
       describe, named beside the figures.
     - README and datasheet
   * - R39
     - At ff, 85 C with low passives, the gate tank tuned above f0 left the switch always on: AM-PM
       7.54 degrees, PAE 24.07%.
     - serious
     - Gate tank damped and tuned to f0, driver 108 um.
     - linearity at both fast, hot crossings (``make crossings``)
