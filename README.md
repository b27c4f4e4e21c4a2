# Arbrix

Arbrix is a polar-modulated class-E power amplifier for the 2.4 GHz transmitter of a SKY130 radio
chip. The radio delivers the phase-modulated carrier at RFIN and the envelope as a voltage at ENV. A
class-F driver squares the carrier and switches a cascode class-E stage through a centre-tapped
interstage transformer. An amplitude modulator sets the stage supply VDDE to twice ENV, so the
output amplitude follows the envelope. A self-biased control circuit holds the cascode gate one
threshold above VDDE, which keeps the switch node near VDDE at every envelope level, and a
neutralising capacitor fed from the transformer's antiphase end cancels the drive that leaks through
the switch's gate-drain capacitance. With the drawn core, AM-PM from 10% to 100% envelope reads 3.38
degrees at worst (ss_cold) and 1.32 at best (tt) in the clean-clone run of the results below, within
the 5 degree row at the four corners of that run, with the carrier at 2.44 GHz. The technique
follows "A Polar Modulated CMOS Class-E Amplifier with a Class-F Driver Stage" (Tsou, Wuen and Wen),
sections 2 to 4.

```
 RFIN ─┬─[cf_driver]─[interstage transformer]─┬─ GSW ── switch gate
       │     VDRV   centre tap: 130 ohm to bias └─ GSWB ─ CN and dummy gate (antiphase)
       └─[cardet]─► CARRIER                              ▼
 ENV ─[clamp 0.89 V]─►[erramp]─►[passdev]─ VDDE ─┬─[feed coil]─┬─[ce_core, drawn: M1 nfet_01v8 switch,
                        ▲ VDD33     │ VPA33  │    │             │  CN to the switch node, 3.5 mm
                        └ RF low-pass, divider   f0 trap        │  g5v0d10v5 cascode in deep n-well,
                                   dummy load (50 ns ramp)     │  replicas, 27 pF gate bypass]
                               cascode gate VG = VDDE + Vth     DRAIN ─[outnet: series C]─ RFOUT 50 ohm
 IBIAS ─►[bias]─► erramp, control circuit, driver, cardet
 EN TEST SEL CLK RST_N ─►[lograil: receivers]─►[ctrl: pa_ctrl on VLOG]─► EN_DRV, DRIVE
 VDD18 ─►[lograil]─► VLOG 1.53 to 1.81 V       └─►[lvlshift, VDD18 detector]─► EN_MOD, EN_CTRL, DUMMY
 VDDE, VG ─►[testbus]─► ATB
```

The output network is the 1.6 nH feed coil and a series MIM into 50 ohm, with an f0 trap (0.25 nH
and 17 pF) on VDDE that returns the carrier which the finite-DC feed sends back into the supply.
The drain capacitance of the 3.5 mm cascode already exceeds the class-E shunt value, so no shunt
capacitor is added.

A carrier detector (cardet) on RFIN tells the sequencer when the carrier is present. Until it is,
the dummy load stays on VDDE and the switch gate is clamped low, so the modulator never loses its
load to a stage that has no drive. When the carrier arrives, the clamp is released and the dummy
load goes out over the same ramp of about 50 ns. When the carrier stops, both return within 10 ns.
You should keep ENV at 10% or more while the carrier is on, because the error amplifier leaves
saturation slowly after ENV has been at zero.

The logic (pa_ctrl and the kit cells around it) runs on VLOG, an internal rail from VDD18 that a
thick-oxide follower holds under the 1.95 V rating of thin oxide, and the 1.8 V pins enter through
thick-oxide receivers.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit f593342 with an empty
HOME, which called `signoff run` on each configuration in `signoff/`. It took 35 min 10 s in all,
29 min of it the spec group of arbrix. It ended SIGNOFF OPEN for arbrix, with every failed row on
the pending list, and SIGNOFF PASS for ce_core (DRC, LVS, extraction and the core testbench). It
caught all four planted faults: the replica's source on VSS by function_tt, a replica drawn with 4
of its 38 fingers by model_am_pm, TEST_EXIT without the drive by logic_bench, and the deep n-well
left out under the cascode by LVS. Every whole-circuit testbench simulates the drawn core as
extracted (with its wiring capacitance) and every other block as a transistor-level schematic with
junction areas and estimated wire loads, with the carrier at 2.44 GHz. The worst corner is given,
and the testbench is named in the last column.

