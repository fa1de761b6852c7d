* Tramp OTA, two-stage Miller with resistive-sense CMFB

.subckt tramp_ota VDD VSS IB INP INN OUTP OUTN XP XN SENSEP SENSEN

* bias input
* The diode's mismatch to the tail sets most of a core's gm error, and so the I/Q phase difference.
* Two 4/1 um fingers at 20 uA double its area at the same current density.
xbias_diode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, 2 units of every NMOS mirror, 10 uA in each 4 um finger

* input pair and tail
* The tail's source node follows the summing node. At ss_cold with the source 0.1 V below VDD/2
* the tail sits at 0.071 V, under its 0.104 V saturation voltage, and carries 149 uA at code 14.
* At VDD/2 it keeps 0.142 V and 187 uA (ac bench, extracted core).
xtail TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96 $ 22 units, 220 uA, 4 um fingers for headroom with the input common mode low
xinp XP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=47.2 ps=57.0 $ gm/ID 16, 1.67 mS, 20 um2 for offset
xinn XN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=47.2 ps=57.0 $ lvt leaves the tail 0.14 V at ss_cold

* first-stage loads, all of them under CMFB control
xloadp XP CMCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=4 ad=3.19 as=3.99 pd=26.3 ps=33.0 $ 5.5 x the CMFB diode, 0.1 mA, gm 0.74 mS
xloadn XN CMCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=4 ad=3.19 as=3.99 pd=26.3 ps=33.0

* start-up clamp
* With the outputs near ground the CMFB turns every load off, and the trim DAC's current
* could then hold X at VDD. The clamp pulls X down until the sensed common mode rises.
xstart_pullup START VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.4 uA
xstart_detect START CMSENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds START near ground in operation
xstartp XP START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in operation
xstartn XN START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xdrivep OUTP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=9.86 pd=71.0 ps=81.5 $ 0.4 mA, gm 2.6 mS, lvt keeps X near 1 V at ss_cold
xdriven OUTN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=9.86 pd=71.0 ps=81.5
xsinkp OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=25.52 pd=171.6 ps=188.76 $ 40 units, 0.4 mA, drawn as two rows of 20 fingers
xsinkn OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=25.52 pd=171.6 ps=188.76

* common-mode sense and mid-supply reference
* Each 100 um resistor is drawn as five 20 um pieces in series, side by side in one array,
* so that the four of them match and the array is no taller than the first stage.
xsensep_0 SENSEP SENSEP_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 94 kohm, light next to the ladders
xsensep_1 SENSEP_1 SENSEP_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensep_2 SENSEP_2 SENSEP_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensep_3 SENSEP_3 SENSEP_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensep_4 SENSEP_4 CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensen_0 SENSEN SENSEN_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensen_1 SENSEN_1 SENSEN_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensen_2 SENSEN_2 SENSEN_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensen_3 SENSEN_3 SENSEN_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xsensen_4 SENSEN_4 CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrefhi_0 VDD REFHI_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ VDD/2 from two equal resistors, 9.6 uA
xrefhi_1 REFHI_1 REFHI_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrefhi_2 REFHI_2 REFHI_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrefhi_3 REFHI_3 REFHI_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xrefhi_4 REFHI_4 CMREF VSS sky130_fd_pr__res_high_po w=0.35 l=20
xreflo_0 CMREF REFLO_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xreflo_1 REFLO_1 REFLO_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xreflo_2 REFLO_2 REFLO_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xreflo_3 REFLO_3 REFLO_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xreflo_4 REFLO_4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* CMFB error amplifier
* Degeneration between split tails sets the common-mode loop gain without a DC drop,
* so that the loop at the smallest bank setting crosses near 30 MHz.
xcmtail_sense CMSOURCE IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, 20 uA
xcmtail_ref CMREFSOURCE IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcmdegen CMSOURCE CMREFSOURCE VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ 9 kohm
xcmsense CMCTRL CMSENSE CMSOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 0.19 mS before degeneration
xcmref CMDUMP CMREF CMREFSOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmdiode CMCTRL CMCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, pole near 100 MHz
xcmdump CMDUMP CMDUMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the sense side

.ends tramp_ota
