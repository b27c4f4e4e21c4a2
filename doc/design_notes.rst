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

A reset held from time zero left the RTL unknown
   In the reset test, RST_N held low from time zero never cleared pa_ctrl in RTL, because its flops
   clear on the falling edge of EN and RST_N together and a level held from the start gives no
   edge. Eight registered outputs stayed unknown until the first clock. The kit's reset flop is
   level-sensitive, so the gate-level run showed no unknown. The reset test now drives its pins
   from 1 ns, and a case without any reset is kept to show that the test sees unknowns (270 at the
   gate level against 8 in RTL).

The flow left two synchronisers untimed
   With only a maximum delay on the asynchronous inputs and no input delay, OpenSTA left the data
   pins of the first TEST and SEL synchroniser stages unconstrained. The inputs now get an input
   delay of 0 against CLK, then a maximum delay and no hold check, and the flow's timing script
   refuses to print slacks unless OpenSTA's constraint check is clean.

The flow's port buffers ate the carrier path's margin
   With the flow's own port buffers, the carrier-to-dummy path took 1.73 ns of its 2 ns bound at
   the slow library and the slow slack was 0.019 ns. Every pin of pa_ctrl already meets a receiver
   or a kit buffer beside the block, so the flow adds no port buffers, and the slack is 0.665 ns.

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


Block runs need the sign-off start-up file
   The kit's model bins need ``ngbehavior=hsa``. A copied whole-circuit deck run without the
   start-up file that signoff writes failed one model check, and a block testbench moved AM-PM by
   2 degrees. Block testbenches now use the same start-up file.

A tuned transformer secondary moves the gate with the stage state
   With the first transformer (primary 4 nH, secondary halves 2.5 nH, k 0.7) and a 0.39 pF CN, the
   block testbench read -67 dB of feedthrough at tt, but the gate amplitude rose from 0.45 V at 10%
   to 0.68 V at full envelope, because the excess of CN over the off-state gate-drain capacitance
   injects the switch-node swing. CN is now a 14 um MIM, sized to M1's gate-drain capacitance.

A 2 mm cascode moves the drain phase with the level
   In a block testbench of the RF path, the output phase against the switch gate moved by 14 to
   16 degrees from 10% to full with the 2 mm cascode, whatever its gate level at 10%, the drain
   junction area or CN. Only the width changed it: 2 mm 19.3 degrees, 3 mm 13.6, 3.5 mm 3.6 and
   4 mm 2.8 to 6.7. The cascode is now four 875 um devices.

A slow clamp release with an abrupt dummy load
   With a 50 ns release of the switch-gate clamp while the dummy load still left at once, VDDE at
   10% jumped to 1.2 V at carrier start, the envelope loop rang down to 0.02 V, and func at tt read
   7.8 dBm. Now that the dummy load ramps over 50 ns too, R4 and C12 give the 50 ns release. The
   larger C12 first slowed the clamp's set as well, so test_mode_gate read 0.95 V in modes at tt,
   and the pull-up M10 was widened to 40 um to set the clamp within 1 ns again.

func read its levels before they had settled
   The 10% window opened while VDDE was still 14% low after the carrier start, and the zero window
   while VDDE was still 30 mV, so range read 27.6 dB against 25.2 dB in linearity and feedthrough
   read -44.5 dB. The windows now sit 110, 170 and 318 ns after the carrier starts.

VDDE never reached zero without the carrier
   The control circuit's 200 uA replica current flows into VDDE, and the sink MN1 in weak inversion
   took only half of it at a few tens of mV, so VDDE floated at 13 to 20 mV and the stage's own
   output at that level read as feedthrough (-48 dB at ss_hot). MN1 is now 1200 um.

A stronger drive at ss_hot overstresses the gate at ff_cold
   Wider drivers (75 to 200 um) or more driver bias brought AM-PM at ss_hot to 3.5 degrees in the
   block, but the switch gate then peaked at 1.94 to 2.3 V at ff_cold against 1.85 V, because the
   current-limited driver scales its swing the same way at both ends. The driver is 66 um, and
   am_pm at ss_hot stays open.

Wider switch-gate clamps cost AM-PM at ss_hot
   In test mode the transformer drives the clamped switch gate from a low impedance, so the carrier
   that reaches the gated driver leaves 0.1 to 0.17 V on the gate, and modes read -39.9 dBm at RFOUT
   at ss_hot against -45.5 dBm. Clamps of 180 um in place of 60 um read -46.6 dBm, but their drain
   capacitance on both ends of the secondary took linearity at ss_hot from 12.4 to 15.6 degrees of
   AM-PM, from 0.56 to 1.64 dB of AM-AM and from 12.70 to 12.27 dBm, so they were returned and
   test_mode_output stays open.

The driver kept conducting in test mode
   The driver's gate bias decays slowly after EN_DRV falls (M8 is 2 um against the 5 pF of C3),
   and at ss_hot it was still 0.2 V 60 ns later, so the tuned driver gate kept its 1.1 V swing and
   the gated driver conducted on the carrier's peaks. modes read -39.9 dBm at RFOUT at ss_hot. A
   20 um thick-oxide NMOS (M15) now shorts the driver gate while the driver is disabled, and modes
   reads -54.4 dBm at ss_hot and -55.2 dBm at ss_cold.

A grounded centre tap moved the gate drive with the envelope
   The transformer's centre tap was an RF ground through C9, so the stage's envelope-dependent
   input charge reached the gate drive unopposed, and with an ideal grounded tap a block
   testbench read 27 to 47 degrees of AM-PM at ss_hot. About 130 ohm of poly (R5) now stands
   between the tap and C9, and the gate tank (C2, 12.6 um) is tuned a little above f0, so the
   gate swing rises at the slow, high-capacitance corner and falls at the fast one. Linearity
   reads 1.56 degrees at ss_hot against 12.4, and the switch gate at ff_cold peaks at 1.51 V in
   the block testbench. The floating tap passes a little common mode to both gate ends, and the
   feedthrough at ss_hot moved from -54.0 to -51.1 dB.