| Row | Limit | Result | Status | Testbench |
|---|---|---|---|---|
| Output at full envelope | at least 12 dBm | 13.61 dBm (tt) | met | func |
| Output change, 100% to 10% envelope | 18 to 22 dB | 25.30 dB (ss_hot), 23.35 at best | missed | func |
| Feedthrough at zero envelope, against full | at most -50 dB | -52.37 dB (ss_hot) | met | func |
| AM-PM, 10% to 100% | at most 5 deg | 3.38 deg (ss_cold), 1.32 at best | met | linearity |
| AM-PM, stretch | at most 3 deg | 3.38 deg (ss_cold), met at the other corners | missed | linearity |
| AM-AM, worst deviation from a least-squares line of output amplitude against ENV (free slope and offset), at 10, 25, 40, 55, 70, 85 and 100% of full envelope | at most 1 dB | 0.53 dB (ss_cold) | met | linearity |
| AM-PM under mismatch | at most 5 deg | 1.46 deg (tt, 6 samples) | met | linearity |
| AM-AM under mismatch | at most 1 dB | 0.27 dB (tt, 6 samples) | met | linearity |
| Output power, full envelope, extracted core | at least 12 dBm | 12.73 dBm (ss_hot) | met | linearity |
| PAE, full envelope | at least 25% | 26.33% (ss_hot) | met | linearity |
| PAE, stretch | at least 35% | 28.31% (tt) | missed | linearity |
| Driver, modulator quiescent, bias and control power | at most 28 mW | 10.02 mW (tt) | met | linearity |
| Carrier on VDDE, full envelope | at most 20 mV | 46.14 mV (ss_cold), 16.78 at best | missed | linearity |
| Envelope path bandwidth | at least 20 MHz | 20.86 MHz (ss_hot, 10%); no value at full envelope at ss_hot | missed | envloop |
| Envelope loop phase margin | at least 50 deg | 52.15 deg (ff_cold, full envelope); no value at full envelope at ss_hot | missed | envloop |
| Test-mode phase margin | at least 50 deg | 61.73 deg (ff_cold, full envelope) | met | envloop |
| Device stress, RF on | at most 100% | 97.10% (ss_cold) | met | linearity |
| Device stress, mode changes | at most 100% | 115.79% (ss_cold), 105.47 at best | missed | modes |
| Device stress, power-up in three orders | at most 100% | 95.43% (ff_cold, order 2) | met | startup |
| Settling after enable, against 2 x ENV | at most 2 us | 0.656 us (ss_hot) | met | startup |
| Logic rail VLOG, idle and clocked | 1.50 to 1.85 V | 1.529 to 1.811 V (ss_hot, ff_cold) | met | startup |
| Test-bus reading error | at most 3% | 0.347% (ss_cold) | met | testbus |
| Test-bus error under mismatch | at most 3% | 2.15% (tt, 20 samples) | met | testbus |
| Switch-gate peak in test mode, 0 dBm carrier | at most 0.3 V | 0.027 V (ss_hot) | met | modes |
| Output carrier in test mode | at most -45.5 dBm | -58.09 dBm (ss_hot) | met | modes |
| Dummy load back after the carrier stops | at most 10 ns | 8.78 ns (ss_cold) | met | modes |
| Drive released after the carrier returns | at most 20 ns | 7.06 ns (ss_hot) | met | modes |
| VDDE against 2 x ENV while the carrier runs | within 0.3 V | 0.407 V (ff_cold), 0.342 at best | missed | modes |
| Model AM-PM, 1% steps from 10% to 100% | at most 5 deg | 3.52 deg (ss_cold) | met | model |
| Model AM-AM, 1% steps | at most 1 dB | 0.52 dB (ss_cold) | met | model |
| Model AM-PM against the transistors | within 1 deg | 0.21 deg (ff_cold) | met | model_check |
| Logic testbench failures | 0 | 0 | met | ctrl_bench |
| Unknown outputs after reset, RTL and sky130_fd_sc_hd netlist | 0 | 0 | met | ctrl_reset |
| Worst slack, ss_n40C_1v40, 5% derate | at least 0 ns | 0.665 ns | met | ctrl_flow |
| Worst slack, ff_n40C_1v95, 5% derate | at least 0 ns | 0.178 ns | met | ctrl_flow |
| Routing violations | 0 | 0 | met | ctrl_flow |

The harmonics at full envelope read H2 -11.1 to -15.1 dBc and H3 -22.6 to -27.5 dBc (linearity,
the same run). The second-harmonic trap is not built yet, so you should filter the second harmonic
outside the IP.

The strap run (`make strap_run`, `doc/strap_run.txt`) was last made on commit 4ad8f21, with
uncommitted changes to tracked files as its record says, before the driver's gate tank was damped
and tuned to f0, and has not been repeated with the present driver. On that circuit, with the strap
table's resistances inserted, linearity at ss_hot read 12.68 dBm, 25.90% PAE, 1.57 degrees of AM-PM
and 88.7% stress, at ff_cold 13.83 dBm, 27.51% PAE, 1.17 degrees and 97.2%, and the core alone 12.12
dBm at ss_hot and 14.08 dBm at ff_cold.

