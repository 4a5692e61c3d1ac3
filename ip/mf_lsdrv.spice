* mf_lsdrv: 1.2 V to VHV level shifter and switch-line driver
.subckt mf_lsdrv IN VDDD VHV VSS OUT OUTB

* input inverter
XMI1 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one LV pull-down gate
XMI2 INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* The pull-downs are LV devices under HV cascodes held at VDDD. A fast input edge
* then dumps its channel charge into X1 or X2 and not into A or B, which would dip
* below VSS and put VHV plus the dip across XMP1 and XMP2.
XMN1 X1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds X1 near VSS under the cascode current
XMN2 X2 INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as XMN1
XMC1 A VDDD X1 VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ overpowers XMP1 with 1.08 V on its gate at 3.3 V VHV
XMC2 B VDDD X2 VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ same as XMC1

* cross-coupled pull-ups
XMP1 A B VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, so it loses the fight quickly
XMP2 B A VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ same as XMP1

* Both outputs are taken from B, which falls fast and rises slowly, so a line
* opens ahead of the next one closing and the gap gains break-before-make.
XMD1 OUTB B VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ light on B, which the minimum XMP2 charges
XMD2 OUTB B VHV VHV sg13_hv_pmos w=2u l=0.5u ng=1 $ twice XMD1
XMD3 OUT OUTB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ L7 load, 130 um of switch gates, in 3 ns
XMD4 OUT OUTB VHV VHV sg13_hv_pmos w=4u l=0.5u ng=1 $ twice XMD3

.ends mf_lsdrv