A larger f0 trap lifted the switch node through the envelope loop
   A trap of lower impedance (0.1 nH with 41 pF) brought the carrier on VDDE to 5 to 8 mV at every
   corner, but linearity at ff_cold read 100.8% on M1's switch node. The extra capacitance on VDDE
   lowers the envelope loop's margin at full envelope (57.3 against 54.9 degrees with 20 pF more),
   and a block testbench with VDDE forced does not show the rise. The trap is unchanged, and
   vdde_ripple stays open (see "Rows still missed").

A gate tank tuned above f0 starved the switch at fast, hot corners with low MIMs
   The gate coil was tuned with C1, C2 and the driver gate a little above f0, so the gate swing
   rose with the high MIMs of the slow corners and fell with the low MIMs of the fast ones. The
   MIM corner does not follow the transistors. At ff, 1.98 V, 85 C with low resistors and
   capacitors, the RF block run of the model (``bench/model_rf.spice``, VDDE forced) showed the
   driver gate swinging 0.71 V against 1.13 V at ss_cold and the switch gate staying between
   0.57 V and 1.32 V, so the switch never turned off. On commit 3a8f436 linearity read 7.54
   degrees of AM-PM and 24.07% PAE there, and at ff, 1.62 V, 85 C with low passives 5.60 degrees,
   1.20 dB of AM-AM and 24.95% (``signoff sim`` on ``bench/crossings.toml``). In the block run at
   the first corner, typical MIMs in the driver alone read 2.09 degrees against 7.25, C1 and C2
   alone 2.51, CN alone 10.09 and the output network alone 6.58, and typical resistors alone
   5.66. About 790 ohm of poly (R6) now stands
   across the gate coil and halves the tank's Q, C1 is 15.5 um and C2 9 um so the tank sits at f0,
   and the driver is 108 um in place of 72 um for the lower gate swing. In the block run the
   driver gate then swings 0.64 V at the fast, hot corner and 0.76 V at ss_cold, and on commit
   6a918f1 linearity reads 2.61 and 1.09 degrees at the two fast, hot corners.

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
   but slowed the release to 9 to 18 ns. The fix is in the next note.


A cascoded rectifier and a floor clamp
   A cascoded rectifier with its replica tripped at 200 to 210 mV at tt, because the rectifier sits
   in moderate inversion, and a wider replica slowed assert and release to 19 and 55 ns. An
   always-on floor clamp on the detector node stole rectifier current and lifted the trip to 107
   to 136 mV. The first stage now compares the detector node near the replica level with an NMOS
   input, and a floor clamp from VDD33 works only while CARRIER is asserted. The trip is 62 to 95 mV
   over the corners, and in a block testbench with 16 fixed mismatch seeds at ss and 85 C every
   seed asserts within 8.0 to 13.2 ns at -6 dBm and releases within 4.7 ns.

Modulator
---------

The loop gain rose again above the crossing
   The envelope-loop testbench read -5.4 dB at 55 MHz and -3.5 dB at 155 MHz at tt. The probe sat
   behind a source impedance that was not small against the amplifier input, and the old
   compensation left a flat region with about 3 dB of gain margin. The divider and filter now have
   a lower impedance, the loop is compensated again, and the testbench fails on a magnitude that
   does not fall through the crossing.

A small poly resistor reads three times its body value
   The first RF filter resistor (res_high_po, 5.73 by 0.54 um) reads 103 ohm because of its end
   resistance, which put the filter pole at 130 MHz and cost 18 degrees at 40 MHz. Two 100 ohm
   resistors in parallel and 4 pF now set it.

The ENV clamp followed the resistor corner
   The clamp level was 10 uA through a poly resistor, 0.708 V at ff_cold, so a forced 100% read
   VDDE 1.418 V on the bus. It now takes 60% from VDD33 and 40% from the resistor, whose corners
   cancel, and lies between 0.874 and 0.899 V at the four corners.

A clamp device in the input pair leaked
   A min-selector device beside ENV in the input pair leaked 25 uA at full envelope, because the
   pair runs in moderate inversion, and pulled VDDE to 1.53 V. A separate clamp amplifier now turns
   off a device in series with the pull-down.

The folded cascode starved in several ways
   A weak cascode bias left the output mirror in triode (gain 150, VDDE 2.3% high at ss_hot 10%),
   folding sinks equal to the tail starved the mirror while the clamp was active (VDDE 1.85 V at
   ENV 1.8 V at ff_cold), and sinks only 50 uA above the tail slowed the step down by 40 to 60 ns.
   The sinks are now twice the tail, so the gate slews at 200 uA either way.

The amplifier started 150 ns late
   The sink bias charged 5 pF of gates from 10 uA, and the clamp device's gate was charged through
   its compensation capacitor at enable. The bias now runs at 40 uA and the clamp gate is held at
   VDD33 while disabled, which also opens the pull-down gently at enable.

The 5 MHz closed-loop tone read a drift
   VDDE was still settling in the window, and a one-period DFT took the drift into the lowest
   tone, which read 1.09 to 1.59 against 2. The DFT now fits a straight line together with the
   tone, and the tone reads 1.96 to 2.17.

The loop-gain methods disagreed at the lowest tone
   In test mode the transient method read 2.2 dB more than the AC analysis at 15 MHz and 6.5
   degrees off at 155 MHz. The third harmonic of the 5 MHz reference tone was blamed first, and
   four changes of the tones (listed under "Rows still missed" below) moved the error without
   removing it. The cause was the measurement. Each tone was fitted alone together with a straight
   line, and the line is not orthogonal to a sine, so the 10 mV reference at 5 MHz leaked 22% of
   its amplitude into the 15 MHz reading through the fitted slope. Every tone present is now fitted
   together with the line (``measure::tone_fit``), and the methods agree within 0.29 dB and 2.1
   degrees at both levels (``make envloop_agreement``). The AC deck had also fallen behind the
   core's ports and is brought up to date.

