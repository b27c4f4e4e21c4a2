Design notes
============

Each note records a failure met while Arbrix was designed, with its cause and the fix that the
sources now carry.

Sequencer
---------

Icarus rejected parts of the first RTL
   Icarus 13 does not accept ``inside``, needs an explicit cast for an enum in a conditional
   expression, and refuses constant bit-selects in ``always_comb``. The decode is now a ``case``
   statement with an if/else and named wires.

A reset test hid unknown outputs
   The first self-check set every input to 0 in its declaration, so no falling edge reached the
   asynchronous clear and the outputs stayed unknown until the first clock edge. The check now leaves
   the inputs unknown for 1 ns and reads the outputs with the clock stopped.

Races in the self-check
   The test bus turns on in the same clock as the drive stops, so waits on the two events in sequence
   missed the second. The testbench now samples both at the clock edge. The RTL was right.

The clock input buffer rang over its rating
   With nothing on its output, the clock input buffer of ctrl overshot VDD18 at each edge, and the
   first linearity run at tt read 100.5% on it. The buffered pins now carry estimated wire and
   logic input loads (10 fF, 20 fF on the clock), as the drawn block will have, and the buffer no
   longer sets the worst figure at tt.

Bias
----

The driver's bias current read 4.8 uA
   A thick-oxide PMOS diode on the 1.8 V driver supply left the NMOS mirror output in triode. The
   mirror output needs about 0.4 V, so the driver's diode is a thin-oxide device and the current is
   9.9 uA.

Driver
------

The switch-gate clamp was overstressed before the carrier was seen
   Until the detector asserts, the clamp M9 holds the switch gate while the biased driver already
   swings its drain. With M9 at 20 um the switch gate dipped to about -0.18 V under a gate at
   1.8 V, and linearity at tt read 101.4% on M9. At 40 um the dip halves and linearity at tt reads
   98.9%. A smaller divider capacitor C8 (20.6 um against 21.64 um) left the figure at 101.4%, so
   it was returned.

The driver's bias started up too slowly
   In the first whole-circuit runs the gate bias at the cold end of the gate coil and the
   switch-gate mid level had not settled when the carrier started. The mirror output M4 was widened
   to 40 um in ten fingers, a capacitor on the mid level was removed and the divider was shortened
   (R1 27, R2 30 and R3 10 squares), so the gate bias charges in about 40 ns and the mid level in
   about 20 ns.

RF path
-------

Neutralising the switch node from the driver gate does not hold over corners
   Most of the AM-PM of the core is drive feedthrough to the drain that does not scale with VDDE.
   A MIM of about 210 fF from the driver gate (antiphase to the switch gate) to the switch node
   cancelled it at tt in a block testbench of the RF path with VDDE forced (3.9 degrees against
   16.7 without). With the kit's high and low MIM corners the drive phase moved by 36 degrees either
   way and the switch node coupled back into the gate tank, so AM-PM rose to 16 degrees at ss_hot
   and 38 degrees at ff_cold, and the output power at ss_hot fell to 7 dBm. An ideal antiphase copy
   of the switch gate through the same MIM gave 3 to 4 degrees at all three corners, so the idea
   needs a low-impedance antiphase source. CMOS inverters from the switch gate lagged by 30 to 70
   degrees and did no better. The core is kept without neutralisation, and am_pm stays open.

Drive feedthrough in a carrier gap
   With DRIVE low and the driver still biased, the block testbench read -36 dBm at RFOUT, because
   the driver gate keeps swinging and its drain couples to the switch gate through the divider. In
   test mode pa_ctrl also removes the driver bias (EN_DRV low), which leaves the driver off, and the
   whole circuit reads far below the test_mode_output limit. In a carrier gap there is no carrier
   to leak.

Carrier detector
----------------

The rectifier gate recovered slowly
   With a 100 kohm gate resistor, each swing of the detector node kicked the rectifier gate through
   its gate-drain capacitance, and the gate took about 13 ns to recover, so the release was slow.
   The gate resistor R1 is now about 5 kohm, ten times the gate reactance at 2.44 GHz, and the gate
   recovers in about 1 ns.

The rectifier's drain voltage moved the trip
   The thick-oxide NMOS at L = 0.5 um draws about 70% more current for each volt on its drain, so
   with a plain inverter the idle detector node sat at only 1.4 V and the release was slow. The
   first stage now has a PMOS input that trips low, with a 15 uA load. A cascode on the rectifier
   removed the effect but clipped the RF current peaks and raised the trip to 130 to 190 mV, so it
   was dropped.

Thick-oxide inverters at ss cold
   With thresholds near 1 V and 1.2 V on a 1.62 V supply, a plain inverter switched only when the
   detector node passed 1.05 V. A ratioed PMOS-input stage and a skewed second inverter fix it.

