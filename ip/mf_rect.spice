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

* Tie each well to VRECT while its pass device is on, because both selectors
* are off within a threshold of VRECT and the well would float.
XMWA3 NWA GPA VRECT NWA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ well charge only
XMWB3 NWB GPB VRECT NWB sg13_hv_pmos w=0.5u l=0.5u ng=1 $ well charge only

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

* Arming goes through a slow inverter, so a latch arms only after its output
* has been high for about 10 ns. The set gate then cannot fire on the turn-on
* edge, even when the simulator overshoots A while the comparator switches.
XIA2 AD A VDDA VSS mf_rect_slow
XIB2 BD B VDDA VSS mf_rect_slow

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

* Every latch node carries 60 fF or more. With only the few fF of its gates, a
* long simulator step across a comparator edge can leave a latch in the wrong
* state and set it on the turn-on edge.
XLSA SETA VDDA VSS mf_rect_load
XLSB SETB VDDA VSS mf_rect_load
XLARA ARMA VDDA VSS mf_rect_load
XLARAB ARMAB VDDA VSS mf_rect_load
XLARB ARMB VDDA VSS mf_rect_load
XLARBB ARMBB VDDA VSS mf_rect_load
XLQA QA VDDA VSS mf_rect_load
XLQAB QAB VDDA VSS mf_rect_load
XLQB QB VDDA VSS mf_rect_load
XLQBB QBB VDDA VSS mf_rect_load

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
.ends mf_rect

.subckt mf_rect_inv Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_inv

.subckt mf_rect_load N VDD VSS
XMN VSS N VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ gate cap, high state
XMP VDD N VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ gate cap, low state
.ends mf_rect_load

.subckt mf_rect_slow Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 $ weak, sets the arming delay
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ weak, sets the arming delay
XMC VSS Y VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ gate as 50 fF load
.ends mf_rect_slow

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
