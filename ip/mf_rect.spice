* MATRIX-FLIP active rectifier with armed flip latches
.subckt mf_rect VA VB VRECT VHV VDDA VSS IBIAS OUTA OUTB DONE RSTN FLIP_EN REQA REQB

* pass devices
XMPA VRECT GPA VA NWA sg13_hv_pmos w=8u l=0.5u ng=2 $ about 1 kOhm at VSG 2.4 V
XMPB VRECT GPB VB NWB sg13_hv_pmos w=8u l=0.5u ng=2 $ about 1 kOhm at VSG 2.4 V

* well selectors
XMWA1 NWA VRECT VA NWA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ well charge only
XMWA2 NWA VA VRECT NWA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ well charge only
XMWB1 NWB VRECT VB NWB sg13_hv_pmos w=0.5u l=0.5u ng=1 $ well charge only
XMWB2 NWB VB VRECT NWB sg13_hv_pmos w=0.5u l=0.5u ng=1 $ well charge only

* cross-coupled pull-downs
XMNA VA VB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ about 600 Ohm, return path
XMNB VB VA VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ about 600 Ohm, return path

* down-shift to VDDA
XMDAP AN OUTA VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, gate on VHV
XMDAN AN OUTA VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum, gate on VHV
XMDBP BN OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, gate on VHV
XMDBN BN OUTB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum, gate on VHV
XIA A AN VDDA VSS mf_rect_inv
XIB B BN VDDA VSS mf_rect_inv

* Arming takes the twice-inverted output, so A is already high when ARM sets
* and the set gate cannot pulse on the turn-on edge.
XIA2 AD A VDDA VSS mf_rect_inv
XIB2 BD B VDDA VSS mf_rect_inv

* enable and clear
XEN ENN RSTN FLIP_EN OVN VDDA VSS mf_rect_nand3
XIR RSTNN RSTN VDDA VSS mf_rect_inv
XCLN CLRN DONE RSTNN VDDA VSS mf_rect_nor2
XCL CLR CLRN VDDA VSS mf_rect_inv

* latch A
XSAA SETARMA AD ENN VDDA VSS mf_rect_nor2
XARA ARMA CLR ENN ARMAB VDDA VSS mf_rect_nor3
XARAB ARMAB SETARMA ARMA VDDA VSS mf_rect_nor2
XSA SETA A ARMAB ENN VDDA VSS mf_rect_nor3
XQA QA CLR QAB VDDA VSS mf_rect_nor2
XQAB QAB SETA QA VDDA VSS mf_rect_nor2
XRQA REQA QAB VDDA VSS mf_rect_inv

* latch B
XSAB SETARMB BD ENN VDDA VSS mf_rect_nor2
XARB ARMB CLR ENN ARMBB VDDA VSS mf_rect_nor3
XARBB ARMBB SETARMB ARMB VDDA VSS mf_rect_nor2
XSB SETB B ARMBB ENN VDDA VSS mf_rect_nor3
XQB QB CLR QBB VDDA VSS mf_rect_nor2
XQBB QBB SETB QB VDDA VSS mf_rect_nor2
XRQB REQB QBB VDDA VSS mf_rect_inv

* either latch holds both pass devices off
XBL RUNL QA QB VDDA VSS mf_rect_nor2
XBLI STOPL RUNL VDDA VSS mf_rect_inv

* up-shift of RUNL to VHV
XMLS1 LSN RUNL VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ beats XMLS3 at 1.08 V
XMLS2 RUN STOPL VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ beats XMLS4 at 1.08 V
XMLS3 LSN RUN VHV VHV sg13_hv_pmos w=0.3u l=4u ng=1 $ long, weak keeper
XMLS4 RUN LSN VHV VHV sg13_hv_pmos w=0.3u l=4u ng=1 $ long, weak keeper

* pass gate drivers
XMGA1 GPA OUTA VHV VHV sg13_hv_pmos w=1u l=0.5u ng=1 $ pass gate in 10 ns
XMGA2 GPA RUN VHV VHV sg13_hv_pmos w=1u l=0.5u ng=1 $ pass gate in 10 ns
XMGA3 GPA OUTA GSA VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns
XMGA4 GSA RUN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns
XMGB1 GPB OUTB VHV VHV sg13_hv_pmos w=1u l=0.5u ng=1 $ pass gate in 10 ns
XMGB2 GPB RUN VHV VHV sg13_hv_pmos w=1u l=0.5u ng=1 $ pass gate in 10 ns
XMGB3 GPB OUTB GSB VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns
XMGB4 GSB RUN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns

* over-voltage sense, three diode drops above the 50 nA sink
XMV1 V1 V1 VRECT VRECT sg13_hv_pmos w=0.4u l=4u ng=1 $ sets the 3.0 V trip
XMV2 V2 V2 V1 V1 sg13_hv_pmos w=0.4u l=4u ng=1 $ sets the 3.0 V trip
XMV3 IBIAS IBIAS V2 V2 sg13_hv_pmos w=0.4u l=4u ng=1 $ sets the 3.0 V trip

* sense inverter, OVN low above the limit
XMS1 OVN IBIAS SN VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ long, low crowbar
XMS2 SN IBIAS VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ long, low crowbar
XMS4 OVN IBIAS SP VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ long, low crowbar
XMS5 SP IBIAS VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ long, low crowbar
XIOV OV OVN VDDA VSS mf_rect_inv

* Hysteresis: once tripped, a mirror of the top diode feeds part of the sink
* current, so the stack drops less and VRECT must fall further to release.
XMH1 HY V1 VRECT VRECT sg13_hv_pmos w=0.8u l=4u ng=1 $ 2:1 mirror of XMV1
XMH2 HY OV IBIAS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1 $ switch only

* wire loads
CWGA GPA VSS 5f
CWGB GPB VSS 5f
CWRA REQA VSS 10f
CWRB REQB VSS 10f
CWRN RUN VSS 5f
CWA A VSS 2f
CWB B VSS 2f
CWAD AD VSS 2f
CWBD BD VSS 2f
CWSAA SETARMA VSS 2f
CWSAB SETARMB VSS 2f
CWARA ARMA VSS 2f
CWARAB ARMAB VSS 2f
CWARB ARMB VSS 2f
CWARBB ARMBB VSS 2f
CWSA SETA VSS 2f
CWSB SETB VSS 2f
CWQA QA VSS 2f
CWQAB QAB VSS 2f
CWQB QB VSS 2f
CWQBB QBB VSS 2f
CWEN ENN VSS 2f
CWCL CLR VSS 2f
.ends mf_rect

.subckt mf_rect_inv Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_inv

.subckt mf_rect_nor2 Y A B VDD VSS
XMP1 P1 A VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
XMP2 Y B P1 VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_nor2

.subckt mf_rect_nor3 Y A B C VDD VSS
XMP1 P1 A VDD VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 $ 0.2 um against leakage
XMP2 P2 B P1 VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 $ 0.2 um against leakage
XMP3 Y C P2 VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 $ 0.2 um against leakage
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN3 Y C VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_nor3

.subckt mf_rect_nand3 Y A B C VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMP3 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN1 Y A N1 VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
XMN2 N1 B N2 VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
XMN3 N2 C VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_nand3
