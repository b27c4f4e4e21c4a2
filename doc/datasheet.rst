Arbrix datasheet
================

Arbrix is a polar-modulated class-E power amplifier for the 2.4 GHz transmitter of a SKY130 radio
chip. You deliver the phase-modulated carrier at RFIN and the envelope as a voltage at ENV. A
class-F driver squares the carrier and switches a cascode class-E stage through a centre-tapped
interstage transformer. An amplitude modulator sets the stage supply VDDE to twice ENV, so the
output amplitude follows the envelope. A self-biased control circuit holds the cascode gate VG one
threshold above VDDE, which keeps the switch node near VDDE at every envelope level. A neutralising
capacitor, fed from the antiphase end of the transformer, cancels the drive that leaks through the
switch's gate-drain capacitance. The technique follows "A Polar Modulated CMOS Class-E Amplifier
with a Class-F Driver Stage", sections 2 to 4.

Block diagram
-------------

::

    RFIN ─┬─[cf_driver]─[interstage transformer]─┬─ GSW ── switch gate
          │     VDRV   centre tap: 130 ohm to bias └─ GSWB ─ CN and dummy gate (antiphase)
          └─[cardet]─► CARRIER                              ▼
    ENV ─[clamp]────────►[erramp]─►[passdev]─ VDDE ─┬─[feed coil]─┬─[ce_core, drawn: M1 nfet_01v8 switch,
                           ▲ VDD33     │ VPA33  │    │             │  CN to the switch node, 3.5 mm
                           └ RF low-pass, divider   f0 trap        │  g5v0d10v5 cascode in deep n-well,
                                      dummy load (50 ns ramp)     │  replicas, 27 pF gate bypass]
                                  cascode gate VG = VDDE + Vth     DRAIN ─[outnet: series C]─ RFOUT 50 ohm
    IBIAS ─►[bias]─► erramp, control circuit, driver, cardet
    EN TEST SEL CLK RST_N ─►[lograil: receivers]─►[ctrl: pa_ctrl on VLOG]─► EN_DRV, DRIVE
    VDD18 ─►[lograil]─► VLOG                      └─►[lvlshift, VDD18 detector]─► EN_MOD, EN_CTRL, DUMMY
    VDDE, VG ─►[testbus]─► ATB

The output network is the 1.6 nH feed coil and a series MIM capacitor into 50 ohm. An f0 trap
(0.25 nH and 17 pF) on VDDE returns the carrier that the finite-DC feed sends back into the
supply. The coils and the output network are SPICE models with a Q of 10 at 2.44 GHz and stay
outside the drawn core, so you must place equivalent coils beside it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 22 58

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - 0 dBm from 50 ohm
     - Phase-modulated carrier, 2.44 GHz (band edges under "Operating conditions")
   * - RFOUT
     - output
     - 50 ohm
     - Output
   * - ENV
     - input
     - 0.08 to 0.8 V
     - Envelope. VDDE follows 2 x ENV, so 0.8 V is full envelope.
   * - IBIAS
     - input
     - 10 uA into the pin
     - Reference current
   * - EN
     - input
     - 1.8 V logic
     - Enable
   * - TEST
     - input
     - 1.8 V logic
     - Test mode: drive gated off, test bus connected
   * - SEL
     - input
     - 1.8 V logic
     - Bus source: 0 for VDDE, 1 for the cascode gate VG
   * - CLK
     - input
     - 1.8 V logic, 32 MHz
     - Sequencer clock
   * - RST_N
     - input
     - 1.8 V logic
     - Asynchronous reset, active low
   * - ATB
     - analog
     - 0 to 3.3 V
     - Analog test bus, high impedance outside test mode
   * - VPA33
     - supply
     - 3.3 V
     - Pass device, so the power of the class-E stage
   * - VDD33
     - supply
     - 3.3 V
     - Error amplifier input stage, control circuit, test bus, level shifters
   * - VDRV
     - supply
     - 1.8 V
     - Driver
   * - VDD18
     - supply
     - 1.8 V
     - Bias, and the logic through the internal rail VLOG
   * - VSS
     - ground
     -
     - One ground for every block

