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

Bias
----

The driver's bias current read 4.8 uA
   A thick-oxide PMOS diode on the 1.8 V driver supply left the NMOS mirror output in triode. The
   mirror output needs about 0.4 V, so the driver's diode is a thin-oxide device and the current is
   9.9 uA.

Measurement code
----------------

Parameter expressions split the stress netlist reader
   The kit symbols write junction areas as quoted expressions with spaces, which the first reader of
   ``bench/lib/stress.tcl`` took as nodes. Quoted and braced expressions are now removed before the
   nodes are counted.
