# MATRIX-FLIP

MATRIX-FLIP is a fully integrated flipping-capacitor rectifier for the piezoelectric receiver of a
deep-tissue implant, on IHP SG13G2. At each zero crossing of the transducer current it flips the
transducer voltage through four on-chip MIM capacitors instead of an inductor, so the current charges
the storage node rather than recharging the transducer's own 80 pF. From an 80 pF transducer at
110 kHz (2 V peak to peak open circuit) it must deliver at least 35 uW into 680 pF // 125 kOhm.

## Characteristics

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the pins, operating conditions, modes,
the trim procedure and the plots. Its characteristics table, from `signoff run
signoff/matrix_flip.toml` in the clean-clone CI run of revision 932f95b, is repeated here.
*Extracted* means the drawn comparator pair (mf_cmp) extracted and every other block as its
schematic with estimated wire loads. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives), with trim code 8 on both
comparators unless a row says otherwise.

| Characteristic | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Output power, 110 kHz, SPEED = 1, 680 pF // 125 kOhm | at least 35 uW | 36.9 uW | 36.8 uW | 36.6 uW | extracted, fcr_110k |
| VRECT, 110 kHz | | 2.149 V | 2.144 V | 2.140 V | extracted, fcr_110k |
| Output power, 80 kHz, SPEED = 0 | at least 24 uW | 25.7 uW | 25.7 uW | 24.9 uW | extracted, fcr_80k |
| VRECT, 80 kHz | | 1.791 V | 1.794 V | 1.765 V | extracted, fcr_80k |
| Flipping efficiency Vr/VRECT at DONE, 110 kHz | at least 0.62 (0.70 at typ, stretch) | 0.736 | 0.738 | 0.732 | extracted, fcr_110k |
| Effective flip efficiency, 110 kHz | | 0.612 | 0.599 | 0.621 | extracted, fcr_110k |
| Comparator input offset sigma before trim | at most 4 mV | 2.25 mV | | | extracted, 30 mismatch samples, cmp_offset |
| Trim reach, shorter side of code 8 | at least 16 mV | 19.9 mV | 17.3 mV | 24.1 mV | extracted, cmp_trim |
| Flip start after trim, worst of four edges | at most 300 ns | 77.7 ns | not met | 128.1 ns | extracted, flip_trim |
| Flip start after trim, 20 mismatch samples at typ | at most 300 ns | 46 to 128 ns | | | extracted, flip_trim |
| Overhead from VDDA and VHV, 110 kHz | | 6.07 uW | 5.20 uW | 7.61 uW | extracted, fcr_110k |
| Sequencer and its clock input from VDDD, two flips a 110 kHz period | | 4.84 uW | | | schematic, synthesized netlist on the kit's cells, seq_power |
| Overhead in all | at most 12 uW at typ | 10.9 uW | | | sum of the two above |
| Reference start-up from a 10 us VDDA ramp | at most 20 us | 11.4 us | 10.6 us | 11.6 us | schematic, bias_start |
| Output power, 110 kHz, model | within 10 % of the transistors at typ | 39.8 uW (7.8 % high) | 39.2 uW | 39.3 uW | model, model bench |
| MOPIR, 80 to 130 kHz (SPEED = 0 below 110 kHz), offset of ±3 times 4 mV | at least 4 (stretch) | 2.97 | 2.94 | 2.95 | model, model bench |
| MOPIR, 80 to 130 kHz (SPEED = 0 below 110 kHz), no offset | | 4.05 | 3.96 | 4.03 | model, model bench |
| Over-voltage trip of the diode-stack detector, slow rise | 2.9 to 3.1 V | 2.96 V | 3.05 V | no figure | schematic, ovd_sweep |
| Over-voltage hysteresis | 50 to 150 mV | 86 mV | 37 mV | no figure | schematic, ovd_sweep |
| Sequencer setup and hold slack, routed, slow and fast Liberty, 5 % derate | at least 0 ns | 4.03 ns, 0.134 ns | | | layout, seq_flow |

Three characteristics are not met, and signoff/pending lists them with their reasons: the flip
start on the slow process, and the trip and hysteresis of the over-voltage detector, which is still
the first cut's diode stack. At the code picked at typ the whole circuit starts some 110 kHz flips
more than 300 ns after their crossings at slow_cold and at ss, 70 C with 1.08 V, and no code has
been picked for a slow part because the trim edge run loses its operating point there. MOPIR is a
stretch row.

```
            VA ──┬───────────────┬────────────────┐
   transducer    │  mf_array     │  mf_rect       │ pass devices ── VRECT ── load
   80 pF + I(t)  │  C1..C4, 17   │  comparators   │
            VB ──┴─ switches ────┴─ (mf_cmp) ─────┘
                       ▲                │ REQA/REQB
                       │ L0..L10        ▼
                  mf_lsdrv x11 ◄── mf_seq (RTL, 40 MHz, gated) ◄── DONE
                       mf_bias: IBIAS to mf_cmp and mf_rect
```

## How it works

The transducer is a current source in parallel with its own 80 pF. Between flips the IP is an active
full bridge: a common-gate comparator on each terminal (mf_cmp) turns on its sg13_hv PMOS pass device
while that terminal is above VRECT, and cross-coupled NMOS hold the other terminal at ground (mf_rect).
A latch arms once its own pass device has conducted for a blank of about 300 ns, and when the current crosses
zero the comparator turns off and sets it. The set latch holds both pass devices off and requests a
flip.

