* MATRIX-FLIP active rectifier with armed flip latches and idle restart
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

* arming blank, AD falls once A has been high for the blank
XBKA AD A VDDA VSS mf_rect_blank
XBKB BD B VDDA VSS mf_rect_blank

* enable and clear
XEN ENN RSTN FLIP_EN OVN VDDA VSS mf_rect_nand3
XIR RSTNN RSTN VDDA VSS mf_rect_inv
XCLN CLRN DONE RSTNN VDDA VSS mf_rect_nor2
XCL CLR CLRN VDDA VSS mf_rect_inv

* Latch A. The set gate's arming input drives the PMOS next to VDDA, because on the
* comparator side the stack node kept VDDA from the last conduction and, shared onto SETA
* when the latch armed, set the latch at a turn-on edge.
XSAA SETARMA AD ENN VDDA VSS mf_rect_nor2
XARA ARMA CLR ENN ARMAB VDDA VSS mf_rect_nor3
XARAB ARMAB SETARMA ARMA VDDA VSS mf_rect_nor2
XSA SETA ARMAB A ENN VDDA VSS mf_rect_nor3
XQA QA CLR QAB VDDA VSS mf_rect_nor2
XQAB QAB SETA QA VDDA VSS mf_rect_nor2
XRQA REQA QAB VDDA VSS mf_rect_inv

* latch B
XSAB SETARMB BD ENN VDDA VSS mf_rect_nor2
XARB ARMB CLR ENN ARMBB VDDA VSS mf_rect_nor3
XARBB ARMBB SETARMB ARMB VDDA VSS mf_rect_nor2
XSB SETB ARMBB B ENN VDDA VSS mf_rect_nor3
XQB QB CLR QBB VDDA VSS mf_rect_nor2
XQBB QBB SETB QB VDDA VSS mf_rect_nor2
XRQB REQB QBB VDDA VSS mf_rect_inv

* either latch holds both pass devices off
XBL RUNL QA QB VDDA VSS mf_rect_nor2
XBLI STOPL RUNL VDDA VSS mf_rect_inv

* Up-shift of RUNL to VHV. The pull-downs are LV devices under HV cascodes held at
* VDDA, so an input edge dumps its charge into XL or XR and not into LSN or RUN. With
* plain HV pull-downs and long keepers the released node dipped below VSS and put VHV
* plus the dip across XMLS3.
XMLS1 XL RUNL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds XL near VSS under the cascode current
XMLS2 XR STOPL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as XMLS1
XMLS5 LSN VDDA XL VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ overpowers XMLS3 with 1.08 V on its gate at 3.2 V VHV
XMLS6 RUN VDDA XR VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ same as XMLS5
XMLS3 LSN RUN VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, little gate charge into LSN
XMLS4 RUN LSN VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, little gate charge into RUN

* idle timer: which terminal is higher
XMHAP HAN VA VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ long, low crowbar near 0.6 V
XMHAN HAN VA VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ long, low crowbar near 0.6 V
XMHBP HBN VB VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ long, low crowbar near 0.6 V
XMHBN HBN VB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ long, low crowbar near 0.6 V
XIHA HIGHA HAN VDDA VSS mf_rect_inv
XIHB HIGHB HBN VDDA VSS mf_rect_inv

* idle timer: count while enabled, with no request, no comparator on and no forcing
XIDLE IDLE ENN REQA REQB VDDA VSS mf_rect_nor3
XQUIET QUIET FORCE A B VDDA VSS mf_rect_nor3
XTRS TRST IDLE QUIET VDDA VSS mf_rect_nand2
XTIME TEXPN TRST VDDA VSS mf_rect_timer_idle

* The side is latched when the timer fires, because forcing one terminal up lifts the
* other through Cp for about 100 ns, until the cross-coupled pull-down catches it.
XSFA SETFA TEXPN HAN HIGHB VDDA VSS mf_rect_nor3
XSFB SETFB TEXPN HBN HIGHA VDDA VSS mf_rect_nor3
XFA FA RSTF FAB VDDA VSS mf_rect_nor2
XFAB FAB SETFA FA VDDA VSS mf_rect_nor2
XFB FB RSTF FBB VDDA VSS mf_rect_nor2
XFBB FBB SETFB FB VDDA VSS mf_rect_nor2
XFN FORCEN FA FB VDDA VSS mf_rect_nor2
XF FORCE FORCEN VDDA VSS mf_rect_inv

