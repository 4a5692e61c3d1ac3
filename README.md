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

## Results

RESULTS_TABLE

## Use

Two commands, from a fresh clone:

| command | what it does |
|---|---|
| `make` | builds everything (sequencer for co-simulation, synthesized sequencer netlist) and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/, then the pending list |

The project needs `signoff`, the sign-off command of this design flow, together with ngspice 45,
Icarus Verilog, Yosys (with read_slang built in) and the IHP SG13G2 kit under `$PDK_ROOT`. The last line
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
| tests/ | unit tests, planted faults, test cases |
| doc/ | design review table and design failure notes |