Operating conditions
--------------------

The four corners under "Electrical characteristics" pair the ends of these ranges as the sign-off
run does: slow transistors with high resistors and capacitors at the low supplies, hot and cold,
and fast transistors with low resistors and capacitors at the high supplies, cold. The crossing
runs ("Crossing runs") add other pairings. ``make crossings`` also runs fast transistors at 85 C
with low resistors and capacitors at both supply ends, with the linearity testbench too, but its
present record was made before those two corners were added. The pairings that miss a row are
listed under "What is not met", and no other pairing was simulated.

Every row of this datasheet is given at 2.44 GHz with 0 dBm available at RFIN. With the carrier at
2.40 GHz the device-voltage row fails at ss_cold, because the driver's dummy gate on GSWB goes
beyond its 1.95 V rating, and AM-PM sits at its 5 degree limit there. The carrier at 2.48 GHz was
not simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VPA33 and VDD33
     - 2.97
     - 3.3
     - 3.63
     - V
   * - VDRV and VDD18
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Carrier frequency at RFIN
     - 2.40
     - 2.44
     - 2.48
     - GHz
   * - Available carrier power at RFIN, from 50 ohm
     -
     - 0
     -
     - dBm
   * - ENV while the carrier runs
     - 0.08
     -
     - 0.8
     - V
   * - IBIAS, into the pin
     -
     - 10
     -
     - uA
   * - CLK
     -
     - 32
     -
     - MHz
   * - Load at RFOUT
     -
     - 50
     -
     - ohm

ENV is clamped inside Arbrix (see "ENV clamp level" below), so a steady envelope above full scale
holds VDDE near twice the clamp level. A step above full scale overshoots, as "What is not met"
describes, so you should keep ENV within 0.8 V. Keep ENV at 10% of full scale or more while the
carrier runs (see "Recovery from zero envelope").

Electrical characteristics
--------------------------

The figures come from the two sign-off runs that ``.ci/run`` made on a clean clone of commit
f593342 with an empty HOME (35 min 10 s for both). At ss_hot and full envelope the envelope loop's
gain reads -0.11 dB already at the lowest probe tone (15 MHz), so its crossing lies below the tones
and the testbench refuses the run. That run's loop figures are missing below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Run
     - Command
     - View
   * - S
     - ``signoff run signoff/arbrix.toml``
     - Whole circuit. ce_core is simulated as extracted from its layout (wiring capacitance, parallel
       fingers joined), and every other block as its transistor-level schematic with junction areas
       and estimated wire loads.
   * - C
     - ``signoff run signoff/ce_core.toml``
     - ce_core alone, extracted, with its interstage drive, feed and output network, at tt, ss_hot
       and ff_cold

The sign-off table of run S labels its figures as schematic, because every block but ce_core is a
schematic there. The netlist in each of its run folders holds the extraction of ce_core.

Typ is the tt corner. Min and Max are the least and greatest value over the corners of the run, and
each names the corner where it was found. Full envelope is ENV = 0.8 V. A mismatch row gives the
least and greatest of its samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 30 16

   * - Corner
     - Process
     - VDRV and VDD18
     - VPA33 and VDD33
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 3.3 V
     - 27 C
   * - ss_hot
     - ss, high R and C
     - 1.62 V
     - 2.97 V
     - 85 C
   * - ss_cold
     - ss, high R and C
     - 1.62 V
     - 2.97 V
     - -40 C
   * - ff_cold
     - ff, low R and C
     - 1.98 V
     - 3.63 V
     - -40 C