The sequencer (mf_seq, synthesized SystemVerilog on sg13g2_stdcell) opens its clock gate on the
request. The first gated edge loads a start flop only, so a request that meets a clock edge can at
worst delay the flip by one unit. It then steps seven phases of 25 ns units of the 40 MHz bench clock,
4 units each at SPEED = 1 and 6 at SPEED = 0, with a gap unit between phases in which only the
lines closed on both sides stay high. It drives eleven switch
lines through level shifters (mf_lsdrv) into the array (mf_array). The array stacks its four capacitors
(C1, C2 = 240 pF, C3, C4 = 480 pF, x = 18) from ground in three ways, three in series, two in series and
all in parallel, so that the high terminal steps down through three levels to ground, both terminals
are shorted, and the low terminal steps up through the same levels. The charge taken from the
transducer on the way down is given back on the way up, and the flip ends at Vr/VRECT = 0.708 with
ideal switches. DONE clears the latch, and the clock is gated off between flips.

A beta-multiplier reference (mf_bias) with a start-up that senses its own current feeds the
comparators and the over-voltage detector, which stops new flips near 3.0 V. An idle timer in mf_rect
restarts flipping when no request has come for about 20 us with flipping enabled: it forces the pass
device of the higher terminal on for about 1 us, so that the next peak conducts and arms a latch. The
trim DACs (4 bits each, code 8 is zero trim) null each comparator's offset. The comparator pair is
drawn (layout/mf_cmp.py), and every bench that holds it simulates the extracted cell.

![mf_cmp layout](doc/mf_cmp_layout.png)

## Results

The project's own rows and the logic rows, from the same run as the table above (the clean-clone
CI run of revision 932f95b, mf_cmp extracted wherever a bench holds it):

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| settled_110k, settled_80k: VRECT change a cycle | at most 1 % | 0.47 %, 0.25 % | 0.51 %, 0.21 % | 0.63 %, 0.45 % |
| flips_110k, flips_80k | two a cycle | 2, 2 | 2, 2 | 2, 2 |
| meter_known_answer | 0.95 to 1.05 | 0.975 | 0.973 | 0.967 |
| restart_110k, restart_terminal (fcr_restart, typ only) | first flip within 40 us, terminals within 3.3 V | 24.8 us, 2.49 V | | |
| eta_ideal (array_ideal), phase table with ideal switches | 0.705 to 0.711 | 0.7077 | 0.7077 | 0.7077 |
| model_eta_ideal (model), the netlist's capacitors in the model's charge engine | 0.705 to 0.711 | 0.7079 | 0.7079 | 0.7079 |
| array_settle (array_phase), worst node error at the end of its on-time | at most 1 % | 0.42 % | 0.44 % | 0.45 % |
| seq_bench, seq_reset (seq_sim, Icarus, RTL) | no failure, no unknown output | 0, 0 | | |
| seq_route_drc (seq_flow, routed) | no violation | 0 | | |
| load-open rows (fcr_open, ss, 0 C, VDDA 1.32 V) | trip, hold and resume | | no trip, the measurements fail | |

The block rows of the latch (rect_blank, idle_restart, flipen_drop), the device-stress rows
(boot_switch, rect_soa), the reference's own rows (bias_start_slow, bias_start_zero) and the
comparator cell on its own (signoff/mf_cmp.toml: DRC clean, LVS match, trim span extracted) are met
in the same run unless signoff/pending lists them. The three planted faults of signoff/matrix_flip.toml
are caught (the trim DAC's bits swapped, C3 drawn at half size, one line of the phase table a phase
late), and so is the layout fault of signoff/mf_cmp.toml.

A whole-circuit run costs 16 to 20 min of CPU (cpu_s of 953 to 1,225 s in that run), against the
target of 8 min. Each run is a probe flip, three cycles and, at 110 kHz, a metered cycle. That CI
run took 48 min of wall time and 285 min of CPU on 8 cores, over its budgets of 30 and 120 min
(signoff/pending, run_cost). The attempts on the run cost are in doc/failures.rst.

## Use

Two commands, from a fresh clone:

| command | what it does |
|---|---|
| `make` | builds everything (sequencer for co-simulation, synthesized sequencer netlist, the sequencer's routed layout, the comparator's GDS) and runs the whole circuit at 110 kHz at the typical corner, printing its figures with each row met or missed |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make step-check`, `make speed-ends`, `make restart-starts`, `make pulses` | whole-circuit cases too long for CI; each writes its table into doc/records/ |
| `make seq-capture` | the request swept across the clock gate's capture window on the synthesized sequencer at transistor level (doc/seq_capture.rst) |
| `make seq-flow` | the sequencer through the kit's stock OpenROAD flow into build/seq_flow (part of `make`) |
| `make plots` | the datasheet's plots in doc/, from the whole circuit, every trim code, the model and the layout |

The project needs `signoff`, the sign-off command of this design flow, together with ngspice 45,
Icarus Verilog, Yosys (with read_slang built in), KLayout, Magic, netgen and the IHP SG13G2 kit under
`$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`; gdstk, numpy, matplotlib and pytest
come from PyPI. The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is on the pending list (signoff/pending), which `make test`
prints.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and mf_top.spice, which wires them |
| rtl/, tb/ | the sequencer in SystemVerilog, its self-checking testbench and its reset test |
| model/ | the Python model of errors and noise |
| benches/ | ngspice testbenches and the command benches |
| sizing/ | the gm/ID and delay sweep and its generated tables |
| flow/ | the sequencer's synthesis, netlist conversion, OpenROAD flow settings, constraints and timing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the gdstk script that draws mf_cmp |
| tests/ | unit tests, planted faults, test cases |
| doc/ | the datasheet and its plots and plot script, design review table, design failure notes and recorded runs |
