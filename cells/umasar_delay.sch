v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -390 20 -450 {lab=VDDA}
N 20 -360 130 -360 {lab=VDDA}
N 130 -360 130 -450 {lab=VDDA}
N 20 -260 130 -260 {lab=VDDA}
N 130 -260 130 -360 {lab=VDDA}
N 20 -330 20 -310 {lab=PR}
N 20 -310 20 -290 {lab=PR}
N 20 -230 20 -130 {lab=XR}
N 20 -130 20 -50 {lab=XR}
N 20 10 20 150 {lab=VSSA}
N 20 -20 130 -20 {lab=VSSA}
N 130 -20 130 150 {lab=VSSA}
N -20 -360 -40 -360 {lab=RB}
N -40 -360 -40 -120 {lab=RB}
N -40 -120 -40 -20 {lab=RB}
N -40 -20 -20 -20 {lab=RB}
N -100 -260 -20 -260 {lab=VBP}
N 280 -50 280 -130 {lab=XR}
N 280 10 280 150 {lab=VSSA}
N 280 -20 390 -20 {lab=VSSA}
N 390 -20 390 150 {lab=VSSA}
N 240 -20 220 -20 {lab=PD}
N 560 -100 560 -130 {lab=XR}
N 820 -100 820 -130 {lab=XR}
N 1000 -100 1000 -130 {lab=XR}
N 560 -40 560 -15 {lab=B0R}
N 560 -15 560 10 {lab=B0R}
N 820 -40 820 -20 {lab=B1R}
N 820 -20 820 10 {lab=B1R}
N 820 -20 900 -20 {lab=B1R}
N 900 -20 1000 -20 {lab=B1R}
N 1000 -20 1000 -40 {lab=B1R}
N 520 40 500 40 {lab=DLY0}
N 780 40 760 40 {lab=DLY1}
N 560 70 560 150 {lab=VSSA}
N 560 40 670 40 {lab=VSSA}
N 670 40 670 150 {lab=VSSA}
N 820 70 820 150 {lab=VSSA}
N 820 40 930 40 {lab=VSSA}
N 930 40 930 150 {lab=VSSA}
N 20 -130 280 -130 {lab=XR}
N 280 -130 400 -130 {lab=XR}
N 400 -130 560 -130 {lab=XR}
N 560 -130 820 -130 {lab=XR}
N 820 -130 1000 -130 {lab=XR}
N 1000 -130 1160 -130 {lab=XR}
N 1220 -230 1220 -450 {lab=VDDA}
N 1220 -30 1220 150 {lab=VSSA}
N 1220 -170 1220 -130 {lab=TR}
N 1220 -130 1220 -90 {lab=TR}
N 1180 -200 1160 -200 {lab=XR}
N 1160 -200 1160 -130 {lab=XR}
N 1160 -130 1160 -60 {lab=XR}
N 1160 -60 1180 -60 {lab=XR}
N 1220 -200 1330 -200 {lab=VDDA}
N 1330 -200 1330 -450 {lab=VDDA}
N 1220 -60 1330 -60 {lab=VSSA}
N 1330 -60 1330 150 {lab=VSSA}
N 20 410 20 350 {lab=VDDA}
N 20 440 130 440 {lab=VDDA}
N 130 440 130 350 {lab=VDDA}
N 20 540 130 540 {lab=VDDA}
N 130 540 130 440 {lab=VDDA}
N 20 470 20 490 {lab=PF}
N 20 490 20 510 {lab=PF}
N 20 570 20 670 {lab=XF}
N 20 670 20 750 {lab=XF}
N 20 810 20 950 {lab=VSSA}
N 20 780 130 780 {lab=VSSA}
N 130 780 130 950 {lab=VSSA}
N -20 440 -40 440 {lab=RD}
N -40 440 -40 680 {lab=RD}
N -40 680 -40 780 {lab=RD}
N -40 780 -20 780 {lab=RD}
N -100 540 -20 540 {lab=VBP}
N 280 750 280 670 {lab=XF}
N 280 810 280 950 {lab=VSSA}
N 280 780 390 780 {lab=VSSA}
N 390 780 390 950 {lab=VSSA}
N 240 780 220 780 {lab=PD}
N 560 700 560 670 {lab=XF}
N 820 700 820 670 {lab=XF}
N 1000 700 1000 670 {lab=XF}
N 560 760 560 785 {lab=B0F}
N 560 785 560 810 {lab=B0F}
N 820 760 820 780 {lab=B1F}
N 820 780 820 810 {lab=B1F}
N 820 780 900 780 {lab=B1F}
N 900 780 1000 780 {lab=B1F}
N 1000 780 1000 760 {lab=B1F}
N 520 840 500 840 {lab=DLY0}
N 780 840 760 840 {lab=DLY1}
N 560 870 560 950 {lab=VSSA}
N 560 840 670 840 {lab=VSSA}
N 670 840 670 950 {lab=VSSA}
N 820 870 820 950 {lab=VSSA}
N 820 840 930 840 {lab=VSSA}
N 930 840 930 950 {lab=VSSA}
N 20 670 280 670 {lab=XF}
N 280 670 400 670 {lab=XF}
N 400 670 560 670 {lab=XF}
N 560 670 820 670 {lab=XF}
N 820 670 1000 670 {lab=XF}
N 1000 670 1160 670 {lab=XF}
N 1220 570 1220 350 {lab=VDDA}
N 1220 770 1220 950 {lab=VSSA}
N 1220 630 1220 670 {lab=TF}
N 1220 670 1220 710 {lab=TF}
N 1180 600 1160 600 {lab=XF}
N 1160 600 1160 670 {lab=XF}
N 1160 670 1160 740 {lab=XF}
N 1160 740 1180 740 {lab=XF}
N 1220 600 1330 600 {lab=VDDA}
N 1330 600 1330 350 {lab=VDDA}
N 1220 740 1330 740 {lab=VSSA}
N 1330 740 1330 950 {lab=VSSA}
N -380 -220 -380 -450 {lab=VDDA}
N -380 -20 -380 150 {lab=VSSA}
N -380 -160 -380 -120 {lab=RB}
N -380 -120 -380 -80 {lab=RB}
N -420 -190 -440 -190 {lab=RDY}
N -440 -190 -440 -120 {lab=RDY}
N -440 -120 -440 -50 {lab=RDY}
N -440 -50 -420 -50 {lab=RDY}
N -380 -190 -270 -190 {lab=VDDA}
N -270 -190 -270 -450 {lab=VDDA}
N -380 -50 -270 -50 {lab=VSSA}
N -270 -50 -270 150 {lab=VSSA}
N -700 -120 -440 -120 {lab=RDY}
N -380 -120 -250 -120 {lab=RB}
N -250 -120 -150 -120 {lab=RB}
N -150 -120 -40 -120 {lab=RB}
N -230 550 -230 350 {lab=VDDA}
N -230 750 -230 950 {lab=VSSA}
N -230 610 -230 650 {lab=RD}
N -230 650 -230 690 {lab=RD}
N -270 580 -290 580 {lab=RB}
N -290 580 -290 650 {lab=RB}
N -290 650 -290 720 {lab=RB}
N -290 720 -270 720 {lab=RB}
N -230 580 -120 580 {lab=VDDA}
N -120 580 -120 350 {lab=VDDA}
N -230 720 -120 720 {lab=VSSA}
N -120 720 -120 950 {lab=VSSA}
N -250 -120 -250 300 {lab=RB}
N -250 300 -290 300 {lab=RB}
N -290 300 -290 580 {lab=RB}
N -230 650 -130 650 {lab=RD}
N -130 650 -130 680 {lab=RD}
N -130 680 -100 680 {lab=RD}
N -100 680 -40 680 {lab=RD}
N -950 600 -950 250 {lab=VBP}
N -950 250 -500 250 {lab=VBP}
N -500 250 -100 250 {lab=VBP}
N -100 -260 -100 250 {lab=VBP}
N -100 250 -100 540 {lab=VBP}
N -1080 850 -1000 850 {lab=IBDLY}
N -1000 850 -920 850 {lab=IBDLY}
N -1000 850 -1000 800 {lab=IBDLY}
N -1000 800 -1120 800 {lab=IBDLY}
N -1120 800 -1120 820 {lab=IBDLY}
N -1460 700 -1330 700 {lab=IBDLY}
N -1330 700 -1120 700 {lab=IBDLY}
N -1120 700 -1120 800 {lab=IBDLY}
N -1330 820 -1330 700 {lab=IBDLY}
N -1120 880 -1120 950 {lab=VSSA}
N -880 880 -880 950 {lab=VSSA}
N -1330 880 -1330 950 {lab=VSSA}
N -1120 850 -1230 850 {lab=VSSA}
N -1230 850 -1230 950 {lab=VSSA}
N -880 850 -770 850 {lab=VSSA}
N -770 850 -770 950 {lab=VSSA}
N -1330 850 -1230 850 {lab=VSSA}
N -1370 850 -1390 850 {lab=PD}
N -880 820 -880 700 {lab=VBP}
N -880 700 -880 660 {lab=VBP}
N -880 660 -880 630 {lab=VBP}
N -920 600 -950 600 {lab=VBP}
N -950 600 -950 660 {lab=VBP}
N -950 660 -880 660 {lab=VBP}
N -880 570 -880 350 {lab=VDDA}
N -880 600 -770 600 {lab=VDDA}
N -770 600 -770 350 {lab=VDDA}
N -880 700 -650 700 {lab=VBP}
N -650 700 -430 700 {lab=VBP}
N -650 550 -650 700 {lab=VBP}
N -650 490 -650 350 {lab=VDDA}
N -430 630 -430 700 {lab=VBP}
N -430 570 -430 350 {lab=VDDA}
N -430 600 -320 600 {lab=VDDA}
N -320 600 -320 350 {lab=VDDA}
N -1780 550 -1780 350 {lab=VDDA}
N -1780 750 -1780 950 {lab=VSSA}
N -1780 610 -1780 650 {lab=PDB}
N -1780 650 -1780 690 {lab=PDB}
N -1820 580 -1840 580 {lab=PD}
N -1840 580 -1840 650 {lab=PD}
N -1840 650 -1840 720 {lab=PD}
N -1840 720 -1820 720 {lab=PD}
N -1780 580 -1670 580 {lab=VDDA}
N -1670 580 -1670 350 {lab=VDDA}
N -1780 720 -1670 720 {lab=VSSA}
N -1670 720 -1670 950 {lab=VSSA}
N -1950 650 -1840 650 {lab=PD}
N -1780 650 -1640 650 {lab=PDB}
N -1640 650 -1640 1000 {lab=PDB}
N -1640 1000 -500 1000 {lab=PDB}
N -500 1000 0 1000 {lab=PDB}
N 0 1000 1540 1000 {lab=PDB}
N 1540 1000 2040 1000 {lab=PDB}
N -500 1000 -500 600 {lab=PDB}
N -500 600 -470 600 {lab=PDB}
N 1620 -230 1620 -450 {lab=VDDA}
N 1860 -230 1860 -450 {lab=VDDA}
N 1620 50 1620 150 {lab=VSSA}
N 1620 -200 1730 -200 {lab=VDDA}
N 1730 -200 1730 -450 {lab=VDDA}
N 1860 -200 1970 -200 {lab=VDDA}
N 1970 -200 1970 -450 {lab=VDDA}
N 1620 -70 1730 -70 {lab=VSSA}
N 1730 -70 1730 20 {lab=VSSA}
N 1730 20 1730 150 {lab=VSSA}
N 1620 20 1730 20 {lab=VSSA}
N 1220 -130 1450 -130 {lab=TR}
N 1450 -130 1560 -130 {lab=TR}
N 1580 -200 1560 -200 {lab=TR}
N 1560 -200 1560 -130 {lab=TR}
N 1560 -130 1560 -70 {lab=TR}
N 1560 -70 1580 -70 {lab=TR}
N 1620 -170 1620 -130 {lab=Q}
N 1620 -130 1620 -100 {lab=Q}
N 1620 -130 1720 -130 {lab=Q}
N 1720 -130 1800 -130 {lab=Q}
N 1800 -130 1860 -130 {lab=Q}
N 1860 -170 1860 -130 {lab=Q}
N 1620 -40 1620 -25 {lab=NQ}
N 1620 -25 1620 -10 {lab=NQ}
N 1620 570 1620 350 {lab=VDDA}
N 1620 600 1730 600 {lab=VDDA}
N 1730 600 1730 350 {lab=VDDA}
N 1860 570 1860 350 {lab=VDDA}
N 1860 600 1970 600 {lab=VDDA}
N 1970 600 1970 350 {lab=VDDA}
N 2100 570 2100 350 {lab=VDDA}
N 2100 600 2210 600 {lab=VDDA}
N 2210 600 2210 350 {lab=VDDA}
N 1620 940 1620 950 {lab=VSSA}
N 1620 730 1730 730 {lab=VSSA}
N 1730 730 1730 820 {lab=VSSA}
N 1730 820 1730 910 {lab=VSSA}
N 1730 910 1730 950 {lab=VSSA}
N 1620 820 1730 820 {lab=VSSA}
N 1620 910 1730 910 {lab=VSSA}
N 1220 670 1450 670 {lab=TF}
N 1450 670 1560 670 {lab=TF}
N 1580 600 1560 600 {lab=TF}
N 1560 600 1560 670 {lab=TF}
N 1560 670 1560 730 {lab=TF}
N 1560 730 1580 730 {lab=TF}
N 1620 630 1620 670 {lab=QB}
N 1620 670 1620 700 {lab=QB}
N 1620 670 1720 670 {lab=QB}
N 1720 670 1760 670 {lab=QB}
N 1760 670 1860 670 {lab=QB}
N 1860 670 2100 670 {lab=QB}
N 2100 670 2360 670 {lab=QB}
N 1860 630 1860 670 {lab=QB}
N 2100 630 2100 670 {lab=QB}
N 1620 760 1620 775 {lab=NQB1}
N 1620 775 1620 790 {lab=NQB1}
N 1620 850 1620 865 {lab=NQB2}
N 1620 865 1620 880 {lab=NQB2}
N 1760 670 1760 200 {lab=QB}
N 1760 200 1760 -200 {lab=QB}
N 1760 -200 1820 -200 {lab=QB}
N 1760 200 1540 200 {lab=QB}
N 1540 200 1540 20 {lab=QB}
N 1540 20 1580 20 {lab=QB}
N 1800 -130 1800 250 {lab=Q}
N 1800 250 1800 600 {lab=Q}
N 1800 600 1820 600 {lab=Q}
N 1800 250 1520 250 {lab=Q}
N 1520 250 1520 820 {lab=Q}
N 1520 820 1580 820 {lab=Q}
N 1540 1000 1540 910 {lab=PDB}
N 1540 910 1580 910 {lab=PDB}
N 2040 1000 2040 600 {lab=PDB}
N 2040 600 2060 600 {lab=PDB}
N 2420 570 2420 350 {lab=VDDA}
N 2420 770 2420 950 {lab=VSSA}
N 2420 630 2420 670 {lab=STB}
N 2420 670 2420 710 {lab=STB}
N 2380 600 2360 600 {lab=QB}
N 2360 600 2360 670 {lab=QB}
N 2360 670 2360 740 {lab=QB}
N 2360 740 2380 740 {lab=QB}
N 2420 600 2530 600 {lab=VDDA}
N 2530 600 2530 350 {lab=VDDA}
N 2420 740 2530 740 {lab=VSSA}
N 2530 740 2530 950 {lab=VSSA}
N 2420 670 2600 670 {lab=STB}
N -700 -450 -380 -450 {lab=VDDA}
N -380 -450 -270 -450 {lab=VDDA}
N -270 -450 20 -450 {lab=VDDA}
N 20 -450 130 -450 {lab=VDDA}
N 130 -450 1220 -450 {lab=VDDA}
N 1220 -450 1330 -450 {lab=VDDA}
N 1330 -450 1620 -450 {lab=VDDA}
N 1620 -450 1730 -450 {lab=VDDA}
N 1730 -450 1860 -450 {lab=VDDA}
N 1860 -450 1970 -450 {lab=VDDA}
N -700 150 -380 150 {lab=VSSA}
N -380 150 -270 150 {lab=VSSA}
N -270 150 20 150 {lab=VSSA}
N 20 150 130 150 {lab=VSSA}
N 130 150 280 150 {lab=VSSA}
N 280 150 390 150 {lab=VSSA}
N 390 150 560 150 {lab=VSSA}
N 560 150 670 150 {lab=VSSA}
N 670 150 820 150 {lab=VSSA}
N 820 150 930 150 {lab=VSSA}
N 930 150 1220 150 {lab=VSSA}
N 1220 150 1330 150 {lab=VSSA}
N 1330 150 1620 150 {lab=VSSA}
N 1620 150 1730 150 {lab=VSSA}
N -1950 350 -1780 350 {lab=VDDA}
N -1780 350 -1670 350 {lab=VDDA}
N -1670 350 -880 350 {lab=VDDA}
N -880 350 -770 350 {lab=VDDA}
N -770 350 -650 350 {lab=VDDA}
N -650 350 -430 350 {lab=VDDA}
N -430 350 -320 350 {lab=VDDA}
N -320 350 -230 350 {lab=VDDA}
N -230 350 -120 350 {lab=VDDA}
N -120 350 20 350 {lab=VDDA}
N 20 350 130 350 {lab=VDDA}
N 130 350 1220 350 {lab=VDDA}
N 1220 350 1330 350 {lab=VDDA}
N 1330 350 1620 350 {lab=VDDA}
N 1620 350 1730 350 {lab=VDDA}
N 1730 350 1860 350 {lab=VDDA}
N 1860 350 1970 350 {lab=VDDA}
N 1970 350 2100 350 {lab=VDDA}
N 2100 350 2210 350 {lab=VDDA}
N 2210 350 2420 350 {lab=VDDA}
N 2420 350 2530 350 {lab=VDDA}
N -1950 950 -1780 950 {lab=VSSA}
N -1780 950 -1670 950 {lab=VSSA}
N -1670 950 -1330 950 {lab=VSSA}
N -1330 950 -1230 950 {lab=VSSA}
N -1230 950 -1120 950 {lab=VSSA}
N -1120 950 -880 950 {lab=VSSA}
N -880 950 -770 950 {lab=VSSA}
N -770 950 -230 950 {lab=VSSA}
N -230 950 -120 950 {lab=VSSA}
N -120 950 20 950 {lab=VSSA}
N 20 950 130 950 {lab=VSSA}
N 130 950 280 950 {lab=VSSA}
N 280 950 390 950 {lab=VSSA}
N 390 950 560 950 {lab=VSSA}
N 560 950 670 950 {lab=VSSA}
N 670 950 820 950 {lab=VSSA}
N 820 950 930 950 {lab=VSSA}
N 930 950 1220 950 {lab=VSSA}
N 1220 950 1330 950 {lab=VSSA}
N 1330 950 1620 950 {lab=VSSA}
N 1620 950 1730 950 {lab=VSSA}
N 1730 950 2420 950 {lab=VSSA}
N 2420 950 2530 950 {lab=VSSA}
C {devices/ipin.sym} -700 -120 0 0 {name=p1 lab=RDY}
C {devices/opin.sym} 2600 670 0 0 {name=p2 lab=STB}
C {devices/ipin.sym} -700 60 0 0 {name=p3 lab=DLY1}
C {devices/ipin.sym} -700 100 0 0 {name=p4 lab=DLY0}
C {devices/iopin.sym} -1460 700 0 1 {name=p5 lab=IBDLY}
C {devices/ipin.sym} -1950 650 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} -700 -450 0 1 {name=p7 lab=VDDA}
C {devices/iopin.sym} -700 150 0 1 {name=p8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -1100 850 0 1 {name=MN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 850 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -900 600 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 520 2 1 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 -190 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -250 580 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -250 720 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MPR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPR2 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MNR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -20 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -70 0 0 {name=CR2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -70 0 0 {name=CR3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -70 0 0 {name=CR4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 40 0 0 {name=MNR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MNR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MNR5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPF1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MPF2 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNF1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 730 0 0 {name=CF2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 730 0 0 {name=CF3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 730 0 0 {name=CF4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 840 0 0 {name=MNF3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=MNF4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPF3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=MNF5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -200 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -70 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 600 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 730 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 910 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MP9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 740 0 0 {name=MN10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1800 580 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1800 720 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -450 600 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1350 850 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l1 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 500 40 0 0 {name=l2 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 760 40 0 0 {name=l3 sig_type=std_logic lab=DLY1}
C {devices/lab_wire.sym} 400 -130 0 0 {name=l4 sig_type=std_logic lab=XR}
C {devices/lab_wire.sym} 20 -310 0 0 {name=l5 sig_type=std_logic lab=PR}
C {devices/lab_wire.sym} 560 -15 0 0 {name=l6 sig_type=std_logic lab=B0R}
C {devices/lab_wire.sym} 900 -20 0 0 {name=l7 sig_type=std_logic lab=B1R}
C {devices/lab_pin.sym} 220 780 0 0 {name=l8 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 500 840 0 0 {name=l9 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 760 840 0 0 {name=l10 sig_type=std_logic lab=DLY1}
C {devices/lab_wire.sym} 400 670 0 0 {name=l11 sig_type=std_logic lab=XF}
C {devices/lab_wire.sym} 20 490 0 0 {name=l12 sig_type=std_logic lab=PF}
C {devices/lab_wire.sym} 560 785 0 0 {name=l13 sig_type=std_logic lab=B0F}
C {devices/lab_wire.sym} 900 780 0 0 {name=l14 sig_type=std_logic lab=B1F}
C {devices/lab_pin.sym} -1390 850 0 0 {name=l15 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -1950 350 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1950 950 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -500 250 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} -150 -120 0 0 {name=l19 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} -100 680 0 0 {name=l20 sig_type=std_logic lab=RD}
C {devices/lab_wire.sym} 0 1000 0 0 {name=l21 sig_type=std_logic lab=PDB}
C {devices/lab_wire.sym} 1720 -130 0 0 {name=l22 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 1720 670 0 0 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 1620 -25 0 0 {name=l24 sig_type=std_logic lab=NQ}
C {devices/lab_wire.sym} 1620 775 0 0 {name=l25 sig_type=std_logic lab=NQB1}
C {devices/lab_wire.sym} 1620 865 0 0 {name=l26 sig_type=std_logic lab=NQB2}
C {devices/lab_wire.sym} 1450 -130 0 0 {name=l27 sig_type=std_logic lab=TR}
C {devices/lab_wire.sym} 1450 670 0 0 {name=l28 sig_type=std_logic lab=TF}
T {rising-edge ramp, runs while rdy is high} 0 -510 0 0 0.2 0.2 {}
T {supply-side switch,
no charge dump} 145 -390 0 0 0.2 0.2 {}
T {4x source} 145 -285 0 0 0.2 0.2 {}
T {reset, each
ramp starts from
a full reset} 140 40 0 0 0.2 0.2 {}
T {parked low in
power-down} 290 30 0 0 0.2 0.2 {}
T {unit, dly0} 520 -175 0 0 0.2 0.2 {}
T {two units, dly1} 780 -175 0 0 0.2 0.2 {}
T {second unit of dly1} 960 -175 0 0 0.2 0.2 {}
T {bottom-plate
switch, dly0 unit} 570 75 0 0 0.2 0.2 {}
T {bottom-plate switch for
the two dly1 units,
twice mnr3} 940 60 0 0 0.2 0.2 {}
T {threshold inverter,
drives the latch input} 1210 -300 0 1 0.2 0.2 {}
T {minimum nmos of
the threshold
inverter} 1210 20 0 1 0.2 0.2 {}
T {falling-edge ramp, runs while rdy is low} 0 285 0 0 0.2 0.2 {}
T {supply-side switch,
no charge dump} 145 410 0 0 0.2 0.2 {}
T {4x source} 145 515 0 0 0.2 0.2 {}
T {reset, each
ramp starts from
a full reset} 140 840 0 0 0.2 0.2 {}
T {parked low in
power-down} 290 830 0 0 0.2 0.2 {}
T {unit, dly0} 520 625 0 0 0.2 0.2 {}
T {two units, dly1} 780 625 0 0 0.2 0.2 {}
T {second unit of dly1} 960 625 0 0 0.2 0.2 {}
T {bottom-plate
switch, dly0 unit} 570 875 0 0 0.2 0.2 {}
T {bottom-plate switch for
the two dly1 units,
twice mnf3} 940 860 0 0 0.2 0.2 {}
T {threshold inverter,
drives the latch input} 1210 500 0 1 0.2 0.2 {}
T {minimum nmos of
the threshold
inverter} 1210 820 0 1 0.2 0.2 {}
T {input buffer} -640 -510 0 0 0.2 0.2 {}
T {input inverter, near minimum
to keep the rdy load small} -460 -240 0 1 0.2 0.2 {}
T {half the pmos width} -460 -30 0 1 0.2 0.2 {}
T {second inverter, matches mp2} -245 770 0 1 0.2 0.2 {}
T {half the pmos width} -245 820 0 1 0.2 0.2 {}
T {bias mirrors} -1450 400 0 0 0.2 0.2 {}
T {diode for the 1 ua
from umasar_bias} -1300 720 0 0 0.2 0.2 {}
T {1:1 into the
pmos diode} -860 740 0 0 0.2 0.2 {}
T {pmos diode, the unit
of the 4x ramp sources} -965 545 0 1 0.2 0.2 {}
T {holds vbp against
the ramp drains} -640 390 0 0 0.2 0.2 {}
T {pmos sources off} -420 640 0 0 0.2 0.2 {}
T {nmos mirror off} -1400 875 0 1 0.2 0.2 {}
T {power-down} -1950 400 0 0 0.2 0.2 {}
T {pd inverter,
static only} -1790 420 0 1 0.2 0.2 {}
T {half the pmos width,
static only} -1790 790 0 1 0.2 0.2 {}
T {set-reset latch, pd forces stb low} 1460 -510 0 0 0.2 0.2 {}
T {latch nand of tr and qb,
twice minimum, drives
only gates in the cell} 1610 -330 0 1 0.2 0.2 {}
T {matches mp4} 1980 -215 0 0 0.2 0.2 {}
T {series pair,
matches mp4} 1810 -90 0 0 0.2 0.2 {}
T {matches mn5} 1810 10 0 0 0.2 0.2 {}
T {nand of tf, q and pdb,
matches mp4} 1510 470 0 1 0.2 0.2 {}
T {matches
mp6} 1975 555 0 0 0.2 0.2 {}
T {matches mp6} 2220 555 0 0 0.2 0.2 {}
T {stack of three, widened
to 1 um for its series
resistance} 1740 705 0 0 0.2 0.2 {}
T {matches mn7} 1740 810 0 0 0.2 0.2 {}
T {matches mn7} 1740 895 0 0 0.2 0.2 {}
T {drives 60 ff} 2540 580 0 0 0.2 0.2 {}
T {half the pmos width} 2540 740 0 0 0.2 0.2 {}
