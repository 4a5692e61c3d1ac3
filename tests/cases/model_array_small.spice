* A small array for the model's netlist reader: two flying capacitors stand for four, one
* bootstrapped switch, one plain switch split over a continuation line, and inline comments.
.subckt mf_array_boot A B ON ONB VHV VSS wn=30u ng=6 cw=10u
XMN A G B VSS sg13_hv_nmos w={wn} l=0.6u ng={ng}
XCB TOP BOT cap_cmim w={cw} l={cw}
CBOT BOT VSS {cw*cw*7.5e-6} $ bottom plate
.ends mf_array_boot

.subckt mf_array VA VB VHV VSS L0 L0B L1 L1B L2 L2B
XC1 P1 M1 cap_cmim w=10u l=20u m=3
XC2 P1 M1 cap_cmim w=10u l=20u
XC3 P3 VSS cap_cmim w=20u l=20u m=2
XC4 P3 M4 cap_cmim w=20u l=20u m=2
CM1 M1 VSS 1.5p $ bottom plate
CM2 M1 VSS 0.5p
CM4 M4 VSS 2f
XS0 VA L0 VSS VSS sg13_hv_nmos w=30u
+ l=0.6u ng=6 $ terminal to ground
XS2 P3 VA L2 L2B VHV VSS mf_array_boot wn=60u cw=20u
.ends mf_array