The envelope bandwidth at 10% had been read high
   The same leak had lifted the closed-loop readings and the lowest loop-gain tone. Read with every
   tone fitted together, the loop at 10% with the carrier crosses near 13 MHz at tt, under the
   lowest probe tone of 15 MHz, and the testbench refuses the run. A 300 ns window with a 10 MHz
   probe tone and 4 mV ENV tones read it (crossing 13.4 MHz, margin 85.7 degrees, bandwidth
   16.9 MHz against 20 MHz) and agreed with the AC analysis within 0.20 dB and 2.1 degrees, but it
   made each run half again as long, past 4 minutes at ff_cold on a busy machine, and its smaller
   ENV tones read the settling tail of VDDE at ss_hot as closed-loop gain (7.4 at 3.3 MHz). The
   200 ns window and 10 mV tones stay, and the loop must cross above 15 MHz at 10%, as a 20 MHz
   bandwidth needs anyway.

Offset of the folded cascode
   The folding sinks and the output mirror added about 1.8 mV and 1.3 mV of offset to the input
   pair's 0.45 mV, because the pair (W 400, L 4) ran at a gm over current of only 8 against 2.3 mS
   in each sink and 1.5 mS in each mirror device. The pair is now W 560, L 2.86 (the same area,
   1.1 mS), the sinks carry 300 uA in W 240, L 4 behind 0.15 V of poly degeneration, and the mirror
   carries 200 uA behind 0.2 V of degeneration, bypassed by 10 pF above about 16 MHz so that the
   loop keeps its margin. The offset sigma is 0.57 mV in a block testbench with 20 seeds at tt.
   A pair of 2.1 mS cut it further but raised the loop's crossing to 41 to 48 MHz at full
   envelope, with 41 degrees of margin in test mode.

The amplifier's start kicked FB, and the divider kept the charge
   When EN_MOD rose, the tail came up and the folding nodes floated to about 1.7 V before the
   sinks were biased, and the large input pair coupled the step onto FB (about 45 mV). FB loses
   charge only through the divider, about 190 ns at ss_hot, and the loop holds FB at ENV, so VDDE
   at ss_hot 10% sat at 0.150 V against 0.160 V for hundreds of ns. A switch (MFBS) now holds FB at
   VSS, and the clamp device off, until the folding bias reaches about 75% of its current and
   45 ns more. More sink degeneration and a higher cascode bias also cost output swing at ss_hot
   full envelope, where the pass gate needs about 0.6 V, so both were returned.

Logic rail
----------

VLOG spread over corners
   The two-diode reference of the follower's gate sits near weak inversion, so it falls with
   temperature and its current follows VDD33, and the rail read 1.507 V at ss_hot to 1.811 V at
   ff_cold. The stack is now 30 um with the follower and bleed at twice that, for 1.52 to 1.81 V.

VLOG dipped when the sequencer switched
   Several buffers switching at once dipped the rail by 86 mV with 3.2 pF on it. Three 50 um MIMs
   (15 pF) bring the dip to about 25 mV.

The receivers kicked their outputs below ground
   A fast first stage in the thick-oxide receivers kicked EN_L and CLK_L to -0.15 V through the
   second stage's gate-drain capacitance, and the kit buffer behind read 100.5% at ff_cold. The
   first stage is now weak (L = 1 um), with a 30 fF wire load.

Test-bus readings were taken before the bus settled
   SEL acts through two synchroniser clocks and a break-before-make step, about 125 ns, and the
   cascode-gate reading was taken 60 ns after the bus switched, while the tester's 10 pF was still
   charging. Each reading is now taken 0.45 us after SEL changes.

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

The stage's load left faster than the dummy load came back
   After a carrier loss or at test-mode entry the switch-gate clamp sets within about 1 ns of DRIVE
   falling, while the dummy load's gate charged only through RDR over 50 ns, so VDDE rose to 3.1 V
   at ff_cold and the cascode gate followed through its bypass. An inverter and a PMOS in passdev
   now pull the dummy's gate to VPA33 when DUMMY rises, and RDR still lets it go out over 50 ns. The
   dummy is resized to about the stage's DC current. The clamp stops the stage in about 1.5 ns at
   ff_cold but about 5 ns at ss_cold, so the 16 um pull-up is a compromise between a short gap at
   ff_cold and a short overlap at ss_cold.

The dummy load led the drive at test-mode entry
   The entry state kept the drive and asserted the dummy, so the supply saw a double load for one
   clock and then none. The dummy and the drive now change on the same clock at test entry and
   exit.

The cascode gate followed the VDDE overshoot at enable
   VDDE overshoots to about 2.1 V at enable at ff_cold, and with the control circuit on, the cascode
   gate followed and lifted the switch node to 2.1 V. EN_CTRL now rises halfway through the
   settling wait, so the gate stays parked on VDDE through the overshoot, and startup at ff_cold
   reads 94.9% against 107.5%.

The limit level did not hold the cascode gate
   VLIM was two diode drops fed with 50 uA, 1.77 V at ff_cold and 1.97 V at ss_cold, and the gate
   bypass charge that MR2 passed when VDDE jumped lifted it, so the cascode gate followed VDDE to
   3.0 V. A shunt driven from a PMOS sense now holds VLIM at one thick-oxide and one thin-oxide
   drop, and the thin-oxide drop halves the level's fall from cold to hot. MOS levels spread about
   0.15 V over the corners and the core's layout script draws no resistor, so the level is set just
   high enough not to starve the gate at ss_hot, where it costs 23 mV of gate at full envelope.

The switch node crossed its rating once the blocks were joined
   With the new driver, the supply handover and the new error amplifier together, linearity at
   ff_cold read 100.2% on M1's switch node, because VDDE now sits within 0.5 mV of 2 x ENV at full
   envelope and the cascode gate with it. The replica MR1 is now 300 um in place of 200 um, which
   lowers the cascode's overdrive: linearity reads 99.1% at ff_cold (99.5% with 260 um) and, at
   ss_hot, 12.64 dBm, 2.35 degrees of AM-PM and 0.75 dB of AM-AM.

Real-number model
-----------------

The RF block run fed VDDE from a stiff source
   The first block run of the RF path fed VDDE through 0.2 ohm from an ideal source, which shorted
   the carrier that the feed coil returns into the supply. The model's AM-PM then disagreed with
   the whole circuit by 1.08 degrees at ss_hot and 0.93 at ss_cold (model_check). The pass device
   is a current source at the carrier, so the block run now feeds VDDE through 10 nH damped by
   20 ohm, and the model's AM-PM at ss_hot lies within 0.28 degrees of the whole circuit at every
   check level.