Output and efficiency
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Output power at full envelope, into 50 ohm
     - 12.73 (ss_hot)
     - 13.60
     - 14.20 (ff_cold)
     - dBm
     - 12 min at ss_hot
     - S, linearity
   * - Output power at full envelope, ce_core alone
     - 12.29 (ss_hot)
     - 13.38
     - 14.20 (ff_cold)
     - dBm
     - 12 min at ss_hot
     - C, core
   * - RF power delivered into RFIN, 0 dBm available
     - -0.86 (ff_cold)
     - -0.19
     - -0.02 (ss_hot)
     - dBm
     -
     - S, linearity
   * - PAE at full envelope
     - 26.33 (ss_hot)
     - 28.31
     - 30.33 (ss_cold)
     - %
     - 25 min, and 35 min at tt as a stretch (not met)
     - S, linearity
   * - Overall efficiency, all four supplies, full envelope
     - 13.39 (ff_cold)
     - 14.49
     - 17.16 (ss_cold)
     - %
     -
     - S, linearity
   * - Stage power from VDDE, full envelope
     - 64.1 (ss_hot)
     - 73.4
     - 83.1 (ff_cold)
     - mW
     -
     - S, linearity
   * - Driver power from VDRV, full envelope
     - 3.34 (ss_hot)
     - 4.14
     - 4.85 (ff_cold)
     - mW
     -
     - S, linearity
   * - Modulator loss, full envelope
     - 55.0 (ss_hot)
     - 77.9
     - 105.4 (ff_cold)
     - mW
     -
     - S, linearity
   * - Driver, modulator quiescent, bias and control power
     - 8.53 (ss_hot)
     - 10.02
     - 11.55 (ff_cold)
     - mW
     - 28 max at tt
     - S, linearity
   * - Output change from 100% to 10% envelope
     - 23.35 (ff_cold)
     - 24.40
     - 25.30 (ss_hot)
     - dB
     - 18 to 22, not met
     - S, func
   * - Output at zero envelope, against full envelope
     - -54.37 (ss_cold)
     - -53.42
     - -52.37 (ss_hot)
     - dB
     - -50 max
     - S, func
   * - Second harmonic at full envelope
     - -15.05 (ss_hot)
     - -12.93
     - -11.09 (ff_cold)
     - dBc
     -
     - S, linearity
   * - Third harmonic at full envelope
     - -27.51 (ss_hot)
     - -24.62
     - -22.62 (ss_cold)
     - dBc
     -
     - S, linearity

Linearity
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - AM-PM, 10% to 100% envelope, peak to peak
     - 1.32 (tt)
     - 1.32
     - 3.38 (ss_cold)
     - deg
     - 5 max, and 3 max as a stretch (not met at ss_cold)
     - S, linearity
   * - AM-AM, worst deviation from a least-squares line of output amplitude against ENV, with free
       slope and offset, at 10, 25, 40, 55, 70, 85 and 100% of full envelope
     - 0.20 (tt)
     - 0.20
     - 0.53 (ss_cold)
     - dB
     - 1 max
     - S, linearity
   * - AM-PM under mismatch, 6 samples at tt
     - 1.18
     -
     - 1.46 (sample 1)
     - deg
     - 5 max
     - S, linearity
   * - AM-AM under mismatch, 6 samples at tt
     - 0.21
     -
     - 0.27 (sample 1)
     - dB
     - 1 max
     - S, linearity