* Forcing ends after about 1 us, at the first comparator turn-on, at a request,
* or when the timer is disabled.
XPTIME PEXPN FORCEN VDDA VSS mf_rect_timer_force
XPEXP PEXP PEXPN VDDA VSS mf_rect_inv
XSTOPF STOPFN PEXP A B VDDA VSS mf_rect_nor3
XRSTF RSTF IDLE STOPFN VDDA VSS mf_rect_nand2

* up-shifts of FA and FB to VHV, cascoded as for RUNL
XMFA1 XFAL FA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds XFAL near VSS under the cascode current
XMFA2 XFAR FAB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as XMFA1
XMFA5 FAN VDDA XFAL VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ overpowers XMFA3 with 1.08 V on its gate at 3.2 V VHV
XMFA6 FAH VDDA XFAR VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ same as XMFA5
XMFA3 FAN FAH VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, little gate charge into FAN
XMFA4 FAH FAN VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, little gate charge into FAH
XMFB1 XFBL FB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds XFBL near VSS under the cascode current
XMFB2 XFBR FBB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as XMFB1
XMFB5 FBN VDDA XFBL VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ overpowers XMFB3 with 1.08 V on its gate at 3.2 V VHV
XMFB6 FBH VDDA XFBR VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ same as XMFB5
XMFB3 FBN FBH VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, little gate charge into FBN
XMFB4 FBH FBN VHV VHV sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum, little gate charge into FBH

* Pass gate drivers. A pass device is on while its comparator or the idle timer
* asks for it and RUN is high, so a set latch overrides the timer.
XMGA1 GUA OUTA VHV VHV sg13_hv_pmos w=2u l=0.5u ng=1 $ pass gate in 10 ns through XMGA5
XMGA5 GPA FAH GUA VHV sg13_hv_pmos w=2u l=0.5u ng=1 $ pass gate in 10 ns through XMGA1
XMGA2 GPA RUN VHV VHV sg13_hv_pmos w=1u l=0.5u ng=1 $ pass gate in 10 ns
XMGA3 GPA OUTA GSA VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns
XMGA6 GPA FAH GSA VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns
XMGB1 GUB OUTB VHV VHV sg13_hv_pmos w=2u l=0.5u ng=1 $ pass gate in 10 ns through XMGB5
XMGB5 GPB FBH GUB VHV sg13_hv_pmos w=2u l=0.5u ng=1 $ pass gate in 10 ns through XMGB1
XMGB2 GPB RUN VHV VHV sg13_hv_pmos w=1u l=0.5u ng=1 $ pass gate in 10 ns
XMGB3 GPB OUTB GSB VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns
XMGB6 GPB FBH GSB VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pass gate in 10 ns

* The pull-downs are enabled from RUNL through LV devices under HV cascodes held at VDDA.
* An HV device gated by RUN kicked the floating GSA or GSB below VSS at each latch set,
* which put VHV plus the dip across XMGA3 or XMGB3.
XMGA4 XGA RUNL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate in 10 ns
XMGA7 GSA VDDA XGA VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ pass gate in 10 ns with 1.08 V on its gate
XMGB4 XGB RUNL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate in 10 ns
XMGB7 GSB VDDA XGB VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ pass gate in 10 ns with 1.08 V on its gate

* over-voltage detector, OVN low and OV high above 3.0 V
XOVD VRECT VDDA VSS IBIAS OV OVN mf_rect_ovd

