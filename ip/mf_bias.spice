* mf_bias: beta-multiplier current reference with current-sensing start-up
.subckt mf_bias VDDA VSS IBIAS1 IBIAS2

* Core, about 100 nA a branch, I = n VT ln(4) / R. At 25 nA/um the units sit in weak
* inversion, gm/ID about 30 even at L = 2 um (sizing/tables/lv_nmos.csv, lv_pmos.csv).
XM1 N1 N1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=2 $ 2 x 4 um units, 7 % mirror sigma
XM2 N2X N1 NR VSS sg13_lv_nmos w=2u l=4u ng=1 m=8 $ K = 4 against XM1
XM3 N2X N2X VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=2 $ long for equal branch currents
XM4 N1 N2X VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 m=2 $ matches XM3

* rppd rather than rhigh because its positive tempco halves the PTAT drift of the current
* (0 to 70 C about +30 % against +57 %). The length is set for 200 nA at IBIAS1 at typ, and
* includes the systematic DIBL gain of the output mirrors.
XR1 NR VSS VSS rppd w=0.5u l=1330u b=0 $ about 700 kOhm

* Outputs, 200 nA and 50 nA, cascodes biased from VDDA
XMO1 C1 N1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=4 $ 4 units, 200 nA
XMC1 IBIAS1 VDDA C1 VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ rated length, drain sees VHV; wide for low VGS
XMO2 C2 N1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1 $ 1 unit, 50 nA
XMC2 IBIAS2 VDDA C2 VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ same density as XMC1

* Start-up: the XMU stack holds KICK up while the core is at zero current, and XMS then
* pulls the PMOS gates down. Once the core runs, N1 lifts and XMK sinks more than the stack
* can source, so KICK sits near VSS and the branch carries only the stack's few nA.
XMU1 U1 N1 VDDA VDDA sg13_hv_pmos w=0.3u l=50u ng=1 $ four long HV devices in series hold the leak to a few nA
XMU2 U2 N1 U1 VDDA sg13_hv_pmos w=0.3u l=50u ng=1 $ same as XMU1
XMU3 U3 N1 U2 VDDA sg13_hv_pmos w=0.3u l=50u ng=1 $ same as XMU1
XMU4 KICK N1 U3 VDDA sg13_hv_pmos w=0.3u l=50u ng=1 $ same as XMU1
XMK KICK N1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=2 $ core mirror, 100 nA of pull-down against the stack
XMS N2X KICK VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ pulls N2X low within a few us

.ends