Envelope path
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Bandwidth from ENV to VDDE, 10% envelope
     - 20.86 (ss_hot)
     - 28.51
     - 33.66 (ss_cold)
     - MHz
     - 20 min
     - S, envloop
   * - Bandwidth from ENV to VDDE, full envelope
     - no value (ss_hot)
     - 85 or more
     - 85 or more (ss_cold, ff_cold)
     - MHz
     - 20 min, not met at ss_hot (no value)
     - S, envloop
   * - Loop crossing, 10% envelope
     - 15.42 (ss_hot)
     - 16.72
     - 22.55 (ff_cold)
     - MHz
     -
     - S, envloop
   * - Loop crossing, full envelope
     - 27.02 (tt), no value (ss_hot)
     - 27.02
     - 41.01 (ff_cold)
     - MHz
     -
     - S, envloop
   * - Loop phase margin, 10% envelope
     - 69.94 (ff_cold)
     - 87.42
     - 92.32 (ss_hot)
     - deg
     - 50 min
     - S, envloop
   * - Loop phase margin, full envelope
     - 52.15 (ff_cold), no value (ss_hot)
     - 62.56
     - 65.24 (ss_cold)
     - deg
     - 50 min, not met at ss_hot (no value)
     - S, envloop
   * - Loop phase margin in test mode, 10% envelope
     - 67.62 (ff_cold)
     - 70.64
     - 73.62 (ss_hot)
     - deg
     - 50 min
     - S, envloop
   * - Loop phase margin in test mode, full envelope
     - 61.73 (ff_cold)
     - 64.23
     - 65.40 (ss_hot)
     - deg
     - 50 min
     - S, envloop
   * - Carrier on VDDE at full envelope, fundamental, peak to peak
     - 16.78 (ff_cold)
     - 20.38
     - 46.14 (ss_cold)
     - mV
     - 20 max, not met at tt, ss_hot and ss_cold
     - S, linearity
   * - Carrier on the feedback node at full envelope, peak to peak
     - 1.74 (tt)
     - 1.74
     - 3.20 (ss_cold)
     - mV
     -
     - S, linearity
   * - ENV clamp level
     - 0.866 (ss_hot)
     - 0.882
     - 0.896 (ff_cold)
     - V
     - 0.82 to 0.95
     - S, modes
   * - VDDE away from twice the clamped ENV while the carrier runs
     - 0.342 (ss_cold)
     - 0.369
     - 0.407 (ff_cold)
     - V
     - 0.3 max, not met
     - S, modes

Device voltages, against the rating of each device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Worst device, carrier on, every level
     - 89.3 (ss_hot)
     - 92.6
     - 97.1 (ss_cold)
     - %
     - 100 max
     - S, linearity
   * - Worst device, envelope steps, ENV over range, test mode and EN toggled
     - 105.5 (ss_hot)
     - 110.6
     - 115.8 (ss_cold)
     - %
     - 100 max, not met
     - S, modes
   * - Worst device, power-up in three supply orders
     - 83.4 (ss_hot, order 2)
     - 89.5 (order 0)
     - 95.4 (ff_cold, order 2)
     - %
     - 100 max
     - S, startup

Start-up and carrier detection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Settling of VDDE and VG after EN, within 1%
     - 0.565 (ff_cold, order 1)
     - 0.610 (order 0)
     - 0.656 (ss_hot, order 0)
     - us
     - 2 max
     - S, startup
   * - Logic rail VLOG, idle and clocked
     - 1.529 (ss_hot)
     - 1.661 to 1.685
     - 1.811 (ff_cold)
     - V
     - 1.50 to 1.85
     - S, startup
   * - Dummy load back on VDDE after the carrier stops
     - 4.26 (ff_cold)
     - 5.52
     - 8.78 (ss_cold)
     - ns
     - 10 max
     - S, modes
   * - Drive released after the carrier returns
     - 4.83 (ff_cold)
     - 5.91
     - 7.06 (ss_hot)
     - ns
     - 20 max
     - S, modes

Test bus and gated drive
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Test-bus reading error, forced 10%, 50% and 100%
     - 0.103 (ss_hot)
     - 0.129
     - 0.347 (ss_cold)
     - %
     - 3 max
     - S, testbus
   * - Test-bus reading error under mismatch, 20 samples at tt
     - 0.14
     -
     - 2.15 (sample 13)
     - %
     - 3 max
     - S, testbus
   * - Switch-gate peak in test mode, 0 dBm at RFIN
     - 0.009 (ff_cold)
     - 0.016
     - 0.027 (ss_hot)
     - V
     - 0.3 max
     - S, modes
   * - Output carrier in test mode, 0 dBm at RFIN
     - -73.2 (ff_cold)
     - -65.3
     - -58.1 (ss_hot)
     - dBm
     - -45.5 max
     - S, modes

