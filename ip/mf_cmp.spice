* MATRIX-FLIP comparator pair with trim DACs
.subckt mf_cmp VA VB VHV VDDA VSS IBIAS TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMB0 TRIMB1 TRIMB2 TRIMB3 OUTA OUTB

* shared bias
XMB0 IBIAS IBIAS VHV VHV sg13_hv_pmos w=16u l=2u ng=4 $ four 50 nA units
XMBN NB IBIAS VHV VHV sg13_hv_pmos w=4u l=2u ng=1 $ one unit
XMND NB NB VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 $ long, strong inversion
XMBT NT IBIAS VHV VHV sg13_hv_pmos w=1.8u l=2u ng=1 $ 22 nA for the DACs
XMNT NT NT VSS VSS sg13_hv_nmos w=4.5u l=10u ng=9 $ nine DAC units

* comparators
XCA VA VHV VDDA VSS IBIAS NB NT TRIMA0 TRIMA1 TRIMA2 TRIMA3 OUTA mf_cmp_half
XCB VB VHV VDDA VSS IBIAS NB NT TRIMB0 TRIMB1 TRIMB2 TRIMB3 OUTB mf_cmp_half
.ends mf_cmp

* One common-gate comparator, OUT high while VIN is above VHV
.subckt mf_cmp_half VIN VHV VDDA VSS PB NB NT TRIM0 TRIM1 TRIM2 TRIM3 OUT

* reference side
XM2 G G VHV VHV sg13_hv_pmos w=4u l=2u ng=1 $ Pelgrom, with M1 by 1:4
XM4 G NB VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 $ 50 nA, low gm/ID

* Input side. The well of M1 sits on VHV rather than VIN, because a well on VIN
* couples the whole terminal swing into G and holds the next turn-on back.
XM1 X G VIN VHV sg13_hv_pmos w=16u l=2u ng=4 $ Pelgrom and gm at 200 nA
XM3 X NB VSS VSS sg13_hv_nmos w=6u l=10u ng=2 $ four M4 units
XMK X X VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 $ weak clamp above M5 threshold

* gain stage and positive feedback
XM5 Y X VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small load on X
XM6 Y PB VHV VHV sg13_hv_pmos w=3u l=0.5u ng=1 $ about 480 nA, turns off in about 50 ns with the drawn Y
XMF X Y F VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ switch only
XMFL F NB VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 $ 50 nA, sets hysteresis

* output inverter
XMOP OUT Y VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, low threshold
XMON OUT Y VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ minimum

* Trim DAC. Each bit steers its sink either to G directly or through the P mirror
* into G, so code 8 is zero trim with the fixed unit XMSX, and a higher code
* takes current from M2 and raises the trip point.
XMS0 T0 NT VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 $ 1 unit, 2.5 nA
XMS1 T1 NT VSS VSS sg13_hv_nmos w=1u l=10u ng=2 $ 2 units
XMS2 T2 NT VSS VSS sg13_hv_nmos w=2u l=10u ng=4 $ 4 units
XMS3 T3 NT VSS VSS sg13_hv_nmos w=4u l=10u ng=8 $ 8 units
XMSX G NT VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 $ fixed unit

* bit switches
XMWP0 P TRIM0 T0 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWP1 P TRIM1 T1 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWP2 P TRIM2 T2 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWP3 P TRIM3 T3 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWN0 G TRIMN0 T0 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWN1 G TRIMN1 T1 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWN2 G TRIMN2 T2 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only
XMWN3 G TRIMN3 T3 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ switch only

* trim mirror into G
XMP P P VHV VHV sg13_hv_pmos w=1u l=4u ng=1 $ 1:1, matched pair
XMC G P VHV VHV sg13_hv_pmos w=1u l=4u ng=1 $ 1:1, matched pair

* trim bit inverters
XMI0P TRIMN0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMI0N TRIMN0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMI1P TRIMN1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMI1N TRIMN1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMI2P TRIMN2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMI2N TRIMN2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMI3P TRIMN3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMI3N TRIMN3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends mf_cmp_half
