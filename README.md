# MATRIX-FLIP

MATRIX-FLIP is a fully integrated flipping-capacitor rectifier for the piezoelectric receiver of a
deep-tissue implant, on IHP SG13G2. At each zero crossing of the transducer current it flips the
transducer voltage through four on-chip MIM capacitors instead of an inductor, so the current charges
the storage node rather than recharging the transducer's own 80 pF. From an 80 pF transducer at
110 kHz (2 V peak to peak open circuit) it must deliver at least 35 uW into 680 pF // 125 kOhm.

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
4 units each at SPEED = 1 and 6 at SPEED = 0, with an empty unit between phases. It drives eleven switch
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

The figures below come from `signoff run signoff/matrix_flip.toml` in the clean-clone CI run of
commit 1fe8495, which has this revision's circuits and benches. Every bench that holds mf_cmp simulates its extracted layout;
every other block is its schematic. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C,
passives wcs) and fast_hot (ff, 1.32 V, 70 C, passives bcs). A row marked *pending* is not met and
stands in signoff/pending with its reason. "Stops" means that ngspice stopped with a time step too
small, so the run gave no figure.

| Row of the specification | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Output power, 110 kHz, fast speed (pout_110k, pout_110k_typ) | at least 35 uW | 36.9 uW | 36.8 uW | 36.6 uW | met |
| Output power, 80 kHz, slow speed (pout_80k) | at least 24 uW | 25.7 uW | 25.7 uW | 24.9 uW | met |
| Flipping efficiency Vr/VRECT at DONE, 110 kHz (eta_flip, eta_flip_typ) | at least 0.62 (0.70 at typ) | 0.735 | 0.738 | 0.732 | met |
| Effective flip efficiency, 110 kHz (printed) | | 0.612 | 0.599 | 0.621 | |
| Comparator offset sigma, 30 samples at typ, extracted (offset_sigma) | at most 4 mV | 2.25 mV | | | met |
| Trim reach, shorter side (trim_span) | at least 16 mV | 19.9 mV | 17.3 mV | 24.1 mV | met |
| Flip start after trim, largest absolute error of four edges (flip_start) | at most 300 ns | 77.7 ns | no operating point | 128.1 ns | pending at slow_cold |
| Flip start, 20 mismatch samples at typ (flip_start_mismatch) | at most 300 ns | 46 to 129 ns | | | met |
| Reference start-up from a 10 us ramp (bias_startup) | at most 20 us | 11.4 us | 10.6 us | 11.6 us | met |
| Sequencer from VDDD (seq_power) | | 4.84 uW | | | |
| Overhead in all (goal overhead_uw) | at most 12 uW | 10.9 uW | | | met |

With trim code 8 on both comparators the whole circuit flips twice a cycle at every corner, with
VRECT moving 0.47 to 0.63 % a cycle at 110 kHz and 0.21 to 0.45 % at 80 kHz. The meter's known answer
(1 uA more from VHV in the last cycle) reads 0.967 to 0.975 of its expected value.

A whole-circuit run costs 14 to 17 min of CPU (cpu_s of 822 to 1,011 s in the runs above), against
the target of 8 min. Each run is a probe flip, three cycles and, at 110 kHz, a metered cycle. The
clean-clone CI of commit 1fe8495 took 40 min of wall time and 217 min of CPU on 8 cores, over its
budgets of 30 and 120 min (the run before these changes took 65 and 415 min). The block benches with
long ramps (cmp_trim, cmp_offset, flip_trim, seq_power, idle_restart) now cost a third to a tenth of
what they did, and the attempts on the whole-circuit runs are in doc/failures.rst.

The project's own rows, from the same run:

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| settled_110k, settled_80k: VRECT change a cycle | at most 1 % | 0.47 %, 0.25 % | 0.51 %, 0.21 % | 0.63 %, 0.45 % |
| flips_110k, flips_80k | two a cycle | 2, 2 | 2, 2 | 2, 2 |
| meter_known_answer | 0.95 to 1.05 | 0.975 | 0.973 | 0.967 |
| restart_110k, restart_terminal (fcr_restart, typ only) | first flip within 40 us, terminals within 3.3 V | 24.8 us, 2.49 V | | |
| eta_ideal (array_ideal), phase table with ideal switches | 0.705 to 0.711 | 0.7077 | 0.7077 | 0.7077 |
| array_settle (array_phase), worst node error at the end of its on-time | at most 1 % | 0.42 % | 0.44 % | 0.45 % |
| ovd_trip (ovd_sweep), over-voltage trip of the diode stack | 2.9 to 3.1 V | 2.96 V | 3.05 V | stops |
| ovd_hysteresis | 50 to 150 mV | 86 mV | 37 mV | stops |
| load-open rows (fcr_open, ss, 0 C, VDDA 1.32 V) | trip, hold and resume | | no trip: VRECT reached 3.12 V | |

The block rows of the latch (rect_blank, idle_restart, flipen_drop), the device-stress rows
(boot_switch, rect_soa), the reference's own rows (bias_start_slow, bias_start_zero) and the comparator
cell on its own (signoff/mf_cmp.toml: DRC clean, LVS match, trim span extracted) are met in the same run
unless signoff/pending lists them.

## Use

Two commands, from a fresh clone:

| command | what it does |
|---|---|
| `make` | builds everything (sequencer for co-simulation, synthesized sequencer netlist, the comparator's GDS) and runs the whole circuit at 110 kHz at the typical corner, printing its figures with each row met or missed |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make step-check`, `make speed-ends`, `make restart-starts`, `make pulses` | whole-circuit cases too long for CI; each writes its table into doc/records/ |
| `make seq-capture` | the request swept across the clock gate's capture window on the synthesized sequencer at transistor level (doc/seq_capture.rst) |

The project needs `signoff`, the sign-off command of this design flow, together with ngspice 45,
Icarus Verilog, Yosys (with read_slang built in), KLayout, Magic, netgen and the IHP SG13G2 kit under
`$PDK_ROOT`; gdstk and pytest come from PyPI. The last line
of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure
is on the pending list (signoff/pending), which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and mf_top.spice, which wires them |
| rtl/, tb/ | the sequencer in SystemVerilog and its testbench |
| benches/ | ngspice testbenches and the command benches |
| sizing/ | the gm/ID and delay sweep and its generated tables |
| flow/ | the synthesis script and the netlist conversion for the sequencer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the gdstk script that draws mf_cmp |
| tests/ | unit tests, planted faults, test cases |
| doc/ | design review table, design failure notes, recorded runs and the layout plot |
