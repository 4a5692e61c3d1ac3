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

All figures come from the schematic (no layout is extracted yet), simulated by `signoff run
signoff/matrix_flip.toml` in the CI run of commit 13cb730, whose circuits and benches this revision keeps, and are the worst over the corners unless a corner is
named. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff,
1.32 V, 70 C, passives bcs). A row in *pending* is not met and stands in signoff/pending with its reason.

| Row of the specification | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Output power, 110 kHz, fast speed (pout_110k) | at least 35 uW | 40.6 uW | run stops | 26.4 uW | met at typ (pout_110k_typ), pending elsewhere |
| Output power, 80 kHz, slow speed (pout_80k) | at least 24 uW | run stops | 27.9 uW | 15.3 uW | pending |
| Flipping efficiency Vr/VRECT, 110 kHz (eta_flip) | at least 0.62 | 0.738 | run stops | 0.739 | pending (no value at slow_cold) |
| Flipping efficiency at typ (stretch) | at least 0.70 | 0.738 | | | met |
| Comparator offset sigma, 30 samples (offset_sigma) | at most 4 mV | 1.56 mV | | | met |
| Trim reach, shorter side (trim_span) | at least 16 mV | 19.6 mV | 17.0 mV | 23.9 mV | met |
| Flip start after trim (flip_start) | at most 300 ns | 130 ns | 233 ns | 180 ns | met |
| Flip start, 20 mismatch samples at typ (flip_start_mismatch) | at most 300 ns | -22 to 208 ns | | | met |
| Reference start-up from a 10 us ramp (bias_startup) | at most 20 us | 8.0 us | 10.5 us | 7.8 us | met |
| Overhead from VDDA and VHV, 110 kHz (overhead_analog) | | 5.8 uW | | | |
| Sequencer from VDDD (seq_power) | | 4.35 uW | | | |
| Overhead in all (goal overhead_uw) | at most 12 uW | 10.1 uW | | | met |
| Model output power and MOPIR | | | | | pending, model not built |
| Sequencer testbench, reset test, slack and routing | | | | | pending, not built |

The project's own rows: the phase table gives 0.708 with ideal switches (array_ideal, 0.7077 at every
corner), and the array settles within 0.46 % at the end of every on-time through the real level
shifters (array_phase, row array_settle). "Run stops" means that ngspice stopped with a time step too
small on a comparator's turn-on edge, so the run gave no figure. At fast_hot the whole circuit loses
VRECT, which is a design fault still open (the design review, finding D4).

Vr/VRECT is taken when DONE rises at the end of the flip, so it includes the charge that the transducer
current adds during the 875 ns of the flip. The array alone, stepped through the same phases from a
standing current zero, gives 0.70 (array_phase).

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
