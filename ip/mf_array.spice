* mf_array: flying capacitor array and its 17 switches

* Bootstrapped transmission gate for nodes that settle mid-rail. While the switch is
* closed the gate G rides about 0.85 VHV above node A, and the PMOS well follows the
* higher terminal through the selectors or is tied to A.
.subckt mf_array_boot A B ON ONB VHV VSS wn=30u ng=6 cw=16.3u
XMN A G B VSS sg13_hv_nmos w={wn} l=0.6u ng={ng} $ set per instance
XMP A ONB B WELL sg13_hv_pmos w=2u l=0.5u ng=1 $ small, the NMOS carries the current up to VRECT

* well selectors and tie
XMS1 WELL B A WELL sg13_hv_pmos w=4u l=0.5u ng=1 $ tracks a terminal moving 0.5 V in 20 ns
XMS2 WELL A B WELL sg13_hv_pmos w=4u l=0.5u ng=1 $ same as XMS1
XMT WELL G A VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ well charge only

* The falling PMOS gate drags the small well down through its gate-to-bulk
* capacitance, so the well gets a capacitor to VSS about ten times that coupling.
XCW WELL VSS cap_cmim w=4.5u l=4.5u

* bootstrap capacitor
XCB TOP BOT cap_cmim w={cw} l={cw}
CBOT BOT VSS {cw*cw*7.5e-6} $ MIM bottom-plate parasitic (0.5 %), estimated wire load
XM1 TOP G VHV TOP sg13_hv_pmos w=2u l=0.5u ng=1 $ refills the capacitor within one open phase
XM3 BOT G A VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ lifts the bottom plate in a few ns

* G draws its charge from XCB through XM4 as the switch closes. BOT must be held at VSS
* until XM3 conducts, or it is dragged below VSS and X and BOT take VHV plus the undershoot.
* LATE is a delayed copy of ONB, so XM2L lets go of BOT once G is up and grabs it only
* after G has come down. Any longer overlap with XM3 drains node A.
XM2 BOT ONB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ weak, so G keeps up with BOT as the switch opens
XM2L BOT LATE VSS VSS sg13_hv_nmos w=8u l=0.6u ng=1 $ holds BOT within 0.1 V while G charges
XM10 LATE ON VHV VHV sg13_hv_pmos w=0.3u l=2u ng=1 $ slow rise, XM2L waits for G to fall
XM11 LATE ON VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ lets go of BOT about 1 ns after XM3 conducts
XCL LATE VSS cap_cmim w=3.6u l=3.6u $ 19 fF, sets both delays and swamps the ON edge on LATE

* gate path
XM4 G X TOP TOP sg13_hv_pmos w=1u l=0.5u ng=1 $ charges G in about 3 ns
XM5 X ON VHV VHV sg13_hv_pmos w=0.5u l=0.5u ng=1 $ logic node, minimum
XM6 X ON BOT VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic node, minimum
XM7 X G BOT VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ weak, it fights XM5 until G has fallen

* G reaches A + VHV, so its pull-down is cascoded. Y sits at VHV while the switch is
* closed, which keeps XM8 within A of its gate, and falls slower than G as it opens.
XM8 G VHV Y VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ empties G well inside the 25 ns gap
XM9 Y ONB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ weak, so Y never runs 3.3 V ahead of G
XM12 Y ONB VHV VHV sg13_hv_pmos w=0.5u l=0.5u ng=1 $ holds Y at VHV while closed
.ends mf_array_boot


.subckt mf_array VA VB VHV VSS L0 L0B L1 L1B L2 L2B L3 L3B L4 L4B L5 L5B L6 L6B L7 L7B L8 L8B L9 L9B L10 L10B

* flying capacitors, 2.40 pF units
XC1 P1 M1 cap_cmim w=39.95u l=39.95u m=100
XC2 P2 M2 cap_cmim w=39.95u l=39.95u m=100
XC3 P3 VSS cap_cmim w=39.95u l=39.95u m=200
XC4 P4 M4 cap_cmim w=39.95u l=39.95u m=200

* MIM bottom plates to substrate (0.5 %), estimated wire load
CM1 M1 VSS 1.2p
CM2 M2 VSS 1.2p
CM4 M4 VSS 2.4p

* switch nodes, estimated wire load
CWA VA VSS 100f
CWB VB VSS 100f
CW1 P1 VSS 50f
CW2 P2 VSS 50f
CW3 P3 VSS 50f
CW4 P4 VSS 50f

* Widths give 5 tau inside the on-time at slow_cold and VRECT = 1.8 V, from the
* on-resistance there and 1.9 fF/um of gate at L = 0.6 um (sizing/tables/hv_nmos.csv).
* Switches whose node settles at VSS or at the u level (below VRECT/4) are NMOS
* alone, because a PMOS there never reaches its threshold.

* terminals to ground
XS0 VA L0 VSS VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ Cp discharge in phase 4, 100 ohm
XS1 VB L1 VSS VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ in every stack loop, 100 ohm

* terminals to the stack top
XS2 P4 VA L2 L2B VHV VSS mf_array_boot wn=60u ng=12 cw=23u $ whole stack current, 150 ohm mid-rail
XS3 P4 VB L3 L3B VHV VSS mf_array_boot wn=60u ng=12 cw=23u $ mirror of XS2
XS4 P2 VA L4 L4B VHV VSS mf_array_boot wn=30u ng=6 cw=16.3u $ C2 branch only
XS5 P2 VB L5 L5B VHV VSS mf_array_boot wn=30u ng=6 cw=16.3u $ mirror of XS4

* bottom plates to ground
XS6 M1 L6 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4 $ C1 only
XS7A M2 L7 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4 $ C2 only
XS7B M4 L7 VSS VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ C4, twice C2

* stack links at the u level
XS7C P1 L7 P4 VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ C1 into the parallel stack
XS7D P3 L7 P4 VSS sg13_hv_nmos w=50u l=0.6u ng=10 $ C3 into the parallel stack, twice C1
XS8A P1 L8 P3 VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ C1 top to the S2 midpoint
XS8B M4 L8 P3 VSS sg13_hv_nmos w=40u l=0.6u ng=8 $ C4 bottom to the S2 midpoint
XS9 M2 L9 P3 VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ C2 bottom in S3 and S2
XS10A M1 L10 P3 VSS sg13_hv_nmos w=30u l=0.6u ng=6 $ C1 bottom in S3

* stack links at the 2u level
XS10B P2 P1 L10 L10B VHV VSS mf_array_boot wn=30u ng=6 cw=16.3u $ C2 top in S3
XS10C M4 P1 L10 L10B VHV VSS mf_array_boot wn=60u ng=12 cw=23u $ whole stack current in S3

.ends mf_array
