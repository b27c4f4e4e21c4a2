# Arbrix real-number model

`arbrix_pa.sv` models the whole amplifier in the baseband-equivalent form that a radio simulation
uses. The carrier at RFIN and RFOUT is given by its amplitude and phase, the supplies and ENV are
plain `real` voltages, and the sequencer is the real `rtl/pa_ctrl.sv`, instantiated unchanged.
The analog side is integrated at a fixed step of 0.1 ns. You compile it with Icarus:

```
iverilog -g2012 -o run.vvp your_bench.sv model/arbrix_pa.sv rtl/pa_ctrl.sv
vvp -n run.vvp +params=FILE
```

The module stops with `$fatal` when `+params` is missing or its file cannot be read.

## Ports

| Port | Direction | Unit | Function |
|---|---|---|---|
| rfin_amp | input real | V peak | RFIN carrier amplitude at the pin |
| rfin_phase | input real | degrees | RFIN carrier phase |
| rfout_amp | output real | V peak | RFOUT carrier amplitude across the 50 ohm load |
| rfout_phase | output real | degrees | RFOUT carrier phase |
| env | input real | V | Envelope, full scale 0.8 V |
| ibias | input real | A | Reference current, 10 uA nominal |
| en, test, sel, clk, rst_n | input logic | | Pins of the sequencer |
| atb | output real | V | Analog test bus |
| vpa33, vdd33, vdrv, vdd18, vss | input real | V | Supplies |

## Parameter file

The file holds four keys in exactly this order, then the table. A `#` starts a comment, on a line
of its own or after the values.

```
env_full_v   0.8
loop_fn_hz   2.2e7
loop_zeta    0.75
points       12
# vdde_v  amplitude_v  phase_deg  vg_v
0.000  0.0021  12.3  0.95
0.160  0.21   -3.1   1.10
...
```

| Key or column | Meaning |
|---|---|
| env_full_v | ENV at full scale, V |
| loop_fn_hz | Natural frequency of the envelope loop (VDDE against 2 x ENV), Hz |
| loop_zeta | Damping of the envelope loop |
| points | Number of table rows, at least 2 |
| vdde_v | Stage supply, rising from row to row |
| amplitude_v | RFOUT amplitude with the drive on, V peak |
| phase_deg | RFOUT phase against RFIN with the drive on |
| vg_v | Cascode gate |

The model refuses a key out of order, a line that does not parse, a row count that differs from
`points`, fewer than 2 points and a VDDE column that does not rise. Columns are interpolated
linearly in VDDE and held at the table ends. `tests/cases/model_linear.txt` is a plain linear
amplifier of no process corner, which the logic testbenches use.

## Behaviour

| Part | Model |
|---|---|
| Supplies | Below 1.5 V on VDD18 the sequencer is held in reset and every enable is low. The modulator and the control circuit also need VDD33 and VPA33 above 2.5 V, the driver VDRV above 1.2 V, and every block needs en_bias with IBIAS of at least 5 uA. |
| Carrier detector | `carrier` rises 7 ns after rfin_amp exceeds 80 mV and falls 9 ns after it drops below, as an inertial delay |
| Envelope loop | With en_mod, VDDE follows 2 x min(ENV, env_full_v) through d2v/dt2 = wn^2 (target - v) - 2 zeta wn dv/dt. Without it, VDDE decays to 0 with a 30 ns time constant. |
| Cascode gate | vg_v(VDDE) with en_ctrl, else parked on VDDE |
| Output | amplitude_v(VDDE) and rfin_phase + phase_deg(VDDE) while `drive` is high and RFIN is above the trip. With the drive gated the switch gate is clamped, and the output is taken as zero. |
| Test bus | VDDE with atb_vdde, vg with atb_vg, else 0 V (the tester's 10 Mohm pulls the open bus down) |

The detector delays, trip and supply levels are module parameters. The defaults follow the
whole-circuit modes testbench (7.03 ns to start and 8.85 ns after a loss at ss_cold) and the
detector's trip of 62 to 95 mV over the corners.

Testbenches read these nets by hierarchy: `vdde`, `vg`, `carrier`, `drive`, `dummy`, `en_bias`,
`en_mod`, `en_ctrl`, `en_drv`, `atb_vdde`, `atb_vg` and `ready`.

Note that the model leaves out the load exchange on VDDE. A VDDE step at carrier start, at test
exit or after a carrier loss, the ENV clamp level of the transistors (0.82 to 0.95 V) and the
feedthrough in test mode are found only in the whole-circuit testbenches.

## Testbenches and records

| Command | What it runs |
|---|---|
| `tclsh bench/ctrl_bench.tcl FOLDER` | Sequencer testbench around the model, prints `failures = N` |
| `tclsh bench/ctrl_reset.tcl FOLDER` | Reset test of pa_ctrl in RTL and after synthesis onto sky130_fd_sc_hd, prints `unknown_outputs = N` |
| `make evm` | OFDM error vector of the model, kept in `doc/model_evm.txt`; set `EVM_PARAMS=FILE` for another parameter file |