The cascode gate charges slowly from the control circuit
   The first RF block run started the carrier 1 ns after the enables, and the cascode gate, whose
   25 pF bypass charges from 200 uA, had not reached VDDE plus a threshold, so the stage stayed off
   up to VDDE 0.4 V. The carrier now waits 200 ns.

The block runs wrote their tables into the project's root
   A command bench starts in the project's root, so the first block runs left model_rf.txt and
   model_loop.txt there and a second corner would have read the first one's. ngspice now starts in
   the run folder of each corner.

A neutralising capacitor moved to GSW broke LVS, not the model
   The first choice of a model-moving fault put C5 on GSW in place of GSWB. GSWB then had no device
   in ce_core, the drawn core lost the port's label and the extraction stopped, which is a crash and
   not a catch. The fault is now the replica drawn 30 um wide in place of 300 um, which builds and
   moves the model's AM-PM from 2.3 to 8.6 degrees at tt.

The first envelope loop of the model drifted
   The first model integrated the loop by a semi-implicit Euler step of 0.1 ns, and against an exact
   discretisation VDDE differed by up to 7 mV. The model now integrates by fourth-order
   Runge-Kutta at the same step.

The low-envelope boost shifted VDDE under the envloop tones
   With the boost MPV feeding the cascode gate, its current reached VDDE through the replica MR1.
   Its square law in VDD33 - VG rectified the envloop tones, and at ss_cold 10% VDDE averaged
   0.1680 V against 0.1600 V, so envloop refused the window (whole sign-off run of commit 07dc1d0).
   A quarter copy of the boost (MPV2) now drives a sink mirror (MNBS, MNS) that returns the same
   current from VDDE, so the modulator sees none of it: 0.1677 V there, with 83.3 degrees of
   margin and 34.9 MHz (envloop at ss_cold, 10%), while the model's AM-AM reads 0.97 dB at ss_cold
   and 0.97 dB at ss_hot and stress_operation 99.67% at ff_cold (model and linearity runs).

Measurement code and testbenches
--------------------------------

ngspice refuses to index a scalar
   ``compose`` with a single value makes a scalar, and the DFT grid script indexed it, so the modes
   testbench with its one window stopped with an error. The grid script now takes a scalar as is.

modes read the ENV clamp before it had settled
   The clamp level was read 28 ns after ENV stepped to 1.8 V. With the new error amplifier the
   clamp at ss_hot takes about 70 ns to bring VDDE down from about 2.1 V, so the whole run read
   0.974 V and refused the run. The 1.8 V hold now lasts 78 ns and the level is read at its end.
   Every later event of the testbench moved by 40 ns with it.

The test-mode window opened before the drive was gated
   TEST passes a two-clock synchroniser, and the sequencer then spends one clock in its entry
   state, so the drive is gated up to four clocks, 125 ns, after TEST rises. The window opened
   120 ns after TEST, which held only while the clock's phase was kind, and with the schedule
   moved by 40 ns the run read the stage still running (1.5 V on the switch gate). The window now
   opens 140 ns after TEST. Its first kept point then fell 0.4 fs after the window's start, and the
   DFT refused the window, so the output is kept from 1 ns before it.

``vector(n)`` counts from 0 to n - 1
   The carrier-gap source of the modes testbench was built from ``vector(10)`` and two of its values
   were left unset, so the carrier rose five- to seven-fold during the gap instead of stopping and the driver's
   gate swung to 7.5 V. The list now starts from ``0*vector(10)``.

Parameter expressions split the stress netlist reader
   The kit symbols write junction areas as quoted expressions with spaces, which the first reader of
   ``bench/lib/stress.tcl`` took as nodes. Quoted and braced expressions are now removed before the
   nodes are counted.

The curve record used Tcl's environment array
   ``make model_curves`` stopped at its first corner, because the record script read each row's
   envelope into a variable named ``env`` at the top level, where Tcl keeps the environment
   array. The column is now read as ``envelope``.

The AM-AM line leaned on the bottom of the range
   linearity fitted its line to 10, 16, 25, 40, 63 and 100%, three levels in the bottom sixth of
   the range, so the fit followed the bend at low envelope and read the deviation low. The
   testbench now steps through seven levels spaced evenly from 10% to 100%, and on the circuit of
   commit 3a8f436 it reads 1.20 dB at ff, 1.62 V, 85 C with low passives (``signoff sim`` of
   linearity on ``bench/crossings.toml``).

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

The extracted core slowed every whole-circuit testbench
   Magic writes one transistor a finger, about 300 in the core, and func at tt took over 4 minutes
   and timed out. The testbenches now simulate the extraction with its parallel fingers joined into
   transistors of at most 1 mm with the fingers in nf, the junction areas summed on each net and
   every capacitor kept. signoff matches that netlist against the schematic before it is used.

The core testbench overdrove the switch gate
   A square wave of twice VDRV into the transformer primary drove the switch gate to 2.9 V. At
   0.9 VDRV the gate peaks at 1.76 V at tt, as the driver gives it.

The replica fault stopped being caught once the core was drawn
   The fault patches the schematic, while the whole circuit simulates the layout, which the patch
   did not change. signoff then refused the extraction as no longer matching the schematic, which
   is an error, not a catch. The fault now rebuilds the layout and its extraction from the patched
   schematic, as a designer's slip would reach both.

The first drawing was one column 874 um tall
   The first script stacked every device of the schematic in one column and joined them over
   metal3 trunks, so the cascode quarters hung 100 to 500 um down the trunks from the switch.
   With the geometry's own resistance put into a copy of the extraction (2.3 ohm on the switch
   node, 0.8 ohm on the drain), linearity at ss_hot read 11.35 dBm and 20.9% PAE, and 10 ohm
   between the gate bypass and the cascode gates gave 7.95 degrees of AM-PM. The script now draws
   the floorplan below, written out by hand, and no longer places or routes from the netlist.

The compact cascode cell
~~~~~~~~~~~~~~~~~~~~~~~~

