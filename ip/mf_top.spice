* MATRIX-FLIP top level
.subckt mf_top VA VB VRECT VHV VDDA VDDD VSS CLK RSTN SPEED FLIP_EN
+ TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMB0 TRIMB1 TRIMB2 TRIMB3

* reference
Xbias VDDA VSS ibias_cmp ibias_rect mf_bias

* comparators and rectifier
Xcmp VA VB VHV VDDA VSS ibias_cmp TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMB0 TRIMB1 TRIMB2 TRIMB3 outa outb mf_cmp
Xrect VA VB VRECT VHV VDDA VSS ibias_rect outa outb done RSTN FLIP_EN reqa reqb mf_rect

* sequencer
Xseq CLK RSTN SPEED FLIP_EN reqa reqb done ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 VDDD VSS mf_seq

* switch drivers
* The level shifters take their low rail from VDDA, so their power is metered with the analog overhead.
Xdrv0 ctrl0 VDDA VHV VSS line0 line0b mf_lsdrv
Xdrv1 ctrl1 VDDA VHV VSS line1 line1b mf_lsdrv
Xdrv2 ctrl2 VDDA VHV VSS line2 line2b mf_lsdrv
Xdrv3 ctrl3 VDDA VHV VSS line3 line3b mf_lsdrv
Xdrv4 ctrl4 VDDA VHV VSS line4 line4b mf_lsdrv
Xdrv5 ctrl5 VDDA VHV VSS line5 line5b mf_lsdrv
Xdrv6 ctrl6 VDDA VHV VSS line6 line6b mf_lsdrv
Xdrv7 ctrl7 VDDA VHV VSS line7 line7b mf_lsdrv
Xdrv8 ctrl8 VDDA VHV VSS line8 line8b mf_lsdrv
Xdrv9 ctrl9 VDDA VHV VSS line9 line9b mf_lsdrv
Xdrv10 ctrl10 VDDA VHV VSS line10 line10b mf_lsdrv

* flipping array
Xarray VA VB VHV VSS line0 line0b line1 line1b line2 line2b line3 line3b line4 line4b line5 line5b line6 line6b line7 line7b line8 line8b line9 line9b line10 line10b mf_array

* estimated wire loads
Cw_outa outa VSS 10f
Cw_outb outb VSS 10f
Cw_reqa reqa VSS 15f
Cw_reqb reqb VSS 15f
Cw_done done VSS 15f
Cw_ctrl0 ctrl0 VSS 20f
Cw_ctrl1 ctrl1 VSS 20f
Cw_ctrl2 ctrl2 VSS 20f
Cw_ctrl3 ctrl3 VSS 20f
Cw_ctrl4 ctrl4 VSS 20f
Cw_ctrl5 ctrl5 VSS 20f
Cw_ctrl6 ctrl6 VSS 20f
Cw_ctrl7 ctrl7 VSS 20f
Cw_ctrl8 ctrl8 VSS 20f
Cw_ctrl9 ctrl9 VSS 20f
Cw_ctrl10 ctrl10 VSS 20f
Cw_line0 line0 VSS 15f
Cw_line0b line0b VSS 15f
Cw_line1 line1 VSS 15f
Cw_line1b line1b VSS 15f
Cw_line2 line2 VSS 15f
Cw_line2b line2b VSS 15f
Cw_line3 line3 VSS 15f
Cw_line3b line3b VSS 15f
Cw_line4 line4 VSS 15f
Cw_line4b line4b VSS 15f
Cw_line5 line5 VSS 15f
Cw_line5b line5b VSS 15f
Cw_line6 line6 VSS 15f
Cw_line6b line6b VSS 15f
Cw_line7 line7 VSS 15f
Cw_line7b line7b VSS 15f
Cw_line8 line8 VSS 15f
Cw_line8b line8b VSS 15f
Cw_line9 line9 VSS 15f
Cw_line9b line9b VSS 15f
Cw_line10 line10 VSS 15f
Cw_line10b line10b VSS 15f
.ends mf_top
