* mf_lsdrv: 1.2 V to VHV level shifter and switch-line driver
.subckt mf_lsdrv IN VDDD VHV VSS OUT OUTB

* input inverter
XMI1 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one shifter gate
XMI2 INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* cross-coupled shifter
XMN1 A IN VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ overpowers XMP1 with 1.08 V on its gate at 3.3 V VHV
XMN2 B INB VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ same as XMN1
XMP1 A B VHV VHV sg13_hv_pmos w=0.5u l=1u ng=1 $ weak on purpose, loses the fight quickly
XMP2 B A VHV VHV sg13_hv_pmos w=0.5u l=1u ng=1 $ same as XMP1

* Both outputs are taken from B, which falls fast and rises slowly, so a line
* opens ahead of the next one closing and the gap gains break-before-make.
XMD1 OUTB B VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ LB load is small PMOS and bootstrap gates
XMD2 OUTB B VHV VHV sg13_hv_pmos w=3u l=0.5u ng=1 $ twice XMD1
XMD3 OUT OUTB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ L7 load, 130 um of switch gates, in 3 ns
XMD4 OUT OUTB VHV VHV sg13_hv_pmos w=4u l=0.5u ng=1 $ twice XMD3

.ends mf_lsdrv