Four quarters stand side by side on a 92 um pitch. Each cascode quarter (110 fingers of 8 um)
stands directly over its switch quarter (50 fingers of 2.5 um), so the switch node is a metal4
and metal5 strap about 10 um long. Drain and source strips leave every finger on metal2 and land
on metal3 plates over the upper and lower halves, and metal4 and metal5 take the drain up to a
12 um bar on the top edge. VSS runs down a 17 um channel of metal3 and metal4 beside each switch
quarter to a bar on the bottom edge. The cascode gates are contacted at both ends, on straps of
metal2 and metal3 3 um wide that run along the whole row and join between the quarters. The four
bypass capacitors of each quarter stand beside its switch quarter, with their metal3 plates on VG
drawn straight out of the lower gate strap and their top plates on VDDE joined by a metal5 band.
The replicas stand at the left of the cascode in the same row, with the same 8 um fingers and a
dummy finger at each end, each in its own deep n-well. CN stands at the right end of the switch
node, its bottom plate drawn out of the last quarter's source plate. The control devices stand
in one column at the left, each net on a metal3 rail.

Strap table
~~~~~~~~~~~

The extraction holds capacitance only, so the drawn metal's resistance is counted here, as
squares times the sheet resistance of the kit's Magic technology file (metal1 and metal2 0.125,
metal3 and metal4 0.047, metal5 0.029 and poly 48.2 ohm per square). Stacked layers count as
one sheet, and strips and plates that collect current along their length count a third of their
end-to-end resistance. A bar that serves the four quarters from a port at its centre counts the
resistance that dissipates the same power. The rows with a net in the first column give what
``make strap_run`` inserts in a copy of the extraction, and the budgets are 0.3 ohm for the
switch node, the drain and VSS and 1 ohm from any quarter's gates to its bypass. The vias are not
counted.

=============  ===============================================================  =======  ======
Net            Path                                                             Squares  Ohm
=============  ===============================================================  =======  ======
\              switch drain strips, metal1, 25 a quarter                        0.072    0.009
\              switch node strap, metal4 and metal5                             0.131    0.002
\              spread over the cascode's source half, metal4 and metal5         0.686    0.012
\              cascode source strips, metal1, 56 a quarter                      0.104    0.013
\              sum of one quarter                                                        0.037
SW             four quarters in parallel                                                 0.009
\              cascode drain strips, metal1, 55 a quarter                       0.105    0.013
\              drain plate up to the bar, metal4 and metal5                     0.078    0.001
\              sum of one quarter                                                        0.015
\              bar 12 um wide from the port at the top edge's centre            2.875    0.052
DRAIN          quarters in parallel and the bar                                          0.055
\              switch source strips, metal1, 26 a quarter                       0.070    0.009
\              channel 17.3 um by 69.5 um, metal3 and metal4                    4.017    0.094
\              sum of one quarter                                                        0.103
\              bar 7.5 um wide from the port at the bottom edge's centre        4.600    0.060
VSS            quarters in parallel and the bar                                          0.086
VDDE           bypass band 54 um wide, metal5, from the port at its right end   2.619    0.076
\              cascode poly, 16 squares a finger, both ends, 110 a quarter      16.0     0.584
\              upper gate strap, metal2 and metal3, end to end                  29.1     0.994
\              strap joint between quarters, metal3                             2.34     0.110
\              lower gate strap to the bypass plates                                     0.020
VG, quarter A  gates to bypass, upper strap fed from both joints                         0.623
VG, quarter D  gates to bypass, upper strap fed from one joint                           0.693
VG             four quarters in parallel (B and C as A)                                  0.160
\              switch poly, 16.7 squares a finger, one end, 200 fingers         16.7     1.339
\              gate drops, metal3 3 um by 56 um, four in parallel               18.6     0.219
\              gate bus 3 um wide, metal4 and metal5, from its centre           11.5     0.206
GSW            switch gate, poly, drops and bus                                          1.764
=============  ===============================================================  =======  ======

Each quarter's gates reach their bypass over at most 0.69 ohm, of which 0.58 ohm is the poly.
The gate resistance of a quarter comes from a ladder of the fingers' poly with the two strap
resistances at its ends, solved for the power that the gate current dissipates.

The bypass plates stood too close to other metal3
   The first drawing of the cell broke 983 MIM spacing rules, because the VSS channel and the
   gate drop ran 0.44 um from the bypass plates and Magic wants 1.2 um from a bottom plate and
   1.34 um from the capacitor. Both now keep 1.34 um. Neighbouring quarters' plates, which Magic
   takes as unrelated metal3 however they are wired, are joined into one plate, and CN moved 1.6 um
   away from the last bypass plate.

The switch-node strap touched the bypass contact column
   The metal4 of the switch node over the lower gate strap came within 0.21 um of the bypass
   capacitors' bottom-plate column, where metal4 wider than 3 um needs 0.4 um. The bypass rows
   moved down 0.4 um.

The isolated wells had taps only at their sides
   With the generator's ring contacts on the left and right only, n+ diffusion in the middle of a
   quarter was 40 um from a p-well tap, against 15 um (LU.2.1, 372 places). The rings now carry
   contacts on all four sides, under the metal1 gate bars, which they do not touch.

The control column's first n-well stood by a deep n-well
   The first p-channel device of the control column came within 4.5 um of a replica's deep n-well.
   The column now starts 3 um lower.

Magic wrote an area as 1.08164k
   The finger merge read only plain numbers and stopped on the scale suffix that Magic writes on
   large junction areas. It now reads SPICE scale suffixes and fails on any other, with tests of
   both.

The switch gate lost 2.6 dB of output at tt
   The four switch quarters spread over 370 um, and their gate bus on metal1 to metal3 gave the
   switch gate 0.54 pF of wiring against 36 fF before, while the antiphase end kept its 30 fF.
   func at tt read 11.05 dBm against 13.66, and at ss_hot linearity read 8.5 dBm with 5.5 dB of
   AM-AM, because the driver's f0 tank was detuned and the drive was short. The bus now runs 3 um
   wide on metal4 and metal5, which leaves 0.29 pF. Retuning the tank alone (C4 from 15.66 um to
   7.5 um) brought func back to 13.8 dBm but left the antiphase end, now the lighter one, at 103% of
   the thin-oxide rating at tt and 113% at ss_cold. C13 now copies the switch gate's extracted
   wiring (0.27 pF), so both ends of the transformer see the same load. The heavier load took AM-PM at
   ss_hot to 8 to 9 degrees, and the driver transistor grew from 66 um to 72 um, with C4 at
   6.5 um. 88 um gave 102% stress at ss_cold and 78 um 100.05%, while 72 um reads 98.6% there
   with 1.3 degrees of AM-PM at ss_hot.