The output network has no harmonic filter, so you must filter the second harmonic at RFOUT
before the antenna.

Plots
-----

Each plot is drawn from run S by ``make plots RUN=FOLDER``, where FOLDER is the output folder of
the run. The target runs ``doc/plots/plots.tcl``, which reads the figures that each testbench
printed and the waveforms it wrote, and hands the reduced data to gnuplot. Before it draws, the
script checks its own readings of the output amplitude at each level, and of the full-envelope
power, PAE and harmonics, against the figures that the testbench printed.

.. figure:: am_am.png

   AM-AM. Output amplitude at the carrier against ENV at the seven static levels of the linearity
   testbench, with the straight-line fit of each corner dashed. The points of ss_cold lie under
   those of ff_cold. Run S, extracted core, four corners.

.. figure:: am_pm.png

   AM-PM. Output phase against the input at each level, taken against the phase at full envelope.
   Run S, extracted core, four corners.

.. figure:: power_pae.png

   Output power and PAE against ENV. At the lowest levels the output lies under the RF input, so
   PAE is negative there. Run S, extracted core, four corners.

.. figure:: harmonics.png

   Second to fifth harmonics at RFOUT at full envelope. The fourth and fifth are read by the plot
   script from the same waveform as the printed second and third. Run S, extracted core, four
   corners.

.. figure:: envloop.png

   Envelope loop gain and phase at the five probe tones with the carrier running, at 10% (solid)
   and full envelope (dashed). The dashed line on the phase marks 50 degrees of margin. At ss_hot
   and full envelope the gain is under unity at every tone, so the testbench gives no margin
   there. Run S, extracted core, four corners.

.. figure:: startup.png

   Power-up at tt in supply order 0, with EN rising at 3.6 us. The enables are the sequencer's
   outputs on VLOG (EN_BIAS, EN_DRV) and the level shifters' outputs on VDD33 (EN_MOD, EN_CTRL,
   DUMMY). Before VLOG is up, EN_BIAS and EN_DRV float up to 0.45 V and EN_MOD and EN_CTRL up to
   0.17 V, while VDDE stays under 32 mV. Run S, extracted core.

Power-up
--------

You can bring up the four supplies in any order. While VDD18 is missing, a detector in the 3.3 V
domain holds the pass gate at VPA33, disables the control circuit and resets the level shifters, so
VDDE stays at 0 V. The startup testbench ramps each supply over 1 us in three orders (VDD18 first,
VDD33 and VPA33 first, and VPA33 before VDD33 before VDD18) and raises EN 3.6 us after the start.

The sequencer runs from VDD18 and does not see the 3.3 V rails, so you must take EN low before
VPA33 or VDD33 leaves its range and raise it again once both are back.

Raise EN once the supplies are up and CLK is running. The sequencer pa_ctrl then brings the blocks
up in the steps below, counted in clocks of CLK.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Step
     - Clocks
     - What is enabled
   * - Synchronise EN
     - 2
     - nothing
   * - Bias
     - 4
     - bias mirror (EN_BIAS)
   * - Settle
     - 10
     - modulator (EN_MOD) with the dummy load on VDDE (DUMMY), and the control circuit (EN_CTRL)
       from halfway through
   * - Drive
     - 1
     - driver (EN_DRV)
   * - Run
     -
     - the switch-gate clamp is released (DRIVE) once the carrier detector sees the carrier

