# Arbrix

Arbrix is a polar-modulated class-E power amplifier for the 2.4 GHz transmitter of a SKY130 radio
chip. The radio delivers the phase-modulated carrier at RFIN and the envelope as a voltage at ENV. A
class-F driver squares the carrier and switches a cascode class-E stage, whose supply VDDE is set to
twice ENV by an amplitude modulator, so the output amplitude follows the envelope. A self-biased
control circuit holds the cascode gate one threshold above VDDE, which keeps the switch node near
VDDE at every envelope level and so holds AM-PM within 5 degrees from 10% to 100% envelope. The
technique follows "A Polar Modulated CMOS Class-E Amplifier with a Class-F Driver Stage" (Tsou,
Wuen and Wen), sections 2 to 4.

```
 RFIN ─┬─[cf_driver + drvnet coils]───── GSW ───────────┐ switch gate
       └─[cardet]─► CARRIER                             ▼
 ENV ─►[erramp]─►[passdev]── VDDE ─┬─[feed coil]─┬─[ce_core: M1 nfet_01v8 switch,
        ▲ min(ENV, 0.82 V)    │    │             │   M2 g5v0d10v5 cascode in deep n-well,
        └──── divider ◄───────┘    ▼             │   replicas, 25 pF gate bypass to VDDE]
                          VG = min(VDDE, 1.7 V) + Vth    DRAIN
                                                 └─[outnet: series C]── RFOUT 50 ohm
 IBIAS ─►[bias]─► erramp, control circuit, driver, cardet
 EN TEST SEL CLK RST_N CARRIER ─►[ctrl: pa_ctrl in Icarus, kit buffers]─► EN_DRV, DRIVE
                                          └─►[lvlshift, VDD18 detector]─► EN_MOD, EN_CTRL, DUMMY
 VDDE, VG ─►[testbus]─► ATB
```

## Results

RESULTS_TABLE

Every figure names the run that made it: the testbench, the corner, and the view (schematic means
transistor-level schematics with junction areas and estimated wire loads, no layout). Figures not
yet met, and every part of the specification not built yet, are listed in `signoff/pending`, which
CI prints.

## Using it

Two commands set up a fresh machine and run Arbrix:

| Command | What it does |
|---|---|
| `make func` | Builds the netlists and the logic, then runs the typical whole-circuit testbench (func at tt) |
| `make test` | Builds everything and runs the measurement tests (`tests/all.tcl`); `.ci/run` calls it |

`.ci/run` installs the Debian packages it uses, builds from source, runs the tests, then runs
`signoff run signoff/arbrix.toml` whole and prints `signoff/pending` and the total time.

### Tools

The project needs the machine's EDA tools, which no package registry serves: ngspice 45 with XSPICE
and d_cosim, Icarus Verilog with its ngspice `ivlng` bridge, xschem, and the SKY130 kit under
`PDK_ROOT` (`sky130A`). Sign-off is done by `signoff`, the project's sign-off command. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 0 dBm from 50 ohm | Phase-modulated carrier, 2.40 to 2.48 GHz |
| RFOUT | output | 50 ohm | Output |
| ENV | input | 0.08 to 0.8 V | Envelope, VDDE = 2 x ENV, clamped at 0.82 V |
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
| VDD18 | supply | 1.8 V +-10% | Bias and logic |
| VSS | ground | | |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: ce_core, cf_driver, erramp, passdev, bias, lvlshift, testbus |
| `spice/` | Levels above: coil model, drvnet, outnet, envmod, ctrl, arbrix_pa |
| `rtl/` | pa_ctrl sequencer in SystemVerilog |
| `bench/` | ngspice testbenches, their Tcl post-processing and the measurement library |
| `signoff/` | Sign-off configuration, the copy of the locked limits, the pending list |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review table and design notes |