The rows that are missed stand in `signoff/pending` with their causes and best figures, and the
attempts behind them are in `doc/design_notes.rst`. The shortest bench of each block was also run
once at the crossings of the specification's ranges (`make crossings`). Its record,
`doc/crossings.rst`, was made on commit 399203d, before the low-envelope boost of the control
circuit and before the driver's gate tank was damped and tuned to f0, and holds no run at the two
fast, hot corners with low passives that `bench/crossing_corners.toml` now adds. Its misses (VLOG at
ff, 85 C and low supplies, the envelope bandwidth at 10% with slow devices and low passives, and
function_range everywhere) are listed in `signoff/pending`. The runs of func, envloop, linearity and
modes take longer than the architecture's time for a run, which `signoff/pending` lists as
`bench_time`. In the run above they took up to 3.5, 3.5, 9.1 and 6.6 minutes, read from the times of
the files in each run folder.

## The drawn core

ce_core (switch, cascode, replicas, control circuit, CN and gate bypass) is drawn by
`layout/ce_core.tcl` in Magic from the kit's own device generators, to a floorplan written out in
the script. Sizes and nets come from the schematic netlist, and the script stops if the schematic
holds a device that the floorplan does not place. Four quarters stand side by side. Each cascode
quarter (110 fingers of 8 um) stands over its own switch quarter (50 fingers of 2.5 um), so the
switch node is a strap about 10 um long. The drain leaves on metal4 and metal5 to a bar on the top
edge, and VSS runs down a channel beside each switch quarter to a bar on the bottom edge. The
cascode gates are contacted at both ends on gate straps of metal2 and metal3, and the four 28 um by
30 um bypass capacitors of each quarter stand beside its switch quarter with their VG plates drawn
out of the lower strap (27 pF in all). The replicas stand at the left of the cascode row with the
same 8 um fingers and a dummy finger at each end, each in a deep n-well of its own because each body
is tied to its own source. CN stands at the right end of the switch node. The control devices
stand in one column at the left, each net on a metal3 rail.

The extraction holds capacitance only, so `doc/design_notes.rst` keeps a strap table of every
power and gate net's squares and resistance: 0.009 ohm on the switch node, 0.055 ohm on the drain,
0.086 ohm on VSS, at most 0.69 ohm from a quarter's gates to its bypass (0.58 ohm of it poly) and
1.76 ohm on the switch gate. `make strap_run` puts these resistances into a copy of the extraction
and runs linearity and core at ss_hot and ff_cold, and `doc/strap_run.txt` keeps what they print.

![ce_core layout](doc/ce_core_layout.png)

`make picture` draws this picture from the built GDS. `signoff/ce_core.toml` signs the core off
alone (DRC, LVS, extraction and the core testbench at tt, ss_hot and ff_cold), and the whole-circuit
configuration simulates the same extraction in place of the schematic. The extraction is simulated
with its parallel fingers joined (`layout/merge_fingers.tcl`), which signoff matches against the
schematic first.

## The real-number model

`model/arbrix_pa.sv` models the whole amplifier in the baseband-equivalent form that a radio
simulation uses: the carrier at RFIN and RFOUT as amplitude and phase, VDDE following 2 x ENV
through a second-order envelope loop, the output amplitude and phase as functions of VDDE, the
cascode gate against VDDE, the test bus, the supplies and the carrier detector, around the real
sequencer `rtl/pa_ctrl.sv`. `model/README.md` gives its ports and its parameter file.

Its parameters are never committed. The `model` testbench makes them at each corner from two block
runs on the same corner's netlists: the RF path (driver, drawn core, output network, carrier
detector, bias and bus) with VDDE forced through 14 levels from 0 to 1.68 V behind the
modulator's impedance at the carrier (`bench/model_rf.spice`), and the envelope loop with the dummy
load at 40% of full scale by AC analysis (`bench/model_loop.spice`), whose -90 degree point gives
the natural frequency and whose gain there the damping. It then runs the model in Icarus from 10%
to 100% in 1% steps. `model_check` runs the same block runs and the model beside the whole circuit
at 10, 25, 63 and 100%, and compares the two AM-PM curves, each referred to its own phase at full
envelope.

## The sequencer and its flow

pa_ctrl synchronises the pins, brings up bias, modulator, control circuit and drive in turn, holds
the dummy load on VDDE whenever the stage has no drive, gates the drive and switches the test bus
in test mode, and clears every enable at once, without the clock, when EN or RST_N falls. In the
whole circuit it runs through d_cosim on VLOG, with kit buffers on the analog side.