The drain and VDDE ports were far from the quarters they serve
   A 4 um drain bar served from its centre counted 0.155 ohm, and the bypass band of VDDE with its
   port at the left end 0.34 ohm. The drain bar is now 12 um wide, and the VDDE band covers both
   bypass rows, 54 um wide, with its port at the right end beside CN.

The envelope loop at full envelope after the redraw
   With the compact core and the rebalanced driver, the clean-clone run of 4ad8f21 gave no
   loop figures at full envelope at ss_hot and ss_cold. At ss_hot the loop gain at 15 MHz fell to
   0.7 dB, where the loop crossed at 25 MHz before, the carrier on VDDE rose to 35 mV, and the
   closed-loop gain read 2.43 at 5 MHz against its DC value of 2, which the testbench refuses.
   The cause is not yet found. The same run reads 21.0 MHz of bandwidth at 10% at ss_hot, now met.
   Both loop rows stand in ``signoff/pending``, and the loop's revision, with the damped f0 trap
   of the same network, is the next step. With the driver's gate tank damped and tuned to f0, the
   clean-clone run of f593342 gives the figures at ss_cold again (65.2 degrees at a 27.2 MHz
   crossing), while at ss_hot the loop gain reads -0.11 dB at 15 MHz, the lowest probe tone, so
   the crossing lies below the tones and the run is still refused.

Rows still missed
-----------------

Each attempt below names what was tried and the figure it gave. The testbench is the row's own
whole-circuit testbench unless a block testbench is named. A row that stays missed after three
attempts stands in ``signoff/pending`` with its best figure.