* wire loads, 2 fF on each local logic net
CLAN AN VSS 2f
CLBN BN VSS 2f
CLA A VSS 2f
CLB B VSS 2f
CLAD AD VSS 2f
CLBD BD VSS 2f
CLENN ENN VSS 2f
CLRSTNN RSTNN VSS 2f
CLCLRN CLRN VSS 2f
CLCLR CLR VSS 2f
CLSETARMA SETARMA VSS 2f
CLARMA ARMA VSS 2f
CLARMAB ARMAB VSS 2f
CLSETA SETA VSS 2f
CLQA QA VSS 2f
CLQAB QAB VSS 2f
CLSETARMB SETARMB VSS 2f
CLARMB ARMB VSS 2f
CLARMBB ARMBB VSS 2f
CLSETB SETB VSS 2f
CLQB QB VSS 2f
CLQBB QBB VSS 2f
CLRUNL RUNL VSS 2f
CLSTOPL STOPL VSS 2f
CLHAN HAN VSS 2f
CLHBN HBN VSS 2f
CLHIGHA HIGHA VSS 2f
CLHIGHB HIGHB VSS 2f
CLIDLE IDLE VSS 2f
CLQUIET QUIET VSS 2f
CLTRST TRST VSS 2f
CLTEXPN TEXPN VSS 2f
CLSETFA SETFA VSS 2f
CLSETFB SETFB VSS 2f
CLFA FA VSS 2f
CLFAB FAB VSS 2f
CLFB FB VSS 2f
CLFBB FBB VSS 2f
CLFORCEN FORCEN VSS 2f
CLFORCE FORCE VSS 2f
CLPEXPN PEXPN VSS 2f
CLPEXP PEXP VSS 2f
CLSTOPFN STOPFN VSS 2f
CLRSTF RSTF VSS 2f

* wire loads, longer routes
CWGA GPA VSS 5f
CWGB GPB VSS 5f
CWRA REQA VSS 10f
CWRB REQB VSS 10f
CWRN RUN VSS 5f
CWFA FAH VSS 5f
CWFB FBH VSS 5f
.ends mf_rect

.subckt mf_rect_inv Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_inv

* Y falls once A has been high for the blank. The weak NMOS discharges CB in
* about 40 ns at typ, and the PMOS recharges it within a few ns when A falls.
.subckt mf_rect_blank Y A VDD VSS
XMP N A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ recharge within 3 ns
XMN N A VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ sets the blank with CB
XCB N VSS cap_cmim w=23.1u l=23.1u $ 800 fF, a 340 ns blank with XMN, past the extracted comparator's 250 ns settling
XMP2 M N VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 $ long, low crowbar on the slow ramp
XMN2 M N VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ long, low crowbar on the slow ramp
XI Y M VDD VSS mf_rect_inv
.ends mf_rect_blank

* YN falls about 20 us after RST falls. The weak PMOS charges CT only while
* the timer runs, so it draws no static current.
.subckt mf_rect_timer_idle YN RST VDD VSS
XMP T RST VDD VDD sg13_lv_pmos w=0.15u l=120u ng=1 $ about 40 nA, sets 20 us with CT
XMN T RST VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ clears CT within 10 ns
XCT T VSS cap_cmim w=36.5u l=36.5u $ 2 pF, sets 20 us with XMP
XMP2 YN T VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ long, low crowbar on the slow ramp
XMN2 YN T VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ long, low crowbar on the slow ramp
.ends mf_rect_timer_idle

* YN falls about 1 us after RST falls. The channel of XMP draws its charge partly from T
* when RST falls and kicks T below VSS, and the clear kicks it above VDD. XMP is kept
* short against a large CT, because with 120 um on 50 fF these kicks put 1.7 V across
* XMP, XMP2 and XMN2 at 1.32 V.
.subckt mf_rect_timer_force YN RST VDD VSS
XMP T RST VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 $ about 100 nA, sets 1 us with CT
XMN T RST VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 $ clears CT within 10 ns
XCT T VSS cap_cmim w=11.6u l=11.6u $ 200 fF, sets 1 us with XMP
XMP2 YN T VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ long, low crowbar on the slow ramp
XMN2 YN T VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ long, low crowbar on the slow ramp
.ends mf_rect_timer_force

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

.subckt mf_rect_nand2 Y A B VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 $ 0.2 um against leakage
XMN1 Y A N1 VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
XMN2 N1 B VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 $ 0.2 um against leakage
.ends mf_rect_nand2

.subckt mf_rect_ovd VRECT VDDA VSS IBIAS OV OVN

* sense, three diode drops above the 50 nA sink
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
.ends mf_rect_ovd