`ctrl_bench` runs pa_ctrl inside the model through every sequence (power-up, carrier start and
loss, test entry and exit with both SEL values, EN and RST_N low with the clock stopped, ENV above
full scale, VDD18 or IBIAS missing) and checks what the analog side does, with a watch that VDDE is
never left without the dummy or the drive. `ctrl_reset` checks that no output is unknown after
reset, in RTL and on the netlist that Yosys maps onto sky130_fd_sc_hd. `ctrl_flow`
(`flow/ctrl_flow.tcl`) places and routes pa_ctrl in the stock OpenROAD flow on sky130hd and times
the routed block with a 5% derate at ss_n40C_1v40 and ff_n40C_1v95, which bracket the VLOG range
of 1.50 to 1.85 V over -40 to 85 C. The block holds 70 cells (20 flops) in 866 um2.

## Using it

Two commands set up a fresh machine and run Arbrix:

| Command | What it does |
|---|---|
| `make func` | Builds the netlists, the logic and the drawn core, then runs the typical whole-circuit testbench (func at tt) |
| `make test` | Builds everything and runs the measurement tests (`tests/all.tcl`); `.ci/run` calls it |

`.ci/run` installs the Debian packages it uses, builds from source, runs the tests, then runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending` and the total time.

Longer runs stay outside CI, and each keeps its record in `doc/`:

| Command | Record |
|---|---|
| `make envloop_agreement` | `doc/envloop_agreement.txt`, the test-mode loop gain by AC analysis and by the transient method, side by side |
| `make crossings` | `doc/crossings.rst`, the shortest bench of each block at the crossings of the specification's ranges |
| `make picture` | `doc/ce_core_layout.png` |
| `make model_curves` | `doc/model_curves.txt`, the model's AM-AM and AM-PM at 1% envelope steps at the four corners |
| `make evm` | `doc/model_evm.txt`, the error vector of a 20 MHz OFDM-like signal through the model at tt |
| `make plots RUN=FOLDER` | the datasheet's plots in `doc/`, from the folder of a whole `signoff run` |
| `make flow` | pa_ctrl placed and routed by the stock OpenROAD flow, outside signoff |

### Tools

The project needs the machine's EDA tools, which no package registry serves: ngspice 45 with XSPICE
and d_cosim, Icarus Verilog with its ngspice `ivlng` bridge, xschem, Magic, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout (for the picture only), and the SKY130 kit under
`PDK_ROOT` (`sky130A` and `sky130_fd_sc_hd`). The plots use gnuplot from Debian, which
`make plots` installs. Sign-off is done by `signoff`, the
project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 0 dBm from 50 ohm | Phase-modulated carrier, 2.44 GHz (band edges in the datasheet's operating conditions) |
| RFOUT | output | 50 ohm | Output |
| ENV | input | 0.08 to 0.8 V | Envelope, VDDE = 2 x ENV, clamped between 0.866 and 0.896 V (modes, the run of the results) |
| IBIAS | input | 10 uA into the pin | Reference current |
| EN | input | 1.8 V logic | Enable |
| TEST | input | 1.8 V logic | Test mode: drive gated off, test bus connected |
| SEL | input | 1.8 V logic | Bus source: 0 for VDDE, 1 for the cascode gate |
| CLK | input | 1.8 V logic, 32 MHz | Sequencer clock |
| RST_N | input | 1.8 V logic | Asynchronous reset, active low |
| ATB | analog | 0 to 3.3 V | Analog test bus |
| VPA33 | supply | 3.3 V +-10% | Pass device, so the class-E stage |
| VDD33 | supply | 3.3 V +-10% | Error amplifier input stage, control circuit, bus, shifters |
| VDRV | supply | 1.8 V +-10% | Driver |
| VDD18 | supply | 1.8 V +-10% | Bias, and the logic through VLOG |
| VSS | ground | | |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: ce_core, cf_driver, cardet, erramp, passdev, bias, lograil, lvlshift, testbus |
| `spice/` | Levels above: coil and transformer models, drvnet, outnet, envmod, ctrl, arbrix_pa |
| `rtl/` | pa_ctrl sequencer in SystemVerilog |
| `model/` | Real-number model of the whole amplifier and its guide (`model/README.md`) |
| `flow/` | OpenROAD flow script of pa_ctrl, its configuration, constraints and timing script |
| `layout/` | Magic script of the drawn core, the finger merge of its extraction, its picture |
| `bench/` | ngspice testbenches, their Tcl post-processing, the measurement library and the crossing runs |
| `signoff/` | Sign-off configurations, the copies of the locked limits, the pending list |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots (script in `doc/plots/`), design review table, design notes, run records and the layout picture |