The trip at ss leaves little margin against mismatch
   The first stage trips relative to VDD18, so at 1.62 V the rectifier is compared at a low drain
   voltage and the trip rises to 150 to 162 mV peak at RFIN, only 1.2 to 1.8 dB under -6 dBm. In a
   block testbench of the detector with 16 mismatch seeds at ss 85 C and -6 dBm, six asserted later
   than 15 ns (the worst at 23.2 ns), and every seed asserted. An NMOS-input first stage centred the trip at 61 to 99 mV at every corner
   but slowed the release to 9 to 18 ns. This stays open, listed as ``cardet_margin``.

Whole circuit
-------------

The dummy load left without a carrier
   pa_ctrl removed the dummy load one clock after the drive was enabled. In a whole-circuit run at tt
   without a carrier, VDDE rose to 2.62 V, the cascode gate to 3.30 V, and the switch gate rested at
   0.85 V on its mid level, so M1 conducted DC. The carrier detector cardet now tells pa_ctrl when a
   carrier is present, and only then are the switch-gate clamp released (DRIVE) and the dummy load
   removed. Both paths bypass the clock, so a lost carrier brings the dummy back within nanoseconds.

Every abrupt load change overshoots VDDE
   In a debugging run of the modes testbench at tt, every step of the VDDE load overshot by 1 to
   1.4 V: the carrier start (2.72 V), the carrier loss (3.01 V), the test-mode entry (2.51 V) and the
   disable (2.91 V). About 36 mA must stop within the few nanoseconds that the loop needs, and VDDE
   carries only about 45 pF. The cascode gate follows through its bypass, and M1 saw 159% of its
   rating. A fast sink on VDDE, which engages a few percent above full scale, is the planned fix.

A first VDDE sink was too slow and is not in the sources
   A comparator in the error amplifier (threshold 2.15 times the clamped reference, about 1.80 V at
   tt) drove a 600 um thick-oxide NMOS on VDDE through a current mirror. In a working copy of the
   modes testbench at tt the worst stress fell only from 159% to 146%, and VDDE still peaked at
   2.35 to 2.65 V. Three delays of about 0.3 ns each in the thick-oxide path limit the gain that the
   sink loop can have and stay stable. Without a filter the sink rectified the 0.4 V of carrier on
   VDDE and drew 9 mA. A bang-bang version limit-cycled with the envelope loop, so VDDE swung from
   1.1 to 2.2 V at steady full envelope. The sink also left the test-mode loop gain at full envelope
   unreadable, so it was not taken in. stress_modes stays open. A faster turn-off of the pass
   device, more capacitance on VDDE, or a softer load handover are the next candidates.

The supply leaves zero envelope slowly
   With ENV at 0 the error amplifier drives the pass gate to VPA33 and its output stage saturates.
   In a debugging run of func at tt that started from ENV = 0, the pass gate had moved by only
   0.9 V 45 ns after ENV stepped to full scale, and the output was still 39 dB down. ENV below 10%
   lies outside the operating range, so func now starts at 10% and reads the feedthrough at the
   end. Recovery from zero stays a property to state in the datasheet.

Measurement code and testbenches
--------------------------------

ngspice refuses to index a scalar
   ``compose`` with a single value makes a scalar, and the DFT grid script indexed it, so the modes
   testbench with its one window stopped with an error. The grid script now takes a scalar as is.

``vector(n)`` counts from 0 to n - 1
   The carrier-gap source of the modes testbench was built from ``vector(10)`` and two of its values
   were left unset, so the carrier rose five- to seven-fold during the gap instead of stopping and the driver's
   gate swung to 7.5 V. The list now starts from ``0*vector(10)``.

Parameter expressions split the stress netlist reader
   The kit symbols write junction areas as quoted expressions with spaces, which the first reader of
   ``bench/lib/stress.tcl`` took as nodes. Quoted and braced expressions are now removed before the
   nodes are counted.

Layout of the core
------------------

The capacitor generator stops at 30 um
   The kit's MIM generator clamps the width and length of one capacitor at 30 um, so a 56 um
   square from the schematic was drawn as a 30 um square and would not have matched. The gate
   bypass is now drawn, and written in the schematic, as repeated 30 um by 30 um capacitors.

The layout's top cell was named after its path
   Magic's ``save`` with a full path names the cell after the path, and the GDS then had no cell
   ``ce_core``. The script now changes into the output folder and saves by the cell's name.

Vias on the generator's contact strips
   The generator's source and drain strips on metal1 are 0.23 um wide, narrower than a via1 with
   its enclosure, and the first drawing broke the via enclosure rules 2,800 times. The vias now run
   along each strip, with both metals grown only along the strip, where the neighbours leave room.

A replica on the substrate shorted VDDE to ground
   The first extraction matched nothing, because the replica's body is its source on VDDE and the
   device sat on the substrate, which is VSS. Each transistor whose body is not VSS now sits in a
   deep n-well of its own, grouped with those that share its body, with an n-well ring on VDD33.

The well tap crossed a drain bus
   The tap of the first deep n-well joined its trunk at half the well's height, on the same
   metal2 level as the cascode's drain bus, and LVS found DRAIN shorted to VDD33. The tap now
   leaves from the ring's upper side, above every device branch.