At 32 MHz the sequence takes about 0.53 us. The control circuit is enabled late on purpose, so the
cascode gate stays parked on VDDE through the overshoot of VDDE at enable. The carrier detector
releases the drive and removes the dummy load over a ramp of about 50 ns, so the modulator sees a
load exchange rather than a step. EN low or RST_N low clears every enable at once, without the
clock.

If the carrier stops, the detector puts the dummy load back on VDDE and clamps the switch gate
without waiting for the clock, and releases them again when the carrier returns.

Test mode and the analog test bus
---------------------------------

Test mode lets a production tester check the modulator and the control circuit with a DC envelope.
When TEST rises, it passes a two-clock synchroniser, and the sequencer then gates the drive and puts
the dummy load on VDDE on the same clock, at most four clocks (125 ns) after TEST. The switch gate
is held low whatever arrives at RFIN, and the modulator keeps running at the ENV that you force.
When TEST falls, the drive and the dummy load are exchanged on one clock again.

In test mode ATB carries VDDE while SEL is low and the cascode gate VG while SEL is high. SEL also
passes a two-clock synchroniser, and the bus switches break-before-make with one clock open. Read
ATB at least 0.45 us after SEL changes, which is when the testbus testbench reads it, with a tester
load of 10 Mohm in parallel with 10 pF. Take 2 x ENV as the reference for a VDDE reading. Outside
test mode ATB is high impedance.

Recovery from zero envelope
---------------------------

ENV below 10% of full scale lies outside the operating range. With ENV at 0 V the error amplifier
drives the pass gate to VPA33 and its output stage saturates, and it leaves saturation slowly when
ENV rises again, so the output lags the envelope, as the design notes record under "The supply
leaves zero envelope slowly". No testbench of the sign-off run measures this recovery, so this
datasheet gives no figure for it. Between bursts you should therefore hold ENV at 10% of full scale
or more rather than at zero. Note that VDDE also falls slowly once ENV is taken to zero, and the
func testbench reads the feedthrough about 140 ns after that step.

What is not met
---------------