am_pm at ss_hot (at most 5 degrees), now met
   1. Driver 60 um with a resistive gate bias, then 66 um with the gate bias from a thick-oxide
      diode (schematic, before the transformer): 9.33 and 7.51 degrees in linearity at ss_hot.
   2. Driver 75 um, or the driver bias raised to 250 uA (block testbench of the RF path): 3.5 and
      3.8 degrees at ss_hot, but the switch gate peaked at 1.94 to 1.95 V at ff_cold against
      1.85 V. Drivers of 120 and 200 um reached 2.2 to 2.3 V there.
   3. A voltage-limited driver with a 10 nH primary (block testbench): the ff_cold peak was held,
      but the resonant secondary moved the gate phase by 26 degrees over the levels.
   4. A 210 fF MIM from the driver gate to the switch node as neutralisation (block testbench):
      3.9 degrees at tt, 16 degrees at ss_hot and 38 at ff_cold with the kit's MIM corners.
   5. About 130 ohm between the transformer's centre tap and its RF ground, with the gate tank
      tuned a little above f0 (the note "A grounded centre tap moved the gate drive with the
      envelope"): 1.56 degrees at ss_hot, 2.34 at ss_cold, 0.59 at ff_cold and 1.73 at tt.

am_pm, am_am and pae at the fast, hot crossings with low passives, now met
   Figures are AM-PM from the RF block run of the model (VDDE forced) at ff, 1.98 V, 85 C with low
   resistors and capacitors, where it read 7.25 degrees, unless another corner is named.
   1. C2 from 12.6 um to 13.6, 14.6 and 15.6 um, so the tank sits at or under f0: 4.21, 2.00 and
      1.74 degrees, but 4.76 and 9.71 degrees at ss_hot with 14.6 and 15.6 um, and 3.07 at tt with
      14.6 um, because the driver gate lost a fifth of its swing at the slow, high-MIM corners.
   2. C2 at 14.0 and 14.3 um with the driver at 78 to 96 um: 1.3 to 1.9 degrees, but 4.0 to 4.9
      at ss_cold and 3.0 to 3.3 at tt, and with 96 um the antiphase end reached 1.93 V at ff_cold.
   3. C1 at 11, 13.5 and 15 um with C2 at 14.6 um: 7.20, 2.24 and 3.74 degrees, and 3.29, 6.72
      and 8.90 at ss_hot, because C1 moves both the match and the tuning.
   4. 1.2 kohm across the gate coil with C1 15.5 um, C2 9 um and the driver at 108 um: 1.54
      degrees, but 4.15 at ss_cold with the antiphase end at 1.94 V.
   5. 790 ohm across the gate coil with the same C1, C2 and driver (the note "A gate tank tuned
      above f0 starved the switch at fast, hot corners with low MIMs"): 2.26 degrees, 3.52 at
      ss_cold, 1.65 at ss_hot and 1.89 at tt. Kept. On commit 6a918f1 linearity reads 2.61
      degrees, 0.33 dB and 25.84% there, and 1.09 degrees, 0.30 dB and 26.80% at ff, 1.62 V,
      85 C with low passives.

function_range (18 to 22 dB)
   1. Replica MR1 at 10 to 15 um, so the cascode gate at 10% sits 0.35 to 0.42 V above a threshold
      (block testbench): 21.5 to 22.4 dB, but AM-PM 2.8 to 13.6 degrees with the 4 mm cascode and
      the switch node at 1.90 V at full envelope.
   2. A 1.4 mm cascode (block testbench): 25.7 dB. Cascodes of 2.6 to 4 mm: 23.8 to 24.1 dB.
   3. With the new driver, MR1 at 60 and 30 um in a copy of the extracted core (block testbench at
      tt): 23.2 and 22.7 dB, but AM-PM 5.6 and 7.6 degrees and the switch node at 1.93 and 1.98 V,
      because the cascode gate at full envelope follows MR1.
   4. The feed coil at 1.3 and 2.0 nH, and the series MIM at 26 and 38 um (block testbench): 24.3
      to 24.6 dB. The output per volt of VDDE is 0.57 at 10% against 0.95 at full at tt, an offset
      of about 65 mV of VDDE that the load does not move.

model_am_am (at most 1 dB at 1% steps), now met
   With the cascode gate one replica threshold above VDDE, the output per volt of VDDE at ss_hot
   falls from 0.86 at 70% to 0.42 at 10%, and the model's 91 levels read 1.31 dB at ss_hot and
   1.14 dB at ss_cold against the straight line (model, with the block run fed as in the note "The
   RF block run fed VDDE from a stiff source"). The six levels of linearity read 0.76 dB.
   1. The replica current doubled to 400 uA (MP1 160 um): 0.79 dB at ss_hot and met everywhere, but
      stress_operation at ff_cold read 100.67%, because the cascode gate at full envelope rose too.
   2. The replica current at 300 uA (MP1 120 um): 0.98 dB at ss_hot, with the cascode gate at full
      envelope 26 mV higher. Not run at ff_cold.
   3. A switched PMOS from VDD33 into the cascode gate with its gate on VDDE, so its current falls
      as VDDE rises (6 and 12 um, L 2 um): 0.96 and 0.82 dB at ss_hot, but stress_operation at
      ff_cold 100.35% with 12 um, because VDD33 is 3.63 V there and the PMOS still conducts at full
      envelope.
   4. The same PMOS as a diode on the cascode gate, so it turns off as the gate nears VDD33 less a
      threshold: 12 um gave 1.04 dB at ss_hot and 99.50% at ff_cold, and 24 um (MPV, kept) gives
      0.94 dB at ss_hot, 0.95 dB at ss_cold and 99.67% at ff_cold (model and linearity runs of
      the block changes, before the whole sign-off run of the results).

envelope_bandwidth at ss_hot 10% (at least 20 MHz)
   Read with every tone fitted together, the loop at 10% crosses at 15.5 MHz at ss_hot and the
   bandwidth is 17.9 MHz, while the margin at ff_cold 100% is only 52.5 degrees at 40 MHz. The
   crossing is set by the pair's gm over the Miller capacitor CM, and the pair's gm falls with
   temperature, so the two ends move together.
   1. CM 18 um in place of 22 um, before the blocks were joined (tt): 24.4 MHz at 10%, but the
      margin at 100% fell from 66 to 55.0 degrees.
   2. CM 18 um with RM 12 squares in place of 8 (tt): 24.3 MHz at 10%, 56.8 degrees at 100%.
   3. CM 20 um with RM 11 squares, blocks joined: 22.9 MHz at ss_hot 10%, but 48.5 degrees at
      ff_cold 100% and stress_operation 101.6% at ff_cold.
   4. CM 20 um with RM 16 squares: 24.9 MHz at ss_hot 10%, 48.4 degrees at ff_cold 100%.
   CM stays at 22 um and RM at 8 squares. A crossing that does not follow the pair's temperature,
   or the class-AB buffer of the plan, is the next step.

stress_modes (at most 100%)
   1. A VDDE sink driven from a comparator in the error amplifier (the note "A first VDDE sink was
      too slow"): 146% at tt against 159%, with a limit cycle in the bang-bang version.
   2. The VLIM diodes eight times wider, MR2 400 um and 20 pF of MIM on VLIM (block testbench with
      VDDE stepped from 1.6 V to 3.0 V in 5 ns): the switch node reached 2.51 V with the 2 mm
      cascode and 2.72 V with the 3.5 mm cascode, against 2.98 V before.
   3. A 400 um thick-oxide PMOS sink on VLIM with 7 pF (same block testbench): 2.77 V. The 25 pF
      gate bypass to VDDE must shed about 35 pC within the overshoot's rise, and none of these
      level sources sinks it at a low enough level.
   4. The load handed over between the stage and the dummy on one edge, and the control circuit
      enabled late: 125.3% at ff_cold and 120.5% at ss_cold, against 153.1% and 137.2%. The peak
      left is the ENV step to 1.0 V, where the ENV clamp lets VDDE reach 2.13 V at ff_cold for
      about 20 ns and the cascode gate follows to 3.0 V.
   5. A stiff VLIM (the note "The limit level did not hold the cascode gate"): 117.2% at ff_cold,
      117.9% at ss_cold, 112.3% at tt and 107.6% at ss_hot. Kept.
   6. The ENV clamp lowered from 0.883 V to 0.837 V at ff_cold (tried in a copy): 117.8%. The peak
      comes from the clamp amplifier's delay, not its level.

stress_startup (at most 100%), now met
   1. The clamp device of the error amplifier held off while disabled, so the pull-down opens over
      about 25 ns at enable: 100.7% at tt (VDDE peak 1.96 V) and 107.9% at ff_cold, against 105.7
      to 107.9% and 112.0 to 113.2% before.
   2. EN_CTRL raised halfway through the settling wait: 94.9% at ff_cold, 89.4% at tt, 89.3% at
      ss_cold and 83.5% at ss_hot.

test_bus_mismatch (at most 3% over 20 samples), now met
   1. A pair of 2.1 mS with degenerated sinks and mirror (block testbench, 20 seeds at tt): 0.82%
      sigma at 10%, but a crossing of 41 to 48 MHz at full envelope and 41 degrees of margin in
      test mode.
   2. A pair of 1.1 mS, 300 uA sinks behind 830 ohm, the mirror behind 1 kohm: 0.90% sigma, but the
      mirror's degeneration halved its pole and the test-mode margin at ss_hot fell to 53 degrees.
   3. As 2 with the mirror's degeneration bypassed above about 16 MHz and a start-up hold on FB
      (the note "Offset of the folded cascode"): 0.57 mV input-referred, and testbus reads 2.16%
      worst of 20 samples at tt.

vlog at the crossing ff_hot_low (1.50 to 1.85 V)
   The reference is two thick-oxide diodes near weak inversion fed from VDD33, about -2.8 mV/K with
   a current that moves with VDD33, so VLOG spans 0.35 V between ff_cold and ff, 85 C, 2.97 V,
   the whole width of the window (block testbench of lograil with 10 uA on VLOG).
   1. Diodes at twice the density: 1.518 V at ff_hot_low, but 1.864 V at ff_cold.
   2. The stack's current from a PMOS diode and a resistor, so it follows VDD33 less: 1.466 V at
      ff_hot_low and 1.819 V at ff_cold, because the temperature span grew.
   3. RREF halved to 30 squares, so the stack runs at twice the current: 1.512 V at ff_hot_low,
      but 1.857 V at ff_cold. Narrower diodes with it moved both ends together (1.526 V and
      1.923 V at ss, -40 C, 1.98 V and 3.63 V). The stack's current follows the headroom
      VDD33 - VGATE, which is 0.25 V at 2.97 V and 0.9 V at 3.63 V, and that sets most of the
      spread.
   lograil is unchanged. A reference with a lower temperature coefficient, fed from a current that
   does not follow VDD33, is the next step.

vdde_step (at most 0.3 V)
   1. The load handover and the test entry on one clock: 0.373 V at ff_cold and 0.463 V at ss_cold,
      against 0.959 V and 1.018 V. The worst at ff_cold is the ENV step to 1.0 V (the ENV clamp's
      delay), at ss_cold the test-mode entry, where the switch-gate clamp takes about 5 ns to stop
      the stage and the fast dummy overlaps it.
   2. The dummy's pull-up against the clamp's speed, test-mode entry at ff_cold and ss_cold: 60 um
      0.128 and 0.513 V, 24 um 0.096 and 0.463 V, 16 um 0.243 and 0.392 V, 12 um 0.399 and
      0.321 V. No single size meets 0.3 V at both ends, and 16 um is kept.
   3. With the stiff VLIM: 0.445 V at ff_cold (ENV step, VDDE 2.21 V against 2.15 V, because the
      capped cascode draws less from the over-range VDDE), 0.392 V at ss_cold, 0.387 V at tt and
      0.308 V at ss_hot. A faster ENV clamp amplifier is the next step.

test_mode_output (at most -45.5 dBm), now met
   1. Switch-gate clamps of 180 um in place of 60 um: -46.6 dBm at ss_hot, but AM-PM there rose from
      12.4 to 15.6 degrees, AM-AM from 0.56 to 1.64 dB and the output fell from 12.70 to 12.27 dBm.
   2. The driver gate shorted while the driver is disabled (the note "The driver kept conducting
      in test mode"): -54.4 dBm at ss_hot and -55.2 dBm at ss_cold.

vdde_ripple (at most 20 mV)
   1. An f0 trap of 0.1 nH with 41 pF beside the 20 pF bypass: 5.0 to 7.9 mV at the four corners,
      but stress_operation at ff_cold 100.8%, because the extra capacitance on VDDE moves the
      envelope loop (the note "A larger f0 trap lifted the switch node through the envelope
      loop").
   2. The same trap with its bypass as a 2 f0 trap (53 pH in series): linearity ran past its
      10 minutes at tt and ff_cold. With the bypass doubled to 40 pF: stress 101.2% at ff_cold.
   3. The same trap without the bypass: 7 to 8.5 mV and 96.2% at ff_cold, but AM-PM 6.79 degrees
      at ss_hot, because the second and third harmonics on VDDE then move the output phase.
   The trap is unchanged: 35.1 mV at ss_cold, 31.7 at ss_hot, 15.5 at tt.

bench_time (the architecture's time a run of func, envloop, modes and linearity)
   With ngspice's default solver (Sparse), four runs at tt sharing the machine (``signoff sim
   signoff/arbrix.toml BENCH --corner tt --samples 0 -j 1``, one bench each, started together)
   took 5.4 minutes for func, 2.3 minutes a run for envloop, 10.0 for linearity and 8.6 for modes,
   against 2, 2, 6 and 4. ngspice's own account of a func run (``rusage all``) gives 70% of its
   time to loading the devices and 13% to factoring the matrix, over 73,600 accepted and 19,600
   rejected time points, about 89 points a carrier cycle. The 600 ns before the carrier take 8 s
   of it, so the time follows the carrier cycles that a testbench needs. Those are set by five
   loop time constants a level in linearity, and by the fall of VDDE at zero envelope in func.
   1. KLU in place of Sparse, as a spice option of both configurations: 4.3 minutes for func,
      1.9 a run for envloop, 8.2 for linearity and 7.0 for modes in the same four runs, and
      3.8 minutes for func alone on the machine. Every figure of the four agrees with Sparse to
      the fourth digit. Kept.
   2. Gear integration with KLU (func): 89,700 accepted and 26,600 rejected time points and 24%
      more Newton iterations than the trapezoidal rule, so every run is longer.
   3. abstol 1e-10 in place of 1e-12 with KLU (func): 3% fewer Newton iterations, with the output
      power 1.3 mdB away. The device loads per iteration do not change, so the gain is lost in
      the spread of the machine's load.
   In the clean-clone run of 9b89e1b, with every core busy, func took up to 4.2 minutes, envloop
   4.7 (ff_cold, full envelope), linearity 9.2 and modes 7.5. A second clean-clone run of 8fcdd58,
   with every figure the same, took up to 4.7, 4.8, 10.8 and 11.1 minutes (all at ff_cold) and
   44 min 30 s in all against 34 min 01 s. All four stay over the
   architecture's times, and ``signoff/pending`` lists them.

Agreement of the loop-gain methods (within 1 dB and 5 degrees), now met
   1. Every ENV tone at 10 mV: the 15 MHz probe tone reads 2.2 dB over the AC analysis.
   2. Every ENV tone at 4 mV: 15 MHz within 0.9 dB, but the 5 MHz closed-loop reading rose to 2.68
      against 2, and the testbench refused it.
   3. Probe tones at 15, 55 and 135 MHz with the ENV tones at 5, 35, 75 and 115 MHz, all at 4 mV: the
      5 MHz closed-loop reading was 3.0 to 3.6.
   4. A parabola fitted with each tone in place of a straight line: worse at both tones.
   5. Every tone fitted together with the line, the tones at 10 mV as in attempt 1: within 0.29 dB
      and 2.1 degrees (the note "The loop-gain methods disagreed at the lowest tone").
