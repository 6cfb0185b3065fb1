v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 4000 1120 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 5600 920 0 1 {name=p2 lab=TOP}
C {devices/ipin.sym} 40 560 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 600 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 6800 360 0 0 {name=p5 lab=GLOW}
C {devices/iopin.sym} 5600 1160 0 1 {name=p6 lab=VCMB}
C {devices/iopin.sym} 40 -900 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} 40 1300 0 0 {name=p8 lab=VSSA}
N 380 -730 380 520 {lab=PDB}
N 340 -760 300 -760 {lab=PD}
N 300 -760 300 600 {lab=PD}
N 380 -790 380 -900 {lab=VDDA}
N 380 -760 470 -760 {lab=VDDA}
N 380 730 380 520 {lab=PDB}
N 340 760 300 760 {lab=PD}
N 300 760 300 600 {lab=PD}
N 380 790 380 1300 {lab=VSSA}
N 380 760 470 760 {lab=VSSA}
N 640 -730 640 -360 {lab=SB}
N 600 -760 560 -760 {lab=CLK}
N 560 -760 560 560 {lab=CLK}
N 640 -790 640 -900 {lab=VDDA}
N 640 -760 730 -760 {lab=VDDA}
N 760 730 760 -360 {lab=SB}
N 720 760 680 760 {lab=CLK}
N 680 760 680 560 {lab=CLK}
N 760 760 850 760 {lab=VSSA}
N 720 1000 620 1000 {lab=PDB}
N 620 1000 620 520 {lab=PDB}
N 760 1030 760 1300 {lab=VSSA}
N 760 1000 850 1000 {lab=VSSA}
N 900 -730 900 -360 {lab=SB}
N 860 -760 820 -760 {lab=PDB}
N 820 -760 820 520 {lab=PDB}
N 900 -790 900 -900 {lab=VDDA}
N 900 -760 990 -760 {lab=VDDA}
N 1160 -730 1160 -320 {lab=S}
N 1120 -760 1080 -760 {lab=SB}
N 1080 -760 1080 -360 {lab=SB}
N 1160 -790 1160 -900 {lab=VDDA}
N 1160 -760 1250 -760 {lab=VDDA}
N 1160 730 1160 -320 {lab=S}
N 1120 760 1080 760 {lab=SB}
N 1080 760 1080 -360 {lab=SB}
N 1160 790 1160 1300 {lab=VSSA}
N 1160 760 1250 760 {lab=VSSA}
N 1420 -730 1420 -280 {lab=SBB}
N 1380 -760 1340 -760 {lab=S}
N 1340 -760 1340 -320 {lab=S}
N 1420 -790 1420 -900 {lab=VDDA}
N 1420 -760 1510 -760 {lab=VDDA}
N 1420 730 1420 -280 {lab=SBB}
N 1380 760 1340 760 {lab=S}
N 1340 760 1340 -320 {lab=S}
N 1420 790 1420 1300 {lab=VSSA}
N 1420 760 1510 760 {lab=VSSA}
N 1680 -730 1680 -240 {lab=SD1}
N 1640 -760 1600 -760 {lab=S}
N 1600 -760 1600 -320 {lab=S}
N 1680 -790 1680 -900 {lab=VDDA}
N 1680 -760 1770 -760 {lab=VDDA}
N 1680 730 1680 -240 {lab=SD1}
N 1640 760 1600 760 {lab=S}
N 1600 760 1600 -320 {lab=S}
N 1680 790 1680 1300 {lab=VSSA}
N 1680 760 1770 760 {lab=VSSA}
N 1820 730 1820 -240 {lab=SD1}
N 1820 790 1820 1300 {lab=VSSA}
N 2020 -730 2020 -200 {lab=SD}
N 1980 -760 1940 -760 {lab=SD1}
N 1940 -760 1940 -240 {lab=SD1}
N 2020 -790 2020 -900 {lab=VDDA}
N 2020 -760 2110 -760 {lab=VDDA}
N 2020 730 2020 -200 {lab=SD}
N 1980 760 1940 760 {lab=SD1}
N 1940 760 1940 -240 {lab=SD1}
N 2020 790 2020 1300 {lab=VSSA}
N 2020 760 2110 760 {lab=VSSA}
N 2280 -730 2280 400 {lab=CBG}
N 2240 -760 2200 -760 {lab=S}
N 2200 -760 2200 -320 {lab=S}
N 2280 -790 2280 -900 {lab=VDDA}
N 2280 -760 2370 -760 {lab=VDDA}
N 2400 730 2400 400 {lab=CBG}
N 2360 760 2320 760 {lab=S}
N 2320 760 2320 -320 {lab=S}
N 2400 760 2490 760 {lab=VSSA}
N 2360 1000 2260 1000 {lab=SD}
N 2260 1000 2260 -200 {lab=SD}
N 2400 1030 2400 1300 {lab=VSSA}
N 2400 1000 2490 1000 {lab=VSSA}
N 2540 -730 2540 400 {lab=CBG}
N 2500 -760 2460 -760 {lab=SD}
N 2460 -760 2460 -200 {lab=SD}
N 2540 -790 2540 -900 {lab=VDDA}
N 2540 -760 2630 -760 {lab=VDDA}
N 2840 -730 2840 -120 {lab=P}
N 2800 -760 2760 -760 {lab=S}
N 2760 -760 2760 -320 {lab=S}
N 2840 -790 2840 -900 {lab=VDDA}
N 2840 -760 2930 -760 {lab=VDDA}
N 2980 730 2980 -120 {lab=P}
N 2940 760 2900 760 {lab=S}
N 2900 760 2900 -320 {lab=S}
N 2980 790 2980 880 {lab=CB}
N 2980 760 3070 760 {lab=VSSA}
N 3240 730 3240 -120 {lab=P}
N 3200 760 3160 760 {lab=G}
N 3160 760 3160 0 {lab=G}
N 3240 790 3240 880 {lab=CB}
N 3240 760 3330 760 {lab=VSSA}
N 3500 -730 3500 0 {lab=G}
N 3460 -760 3420 -760 {lab=P}
N 3420 -760 3420 -120 {lab=P}
N 3760 -730 3760 -80 {lab=CT}
N 3720 -760 3680 -760 {lab=G}
N 3680 -760 3680 0 {lab=G}
N 3760 -790 3760 -900 {lab=VDDA}
N 3920 470 3920 -80 {lab=CT}
N 3920 530 3920 880 {lab=CB}
N 4100 970 4100 880 {lab=CB}
N 4060 1000 4020 1000 {lab=CBG}
N 4020 1000 4020 400 {lab=CBG}
N 4100 1030 4100 1300 {lab=VSSA}
N 4100 1000 4190 1000 {lab=VSSA}
N 4260 970 4260 880 {lab=CB}
N 4260 1030 4260 1300 {lab=VSSA}
N 4440 970 4440 880 {lab=CB}
N 4400 1000 4360 1000 {lab=G}
N 4360 1000 4360 0 {lab=G}
N 4440 1030 4440 1120 {lab=VIN}
N 4440 1000 4530 1000 {lab=VSSA}
N 4700 730 4700 0 {lab=G}
N 4660 760 4620 760 {lab=VDDA}
N 4700 760 4790 760 {lab=VSSA}
N 4660 1000 4580 1000 {lab=SBB}
N 4580 1000 4580 -280 {lab=SBB}
N 4700 1030 4700 1300 {lab=VSSA}
N 4700 1000 4790 1000 {lab=VSSA}
N 4960 970 4960 920 {lab=TOP}
N 4920 1000 4880 1000 {lab=G}
N 4880 1000 4880 0 {lab=G}
N 4960 1030 4960 1120 {lab=VIN}
N 4960 1000 5050 1000 {lab=VSSA}
N 5220 970 5220 920 {lab=TOP}
N 5180 1000 5140 1000 {lab=PD}
N 5140 1000 5140 600 {lab=PD}
N 5220 1030 5220 1160 {lab=VCMB}
N 5220 1000 5310 1000 {lab=VSSA}
N 5480 970 5480 920 {lab=TOP}
N 5440 1000 5400 1000 {lab=PDB}
N 5400 1000 5400 520 {lab=PDB}
N 5480 1030 5480 1160 {lab=VCMB}
N 5480 1000 5570 1000 {lab=VDDA}
N 5700 -760 5620 -760 {lab=S}
N 5620 -760 5620 -320 {lab=S}
N 5740 -790 5740 -900 {lab=VDDA}
N 5740 -760 5830 -760 {lab=VDDA}
N 5740 -530 5740 280 {lab=GLN}
N 5700 -560 5660 -560 {lab=Y}
N 5660 -560 5660 200 {lab=Y}
N 5740 -560 5830 -560 {lab=VDDA}
N 5940 730 5940 280 {lab=GLN}
N 5900 760 5860 760 {lab=S}
N 5860 760 5860 -320 {lab=S}
N 5940 790 5940 1300 {lab=VSSA}
N 5940 760 6030 760 {lab=VSSA}
N 6160 730 6160 280 {lab=GLN}
N 6120 760 6080 760 {lab=Y}
N 6080 760 6080 200 {lab=Y}
N 6160 790 6160 1300 {lab=VSSA}
N 6160 760 6250 760 {lab=VSSA}
N 6420 -730 6420 320 {lab=GLB}
N 6380 -760 6340 -760 {lab=GLN}
N 6340 -760 6340 280 {lab=GLN}
N 6420 -790 6420 -900 {lab=VDDA}
N 6420 -760 6510 -760 {lab=VDDA}
N 6420 730 6420 320 {lab=GLB}
N 6380 760 6340 760 {lab=GLN}
N 6340 760 6340 280 {lab=GLN}
N 6420 790 6420 1300 {lab=VSSA}
N 6420 760 6510 760 {lab=VSSA}
N 6680 -730 6680 360 {lab=GLOW}
N 6640 -760 6600 -760 {lab=GLB}
N 6600 -760 6600 320 {lab=GLB}
N 6680 -790 6680 -900 {lab=VDDA}
N 6680 -760 6770 -760 {lab=VDDA}
N 6680 730 6680 360 {lab=GLOW}
N 6640 760 6600 760 {lab=GLB}
N 6600 760 6600 320 {lab=GLB}
N 6680 790 6680 1300 {lab=VSSA}
N 6680 760 6770 760 {lab=VSSA}
N 760 790 760 970 {lab=NA}
N 2400 790 2400 970 {lab=NB}
N 5740 -730 5740 -590 {lab=LN}
N 4700 790 4700 880 {lab=Y}
N 4700 880 4700 970 {lab=Y}
N 4700 880 4740 880 {lab=Y}
N 4740 880 4740 200 {lab=Y}
N 3500 -790 3500 -840 {lab=CT}
N 3500 -840 3540 -840 {lab=CT}
N 3540 -840 3540 -760 {lab=CT}
N 3500 -760 3540 -760 {lab=CT}
N 3540 -760 3540 -80 {lab=CT}
N 3760 -760 3800 -760 {lab=CT}
N 3800 -760 3800 -80 {lab=CT}
N 380 520 620 520 {lab=PDB}
N 620 520 820 520 {lab=PDB}
N 820 520 5400 520 {lab=PDB}
N 40 600 300 600 {lab=PD}
N 300 600 5140 600 {lab=PD}
N 640 -360 760 -360 {lab=SB}
N 760 -360 900 -360 {lab=SB}
N 900 -360 1080 -360 {lab=SB}
N 40 560 560 560 {lab=CLK}
N 560 560 680 560 {lab=CLK}
N 1160 -320 1340 -320 {lab=S}
N 1340 -320 1600 -320 {lab=S}
N 1600 -320 2200 -320 {lab=S}
N 2200 -320 2320 -320 {lab=S}
N 2320 -320 2760 -320 {lab=S}
N 2760 -320 2900 -320 {lab=S}
N 2900 -320 5620 -320 {lab=S}
N 5620 -320 5860 -320 {lab=S}
N 1420 -280 4580 -280 {lab=SBB}
N 1680 -240 1820 -240 {lab=SD1}
N 1820 -240 1940 -240 {lab=SD1}
N 2020 -200 2260 -200 {lab=SD}
N 2260 -200 2460 -200 {lab=SD}
N 2280 400 2400 400 {lab=CBG}
N 2400 400 2540 400 {lab=CBG}
N 2540 400 4020 400 {lab=CBG}
N 2840 -120 2980 -120 {lab=P}
N 2980 -120 3240 -120 {lab=P}
N 3240 -120 3420 -120 {lab=P}
N 2980 880 3240 880 {lab=CB}
N 3240 880 3920 880 {lab=CB}
N 3920 880 4100 880 {lab=CB}
N 4100 880 4260 880 {lab=CB}
N 4260 880 4440 880 {lab=CB}
N 3160 0 3500 0 {lab=G}
N 3500 0 3680 0 {lab=G}
N 3680 0 4360 0 {lab=G}
N 4360 0 4700 0 {lab=G}
N 4700 0 4880 0 {lab=G}
N 3540 -80 3760 -80 {lab=CT}
N 3760 -80 3800 -80 {lab=CT}
N 3800 -80 3920 -80 {lab=CT}
N 4000 1120 4440 1120 {lab=VIN}
N 4440 1120 4960 1120 {lab=VIN}
N 4960 920 5220 920 {lab=TOP}
N 5220 920 5480 920 {lab=TOP}
N 5480 920 5600 920 {lab=TOP}
N 5220 1160 5480 1160 {lab=VCMB}
N 5480 1160 5600 1160 {lab=VCMB}
N 5740 280 5940 280 {lab=GLN}
N 5940 280 6160 280 {lab=GLN}
N 6160 280 6340 280 {lab=GLN}
N 4740 200 5660 200 {lab=Y}
N 5660 200 6080 200 {lab=Y}
N 6420 320 6600 320 {lab=GLB}
N 6680 360 6800 360 {lab=GLOW}
N 40 -900 380 -900 {lab=VDDA}
N 380 -900 640 -900 {lab=VDDA}
N 640 -900 900 -900 {lab=VDDA}
N 900 -900 1160 -900 {lab=VDDA}
N 1160 -900 1420 -900 {lab=VDDA}
N 1420 -900 1680 -900 {lab=VDDA}
N 1680 -900 2020 -900 {lab=VDDA}
N 2020 -900 2280 -900 {lab=VDDA}
N 2280 -900 2540 -900 {lab=VDDA}
N 2540 -900 2840 -900 {lab=VDDA}
N 2840 -900 3760 -900 {lab=VDDA}
N 3760 -900 5740 -900 {lab=VDDA}
N 5740 -900 6420 -900 {lab=VDDA}
N 6420 -900 6680 -900 {lab=VDDA}
N 40 1300 380 1300 {lab=VSSA}
N 380 1300 760 1300 {lab=VSSA}
N 760 1300 1160 1300 {lab=VSSA}
N 1160 1300 1420 1300 {lab=VSSA}
N 1420 1300 1680 1300 {lab=VSSA}
N 1680 1300 1820 1300 {lab=VSSA}
N 1820 1300 2020 1300 {lab=VSSA}
N 2020 1300 2400 1300 {lab=VSSA}
N 2400 1300 4100 1300 {lab=VSSA}
N 4100 1300 4260 1300 {lab=VSSA}
N 4260 1300 4700 1300 {lab=VSSA}
N 4700 1300 5940 1300 {lab=VSSA}
N 5940 1300 6160 1300 {lab=VSSA}
N 6160 1300 6420 1300 {lab=VSSA}
N 6420 1300 6680 1300 {lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 360 -760 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 760 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -760 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1000 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -760 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -760 0 0 {name=MPS L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 760 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -760 0 0 {name=MPSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -760 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 760 0 0 {name=MND1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 760 0 0 {name=CDELAY W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -760 0 0 {name=MPD2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=MND2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -760 0 0 {name=MPB1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 760 0 0 {name=MNB1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1000 0 0 {name=MNB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -760 0 0 {name=MPB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -760 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 760 0 0 {name=MNPS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 760 0 0 {name=MNPG L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -760 0 0 {name=MPG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -760 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 500 0 0 {name=CBOOST W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1000 0 0 {name=MNCB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 4260 1000 0 0 {name=CCBSUB m=1 value=6f}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1000 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 760 0 0 {name=MNC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1000 0 0 {name=MNY L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4940 1000 0 0 {name=MSW L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 1000 0 0 {name=MTIE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 1000 0 0 {name=MTIEP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5720 -760 0 0 {name=MPL1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5720 -560 0 0 {name=MPL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5920 760 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6140 760 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -760 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 760 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6660 -760 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6660 760 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -760 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 470 760 0 1 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} 730 -760 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 850 760 0 1 {name=l4 lab=VSSA}
C {devices/lab_pin.sym} 850 1000 0 1 {name=l5 lab=VSSA}
C {devices/lab_pin.sym} 990 -760 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 1250 -760 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 1250 760 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 1510 -760 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 1510 760 0 1 {name=l10 lab=VSSA}
C {devices/lab_pin.sym} 1770 -760 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1770 760 0 1 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} 2110 -760 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 2110 760 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 2370 -760 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 2490 760 0 1 {name=l16 lab=VSSA}
C {devices/lab_pin.sym} 2490 1000 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 2630 -760 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 2930 -760 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 3070 760 0 1 {name=l20 lab=VSSA}
C {devices/lab_pin.sym} 3330 760 0 1 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} 4190 1000 0 1 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 4530 1000 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 4620 760 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 4790 760 0 1 {name=l25 lab=VSSA}
C {devices/lab_pin.sym} 4790 1000 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 5050 1000 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 5310 1000 0 1 {name=l28 lab=VSSA}
C {devices/lab_pin.sym} 5570 1000 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 5830 -760 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 5830 -560 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 6030 760 0 1 {name=l32 lab=VSSA}
C {devices/lab_pin.sym} 6250 760 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 6510 -760 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 6510 760 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 6770 -760 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 6770 760 0 1 {name=l37 lab=VSSA}
C {devices/lab_wire.sym} 500 520 0 0 {name=w1 lab=PDB}
C {devices/lab_wire.sym} 700 -360 0 0 {name=w2 lab=SB}
C {devices/lab_wire.sym} 1250 -320 0 0 {name=w3 lab=S}
C {devices/lab_wire.sym} 3000 -280 0 0 {name=w4 lab=SBB}
C {devices/lab_wire.sym} 1750 -240 0 0 {name=w5 lab=SD1}
C {devices/lab_wire.sym} 2140 -200 0 0 {name=w6 lab=SD}
C {devices/lab_wire.sym} 2340 400 0 0 {name=w7 lab=CBG}
C {devices/lab_wire.sym} 760 880 3 0 {name=w8 lab=NA}
C {devices/lab_wire.sym} 2400 880 3 0 {name=w9 lab=NB}
C {devices/lab_wire.sym} 2910 -120 0 0 {name=w10 lab=P}
C {devices/lab_wire.sym} 3330 0 0 0 {name=w11 lab=G}
C {devices/lab_wire.sym} 3650 -80 0 0 {name=w12 lab=CT}
C {devices/lab_wire.sym} 3110 880 0 0 {name=w13 lab=CB}
C {devices/lab_wire.sym} 5200 200 0 0 {name=w14 lab=Y}
C {devices/lab_wire.sym} 5740 -660 3 0 {name=w15 lab=LN}
C {devices/lab_wire.sym} 5840 280 0 0 {name=w16 lab=GLN}
C {devices/lab_wire.sym} 6510 320 0 0 {name=w17 lab=GLB}
T {mpd: pd inverter, minimum} 310 -974 0 0 0.18 0.18 {}
T {mnd: pd inverter, minimum} 310 1318 0 0 0.18 0.18 {}
T {mpa1: nand clk pdb, hold
when pd, drives only
mps and mns} 570 -1018 0 0 0.18 0.18 {}
T {mna1: nand stack, slow sb
fall slows the s rise} 690 1318 0 0 0.18 0.18 {}
T {mna2: nand stack, matches
mna1} 690 1408 0 0 0.18 0.18 {}
T {mpa2: nand clk pdb, matches
mpa1} 830 -996 0 0 0.18 0.18 {}
T {mps: slow rise, s kicks no
node past a rail} 1090 -996 0 0 0.18 0.18 {}
T {mns: sample phase driver,
half the pmos width} 1090 1318 0 0 0.18 0.18 {}
T {mpsb: hold phase driver,
drives mny, which must
beat the cb pulldown} 1350 -1018 0 0 0.18 0.18 {}
T {mnsb: slow sbb fall, mny
holds g and y while p
falls} 1350 1318 0 0 0.18 0.18 {}
T {mpd1: weak stage into the
delay cap} 1610 -996 0 0 0.18 0.18 {}
T {mnd1: long: slow sd1 fall
holds cb at ground for
a few ns so that top
follows vin before the
boost} 1610 1318 0 0 0.18 0.18 {}
T {cdelay: about 0.13 pF, a ns of
delay and a negligible
kick on sd1} 1770 1318 0 0 0.18 0.18 {}
T {mpd2: strong stage, holds sd
against the kick of
its slow input} 1950 -1018 0 0 0.18 0.18 {}
T {mnd2: strong stage holds sd} 1950 1318 0 0 0.18 0.18 {}
T {mpb1: nand, slow rise
grounds cb after g
falls} 2210 -1018 0 0 0.18 0.18 {}
T {mnb1: nand stack, small kick
of s on cbg} 2330 1318 0 0 0.18 0.18 {}
T {mnb2: nand stack, matches
mnb1} 2330 1408 0 0 0.18 0.18 {}
T {mpb2: nand, small kick of sd
on cbg} 2470 -996 0 0 0.18 0.18 {}
T {mpp: turns mpg off in hold,
holds p while s rises} 2770 -996 0 0 0.18 0.18 {}
T {mnps: short: little gate
charge to kick p} 2910 1318 0 0 0.18 0.18 {}
T {mnpg: holds mpg gate at vin
once boosted} 3170 1318 0 0 0.18 0.18 {}
T {mpg: ct onto the switch
gate} 3430 -996 0 0 0.18 0.18 {}
T {mpc: recharges ct in hold,
well on ct} 3690 -996 0 0 0.18 0.18 {}
T {cboost: boost cap about 0.5
pF, ten times the gate
node, bottom plate c1
on cb} 3870 1318 0 0 0.18 0.18 {}
T {mncb: holds cb at ground
against the p node
discharge} 4030 1408 0 0 0.18 0.18 {}
T {ccbsub: cboost bottom plate c1
(met3, 16.28 um
square) to substrate:
12.37 aF/um2 and 40.99
aF/um, sky130A.tech
extract style ngspice} 4210 1318 0 0 0.18 0.18 {}
T {mni: vin onto the bottom
plate, small to limit
input kick} 4370 1408 0 0 0.18 0.18 {}
T {mnc: cascode keeps the
boosted gate off the
pulldown} 4630 1318 0 0 0.18 0.18 {}
T {mny: gate discharge, must
beat the cb pulldown
in hold} 4630 1408 0 0 0.18 0.18 {}
T {msw: main switch, ron under
150 ohm at ss_cold} 4890 1408 0 0 0.18 0.18 {}
T {mtie: lvt pass pair ties top
to vcmb in power-down,
1.2 us to 1 mV on 5 pF
at ss_cold, small for
little load and
leakage when off} 5150 1408 0 0 0.18 0.18 {}
T {mtiep: lvt pmos half of the
tie, lvt minimum
length} 5410 1318 0 0 0.18 0.18 {}
T {mpl1: nor of s and y, never
sees the boosted gate} 5670 -996 0 0 0.18 0.18 {}
T {mpl2: nor stack, matches
mpl1} 5670 -1076 0 0 0.18 0.18 {}
T {mnl1: nor, small miller on
gln} 5870 1318 0 0 0.18 0.18 {}
T {mnl2: nor, small kick of y
on gln} 6090 1318 0 0 0.18 0.18 {}
T {mpo1: output buffer, small
kick on glb} 6350 -996 0 0 0.18 0.18 {}
T {mno1: output buffer, loads
gln} 6350 1318 0 0 0.18 0.18 {}
T {mpo2: drives the logic input} 6610 -974 0 0 0.18 0.18 {}
T {mno2: drives the logic input} 6610 1318 0 0 0.18 0.18 {}