The rows below miss the specification's limit in run S. They stay open until they are met. The
design notes record three or more attempts at each under "Rows still missed", except the envelope
loop at full envelope at ss_hot, which is not yet attempted ("The envelope loop at full envelope
after the redraw").

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 40

   * - Row
     - Limit
     - Worst
     - Best
     - Cause
   * - Output change from 100% to 10% envelope
     - 18 to 22 dB
     - 25.30 dB (ss_hot)
     - 23.35 dB (ff_cold)
     - The 10% output sits about 5 dB under the line through full envelope. A block testbench in
       the design notes reads 0.57 of output per volt of VDDE at 10% against 0.95 at full envelope
       (tt). More cascode overdrive at 10% raises AM-PM and the switch node.
   * - Envelope bandwidth and loop phase margin at full envelope
     - 20 MHz min, 50 deg min
     - no value (ss_hot)
     - 85 MHz or more and 65.24 deg (ss_cold)
     - At ss_hot the loop gain reads -0.11 dB at 15 MHz, the lowest probe tone, so the loop crosses
       below the tones and the testbench refuses the run. The other three corners meet both rows.
   * - Device voltage in mode changes
     - 100% max
     - 115.8% (ss_cold)
     - 105.5% (ss_hot)
     - After ENV steps above full scale, the ENV clamp acts late, so VDDE overshoots and the
       cascode gate follows.
   * - VDDE away from twice the clamped ENV
     - 0.3 V max
     - 0.407 V (ff_cold)
     - 0.342 V (ss_cold)
     - The ENV clamp acts late. The worst excursion comes 15 to 19 ns after ENV steps above full
       scale.
   * - Carrier on VDDE at full envelope
     - 20 mV max
     - 46.14 mV (ss_cold)
     - 16.78 mV (ff_cold)
     - The f0 trap detunes at the high-capacitance corners, and a larger trap lifts the switch node
       at ff_cold over its rating through the envelope loop. The row is missed at tt (20.38 mV),
       ss_hot and ss_cold.
   * - AM-PM, stretch
     - 3 deg max
     - 3.38 deg (ss_cold)
     - 1.32 deg (tt)
     - Met at every corner but ss_cold. A stretch row gates nothing.
   * - PAE at tt, stretch
     - 35% min
     - 28.31% (tt)
     -
     - A stretch row gates nothing.

The mode-change stress and the VDDE excursion are worst when ENV steps above full scale, which lies
outside the operating range. You should keep ENV within 0.8 V. With the carrier at 2.40 GHz the
device-voltage row with the carrier on also fails at ss_cold, as "Operating conditions" describes.

The crossing runs of commit 399203d (``make crossings``, the same view as run S) add the following
misses at corners between those of run S. Their record is "Crossing runs". They ran before the
low-envelope boost of the control circuit and before the driver's gate tank was damped and tuned
to f0, both of which run S includes, and the record holds no run at the two fast, hot corners with
low resistors and capacitors that ``bench/crossing_corners.toml`` now lists.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Crossing
     - Figure
   * - Logic rail VLOG, 1.50 to 1.85 V
     - ff_hot_low: ff, 1.62 V and 2.97 V, 85 C
     - 1.450 V
   * - Envelope bandwidth at 10%, 20 MHz min
     - ss_rc_low: ss, 1.8 V and 3.3 V, 27 C, low R and C
     - 16.76 MHz
   * - Output change from 100% to 10%, 18 to 22 dB
     - every crossing
     - 26.18 dB at ff_hot_low, for example

Drawn core
----------

The core (ce_core) holds the switch, the cascode and its replicas, the control circuit, the
neutralising capacitor and the 27 pF gate bypass. It is drawn in Magic from the kit's device
generators as one compact cascode cell, with each cascode quarter over its own switch quarter, and
the build matches its extraction against the schematic before any testbench uses it. Its DRC and
LVS are signed off by its own configuration, as the README describes. The extraction is simulated
in every whole-circuit figure of this datasheet. The coils, the transformer, the output network
and the driver tanks stay outside it.

The extraction holds capacitance only. The drawn metal's resistance is counted in the design
notes ("Strap table").

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Path
     - Resistance, ohm
     - Budget, ohm
   * - Switch node, switch to cascode
     - 0.009
     - 0.3
   * - Drain, cascode to the port
     - 0.055
     - 0.3
   * - VSS, switch to the port
     - 0.086
     - 0.3
   * - VDDE, gate bypass to the port
     - 0.076
     -
   * - Cascode gates to their bypass, worst quarter
     - 0.69
     - 1
   * - Switch gate, poly and bus
     - 1.76
     -

These resistances were inserted in a copy of the extraction by ``make strap_run`` on commit 4ad8f21
with uncommitted changes to tracked files (record "Strap resistances in the extracted core"), before
the driver's gate tank was damped and tuned to f0. The run has not been repeated with the present
driver. On that circuit, linearity at ss_hot read 12.68 dBm, 25.90% PAE, 1.57 degrees of AM-PM and
88.7% stress, and at ff_cold 13.83 dBm, 27.51% PAE, 1.17 degrees and 97.2%. The core testbench,
which drives the transformer from a square-wave source in place of the driver, read 12.12 dBm at
ss_hot and 14.08 dBm at ff_cold.

.. figure:: ce_core_layout.png

   Layout of ce_core, drawn by ``make picture`` from the built GDS.

Model and logic
---------------

The real-number model
~~~~~~~~~~~~~~~~~~~~~

``model/arbrix_pa.sv`` models Arbrix for your radio simulation in the baseband-equivalent form. It
carries the carrier at RFIN and RFOUT as amplitude and phase, lets VDDE follow 2 x ENV through a
second-order envelope loop, and takes the output amplitude and phase and the cascode gate from
tables against VDDE. The sequencer inside it is the real pa_ctrl. ``model/README.md`` gives its
ports and its parameter file.

The parameters are made at each corner by the ``model`` testbench from two block runs on that
corner's netlists. One run forces VDDE through 14 levels behind the modulator's impedance at the
carrier and reads the RF path (driver, drawn core, output network, carrier detector, bias and bus).
The other reads the envelope loop by AC analysis at 40% of full scale with the dummy load. The
model then runs from 10% to 100% envelope in 1% steps. ``model_check`` runs the whole circuit at
10, 25, 63 and 100% beside it and compares the two AM-PM curves, each referred to its own phase at
full envelope.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 6 14 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Model AM-PM, 1% steps from 10% to 100%, peak to peak
     - 1.64 (ss_hot)
     - 1.88
     - 3.52 (ss_cold)
     - deg
     - 5 max
     - S, model
   * - Model AM-AM, 1% steps, deviation from the same fit
     - 0.40 (tt)
     - 0.40
     - 0.52 (ss_cold)
     - dB
     - 1 max
     - S, model
   * - Model AM-PM against the transistors, 10, 25, 63 and 100%
     - 0.15 (ss_cold)
     - 0.20
     - 0.21 (ff_cold)
     - deg
     - 1 max
     - S, model_check

The model's AM-AM reads 0.52 dB at worst (ss_cold), and the transistors read 0.53 dB at the seven
levels of the linearity testbench at the same corner.

Two longer records use the model outside the sign-off run. ``make model_curves`` writes the
model's AM-AM and AM-PM at every 1% step and corner to ``doc/model_curves.txt``. ``make evm`` plays
five symbols of a 20 MHz OFDM-like signal (52 QPSK carriers) through the model with the tt
parameters and writes ``doc/model_evm.txt``. Both records were made on commit 3b83c50, before the
driver's gate tank was damped and tuned to f0, and have not been repeated with the present driver,
so their figures are not those of run S. On that commit the error vector was 4.6% rms (-26.7 dB)
with the phase delayed by the loop's 3.1 ns, and 8.1% (-21.9 dB) with the phase on time. The
model's loop at 40% of full scale has a closed-loop bandwidth of 66 MHz at tt (model, run S), while
the transistors' loop reaches 28.5 MHz at 10% (envloop), so the error vector leaves out the loop's
slowing at low envelope.

The model leaves out the load exchange on VDDE, the ENV clamp and the feedthrough in test mode.
Take those from the whole-circuit figures above.

The control logic
~~~~~~~~~~~~~~~~~

pa_ctrl is synthesised onto sky130_fd_sc_hd cells and runs on VLOG. ``flow/ctrl_flow.tcl`` places
and routes it in the kit's stock OpenROAD flow (70 cells, 866 um2 of cells) and times the routed
block with a 5% derate at the libraries that bracket VLOG over temperature.

.. list-table::
   :header-rows: 1
   :widths: 48 12 10 22 8

   * - Check
     - Result
     - Unit
     - Limit
     - Run
   * - Testbench failures, pa_ctrl around the model, 154 checks
     - 0
     -
     - 0
     - S, ctrl_bench
   * - Unknown outputs after reset, RTL and gate-level netlist, 342 checks
     - 0
     -
     - 0
     - S, ctrl_reset
   * - Worst slack, ss_n40C_1v40
     - 0.665
     - ns
     - 0 min
     - S, ctrl_flow
   * - Worst slack, ff_n40C_1v95
     - 0.178
     - ns
     - 0 min
     - S, ctrl_flow
   * - Routing violations
     - 0
     -
     - 0
     - S, ctrl_flow

The testbench walks power-up, carrier start and loss, test entry and exit with both SEL values, EN
and RST_N low with the clock stopped, ENV above full scale, and VDD18 or IBIAS missing, and checks
the enables, the dummy load, the drive and the bus in each. It runs on the model with a plain
linear parameter file, because no process corner bears on the sequence.
