v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 5940 0 1 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 6860 -250 0 0 {name=p2 lab=TOP}
C {devices/ipin.sym} 60 -620 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 60 -250 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 8600 -250 0 0 {name=p5 lab=GLOW}
C {devices/iopin.sym} 6420 80 1 0 {name=p6 lab=VCMB}
C {devices/iopin.sym} 60 -700 0 1 {name=p7 lab=VDDA}
C {devices/iopin.sym} 60 320 0 1 {name=p8 lab=VSSA}
N 220 -430 220 -450 {lab=VDDA}
N 220 -400 340 -400 {lab=VDDA}
N 180 -400 160 -400 {lab=PD}
N 220 -70 220 -50 {lab=VSSA}
N 220 -100 340 -100 {lab=VSSA}
N 180 -100 160 -100 {lab=PD}
N 60 -250 180 -250 {lab=PD}
N 180 -400 180 -250 {lab=PD}
N 180 -250 180 -100 {lab=PD}
N 220 -370 220 -250 {lab=PDB}
N 220 -250 220 -130 {lab=PDB}
N 220 -250 400 -250 {lab=PDB}
N 570 -430 570 -450 {lab=VDDA}
N 570 -400 690 -400 {lab=VDDA}
N 820 -430 820 -450 {lab=VDDA}
N 820 -400 940 -400 {lab=VDDA}
N 570 -100 690 -100 {lab=VSSA}
N 570 90 570 110 {lab=VSSA}
N 570 60 690 60 {lab=VSSA}
N 60 -620 500 -620 {lab=CLK}
N 500 -620 500 -400 {lab=CLK}
N 500 -400 530 -400 {lab=CLK}
N 500 -400 500 -100 {lab=CLK}
N 500 -100 530 -100 {lab=CLK}
N 400 -250 400 60 {lab=PDB}
N 400 60 530 60 {lab=PDB}
N 400 60 400 240 {lab=PDB}
N 400 -250 400 -520 {lab=PDB}
N 400 -520 760 -520 {lab=PDB}
N 760 -520 760 -400 {lab=PDB}
N 760 -400 780 -400 {lab=PDB}
N 570 -370 570 -250 {lab=SB}
N 570 -250 570 -130 {lab=SB}
N 820 -370 820 -250 {lab=SB}
N 570 -250 820 -250 {lab=SB}
N 820 -250 1080 -250 {lab=SB}
N 570 -70 570 30 {lab=NA}
N 1120 -430 1120 -450 {lab=VDDA}
N 1120 -400 1240 -400 {lab=VDDA}
N 1120 -70 1120 -50 {lab=VSSA}
N 1120 -100 1240 -100 {lab=VSSA}
N 1080 -400 1080 -250 {lab=SB}
N 1080 -250 1080 -100 {lab=SB}
N 1120 -370 1120 -250 {lab=S}
N 1120 -250 1120 -130 {lab=S}
N 1120 -250 1300 -250 {lab=S}
N 1300 -250 1300 -560 {lab=S}
N 1470 -430 1470 -450 {lab=VDDA}
N 1470 -400 1590 -400 {lab=VDDA}
N 1470 -70 1470 -50 {lab=VSSA}
N 1470 -100 1590 -100 {lab=VSSA}
N 1410 -560 1410 -400 {lab=S}
N 1410 -400 1410 -100 {lab=S}
N 1410 -400 1430 -400 {lab=S}
N 1410 -100 1430 -100 {lab=S}
N 1700 -190 1700 -170 {lab=VSSA}
N 1470 -370 1470 -250 {lab=SBB}
N 1470 -250 1470 -130 {lab=SBB}
N 1470 -250 1640 -250 {lab=SBB}
N 1640 -250 1700 -250 {lab=SBB}
N 1700 -250 1700 -250 {lab=SBB}
N 1640 -250 1640 160 {lab=SBB}
N 1940 -430 1940 -450 {lab=VDDA}
N 1940 -400 2060 -400 {lab=VDDA}
N 1940 -70 1940 -50 {lab=VSSA}
N 1940 -100 2060 -100 {lab=VSSA}
N 1880 -560 1880 -400 {lab=S}
N 1880 -400 1880 -100 {lab=S}
N 1880 -400 1900 -400 {lab=S}
N 1880 -100 1900 -100 {lab=S}
N 2120 -190 2120 -170 {lab=VSSA}
N 1940 -370 1940 -250 {lab=SD1}
N 1940 -250 1940 -130 {lab=SD1}
N 1940 -250 2120 -250 {lab=SD1}
N 2120 -250 2350 -250 {lab=SD1}
N 2390 -430 2390 -450 {lab=VDDA}
N 2390 -400 2510 -400 {lab=VDDA}
N 2390 -70 2390 -50 {lab=VSSA}
N 2390 -100 2510 -100 {lab=VSSA}
N 2350 -400 2350 -250 {lab=SD1}
N 2350 -250 2350 -100 {lab=SD1}
N 2390 -370 2390 -250 {lab=SD}
N 2390 -250 2390 -130 {lab=SD}
N 2390 -250 2560 -250 {lab=SD}
N 2740 -430 2740 -450 {lab=VDDA}
N 2740 -400 2860 -400 {lab=VDDA}
N 2990 -430 2990 -450 {lab=VDDA}
N 2990 -400 3110 -400 {lab=VDDA}
N 2740 -100 2860 -100 {lab=VSSA}
N 2740 90 2740 110 {lab=VSSA}
N 2740 60 2860 60 {lab=VSSA}
N 2680 -560 2680 -400 {lab=S}
N 2680 -400 2680 -100 {lab=S}
N 2680 -400 2700 -400 {lab=S}
N 2680 -100 2700 -100 {lab=S}
N 2560 -250 2560 60 {lab=SD}
N 2560 60 2700 60 {lab=SD}
N 2560 -250 2560 -500 {lab=SD}
N 2560 -500 2930 -500 {lab=SD}
N 2930 -500 2930 -400 {lab=SD}
N 2930 -400 2950 -400 {lab=SD}
N 2740 -70 2740 30 {lab=NB}
N 2740 -370 2740 -250 {lab=CBG}
N 2740 -250 2740 -130 {lab=CBG}
N 2740 -250 2990 -250 {lab=CBG}
N 2990 -370 2990 -250 {lab=CBG}
N 2990 -250 3180 -250 {lab=CBG}
N 3180 -250 3180 60 {lab=CBG}
N 3180 60 4560 60 {lab=CBG}
N 3420 -430 3420 -450 {lab=VDDA}
N 3420 -400 3540 -400 {lab=VDDA}
N 3420 -100 3540 -100 {lab=VSSA}
N 4140 -100 4020 -100 {lab=VSSA}
N 3360 -560 3360 -400 {lab=S}
N 3360 -400 3360 -100 {lab=S}
N 3360 -400 3380 -400 {lab=S}
N 3360 -100 3380 -100 {lab=S}
N 3420 -370 3420 -270 {lab=P}
N 3420 -270 3420 -160 {lab=P}
N 3420 -160 3420 -130 {lab=P}
N 3420 -160 3720 -160 {lab=P}
N 3720 -160 4140 -160 {lab=P}
N 3720 -160 3720 -130 {lab=P}
N 4140 -160 4140 -130 {lab=P}
N 3420 -270 4360 -270 {lab=P}
N 4600 -480 4600 -500 {lab=VDDA}
N 4400 -300 4520 -300 {lab=CT}
N 4520 -300 4600 -300 {lab=CT}
N 4400 -270 4520 -270 {lab=CT}
N 4520 -270 4520 -300 {lab=CT}
N 4600 -420 4600 -350 {lab=CT}
N 4600 -350 4600 -300 {lab=CT}
N 4600 -300 4600 -130 {lab=CT}
N 4600 -450 4840 -450 {lab=CT}
N 4840 -450 4840 -350 {lab=CT}
N 4840 -350 4600 -350 {lab=CT}
N 4400 -240 4400 -220 {lab=G}
N 4400 -220 4540 -220 {lab=G}
N 4540 -220 4540 -450 {lab=G}
N 4540 -450 4560 -450 {lab=G}
N 4400 -220 4320 -220 {lab=G}
N 4320 -220 4320 -100 {lab=G}
N 4320 -100 4180 -100 {lab=G}
N 4540 -220 5360 -220 {lab=G}
N 5360 -220 5700 -220 {lab=G}
N 5700 -220 5900 -220 {lab=G}
N 5900 -220 5900 -100 {lab=G}
N 4600 90 4600 110 {lab=VSSA}
N 4600 60 4720 60 {lab=VSSA}
N 4920 30 4920 50 {lab=VSSA}
N 5320 20 5200 20 {lab=VSSA}
N 3420 -70 3420 -40 {lab=CB}
N 3720 -70 3720 -40 {lab=CB}
N 4140 -70 4140 -40 {lab=CB}
N 3420 -40 3720 -40 {lab=CB}
N 3720 -40 4140 -40 {lab=CB}
N 4140 -40 4600 -40 {lab=CB}
N 4600 -70 4600 -40 {lab=CB}
N 4600 -40 4600 30 {lab=CB}
N 4600 -40 4920 -40 {lab=CB}
N 4920 -40 4920 -30 {lab=CB}
N 4920 -40 5320 -40 {lab=CB}
N 5320 -40 5320 -10 {lab=CB}
N 5360 -220 5360 20 {lab=G}
N 5320 50 5320 80 {lab=VIN}
N 5700 -100 5820 -100 {lab=VSSA}
N 5660 -100 5640 -100 {lab=VDDA}
N 5700 50 5700 70 {lab=VSSA}
N 5700 20 5820 20 {lab=VSSA}
N 5700 -220 5700 -130 {lab=G}
N 5700 -70 5700 -40 {lab=Y}
N 5700 -40 5700 -10 {lab=Y}
N 5700 -40 5860 -40 {lab=Y}
N 5860 -40 5860 200 {lab=Y}
N 5860 200 6920 200 {lab=Y}
N 1640 160 5630 160 {lab=SBB}
N 5630 160 5630 20 {lab=SBB}
N 5630 20 5660 20 {lab=SBB}
N 5940 -100 6060 -100 {lab=VSSA}
N 5940 -70 5940 0 {lab=VIN}
N 6240 -100 6360 -100 {lab=VSSA}
N 6200 -100 6180 -100 {lab=PD}
N 6600 -100 6480 -100 {lab=VDDA}
N 5940 -130 5940 -250 {lab=TOP}
N 5940 -250 6240 -250 {lab=TOP}
N 6240 -250 6240 -130 {lab=TOP}
N 6240 -250 6600 -250 {lab=TOP}
N 6600 -250 6600 -130 {lab=TOP}
N 6600 -250 6860 -250 {lab=TOP}
N 6240 -70 6240 0 {lab=VCMB}
N 6600 -70 6600 0 {lab=VCMB}
N 6240 0 6420 0 {lab=VCMB}
N 6420 0 6600 0 {lab=VCMB}
N 6420 0 6420 80 {lab=VCMB}
N 400 240 6780 240 {lab=PDB}
N 6780 240 6780 -100 {lab=PDB}
N 6780 -100 6640 -100 {lab=PDB}
N 7020 -430 7020 -450 {lab=VDDA}
N 7020 -400 7140 -400 {lab=VDDA}
N 7020 -280 7140 -280 {lab=VDDA}
N 7020 -70 7020 -50 {lab=VSSA}
N 7020 -100 7140 -100 {lab=VSSA}
N 7280 -70 7280 -50 {lab=VSSA}
N 7280 -100 7400 -100 {lab=VSSA}
N 6940 -560 6940 -400 {lab=S}
N 6940 -400 6980 -400 {lab=S}
N 6940 -400 6940 -100 {lab=S}
N 6940 -100 6980 -100 {lab=S}
N 1300 -560 6940 -560 {lab=S}
N 7020 -370 7020 -310 {lab=LN}
N 7020 -250 7020 -190 {lab=GLN}
N 7020 -190 7020 -130 {lab=GLN}
N 7020 -190 7280 -190 {lab=GLN}
N 7280 -190 7280 -130 {lab=GLN}
N 7280 -190 7500 -190 {lab=GLN}
N 7500 -190 7780 -190 {lab=GLN}
N 6920 200 7200 200 {lab=Y}
N 7200 200 7200 -100 {lab=Y}
N 7200 -100 7240 -100 {lab=Y}
N 6920 200 6920 -280 {lab=Y}
N 6920 -280 6980 -280 {lab=Y}
N 7500 -130 7500 -110 {lab=VSSA}
N 7840 -430 7840 -450 {lab=VDDA}
N 7840 -400 7960 -400 {lab=VDDA}
N 7840 -70 7840 -50 {lab=VSSA}
N 7840 -100 7960 -100 {lab=VSSA}
N 7780 -400 7800 -400 {lab=GLN}
N 7780 -400 7780 -190 {lab=GLN}
N 7780 -190 7780 -100 {lab=GLN}
N 7780 -100 7800 -100 {lab=GLN}
N 7840 -370 7840 -250 {lab=GLB}
N 7840 -250 7840 -130 {lab=GLB}
N 7840 -250 8040 -250 {lab=GLB}
N 8040 -250 8340 -250 {lab=GLB}
N 8040 -190 8040 -170 {lab=VSSA}
N 8400 -430 8400 -450 {lab=VDDA}
N 8400 -400 8520 -400 {lab=VDDA}
N 8400 -70 8400 -50 {lab=VSSA}
N 8400 -100 8520 -100 {lab=VSSA}
N 8340 -400 8360 -400 {lab=GLB}
N 8340 -400 8340 -250 {lab=GLB}
N 8340 -250 8340 -100 {lab=GLB}
N 8340 -100 8360 -100 {lab=GLB}
N 8400 -370 8400 -250 {lab=GLOW}
N 8400 -250 8400 -130 {lab=GLOW}
N 8400 -250 8600 -250 {lab=GLOW}
N 60 -700 120 -700 {lab=VDDA}
N 60 320 120 320 {lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l3 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l4 lab=VSSA}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l5 lab=VSSA}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l6 lab=PD}
C {devices/lab_wire.sym} 400 -250 0 0 {name=w7 lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 550 -400 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -450 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} 690 -400 0 1 {name=l9 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l11 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 690 -100 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 550 60 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 110 0 1 {name=l13 lab=VSSA}
C {devices/lab_pin.sym} 690 60 0 1 {name=l14 lab=VSSA}
C {devices/lab_wire.sym} 1000 -250 0 0 {name=w15 lab=SB}
C {devices/lab_wire.sym} 570 -10 3 0 {name=w16 lab=NA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPS L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1240 -400 0 1 {name=l18 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNS L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l20 lab=VSSA}
C {devices/lab_wire.sym} 1300 -450 3 0 {name=w21 lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=MPSB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -450 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1590 -400 0 1 {name=l23 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -50 0 1 {name=l24 lab=VSSA}
C {devices/lab_pin.sym} 1590 -100 0 1 {name=l25 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -220 0 0 {name=CSBB W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -170 1 0 {name=l26 lab=VSSA}
C {devices/lab_wire.sym} 1640 100 3 0 {name=w27 lab=SBB}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -400 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -450 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 2060 -400 0 1 {name=l29 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=MND1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l31 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -220 0 0 {name=CDELAY W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 1 0 {name=l32 lab=VSSA}
C {devices/lab_wire.sym} 2280 -250 0 0 {name=w33 lab=SD1}
C {sky130_fd_pr/pfet_01v8.sym} 2370 -400 0 0 {name=MPD2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2390 -450 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 2510 -400 0 1 {name=l35 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2370 -100 0 0 {name=MND2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2390 -50 0 1 {name=l36 lab=VSSA}
C {devices/lab_pin.sym} 2510 -100 0 1 {name=l37 lab=VSSA}
C {devices/lab_wire.sym} 2530 -250 0 0 {name=w38 lab=SD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -400 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -450 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 2860 -400 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2970 -400 0 0 {name=MPB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2990 -450 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 3110 -400 0 1 {name=l42 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -100 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -100 0 1 {name=l43 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2720 60 0 0 {name=MNB2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 110 0 1 {name=l44 lab=VSSA}
C {devices/lab_pin.sym} 2860 60 0 1 {name=l45 lab=VSSA}
C {devices/lab_wire.sym} 2740 -10 3 0 {name=w46 lab=NB}
C {devices/lab_wire.sym} 3700 60 0 0 {name=w47 lab=CBG}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -450 0 1 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 3540 -400 0 1 {name=l49 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=MNPS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -100 0 1 {name=l50 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -100 0 0 {name=CPB W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -100 0 1 {name=MNPG L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -100 0 0 {name=l51 lab=VSSA}
C {devices/lab_wire.sym} 3880 -270 0 0 {name=w52 lab=P}
C {sky130_fd_pr/pfet_01v8.sym} 4380 -270 0 0 {name=MPG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 -450 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -500 0 1 {name=l53 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -100 0 0 {name=CBOOST W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 4570 -300 0 0 {name=w54 lab=CT}
C {devices/lab_wire.sym} 5630 -220 0 0 {name=w55 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 4580 60 0 0 {name=MNCB L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4600 110 0 1 {name=l56 lab=VSSA}
C {devices/lab_pin.sym} 4720 60 0 1 {name=l57 lab=VSSA}
C {devices/capa.sym} 4920 0 0 0 {name=CCBSUB m=1 value=6f}
C {devices/lab_pin.sym} 4920 50 1 0 {name=l58 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5340 20 0 1 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5200 20 0 0 {name=l59 lab=VSSA}
C {devices/lab_wire.sym} 4380 -40 0 0 {name=w60 lab=CB}
C {devices/lab_pin.sym} 5320 80 1 0 {name=l61 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 5680 -100 0 0 {name=MNC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -100 0 1 {name=l62 lab=VSSA}
C {devices/lab_pin.sym} 5640 -100 0 0 {name=l63 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5680 20 0 0 {name=MNY L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5700 70 0 1 {name=l64 lab=VSSA}
C {devices/lab_pin.sym} 5820 20 0 1 {name=l65 lab=VSSA}
C {devices/lab_wire.sym} 5860 120 3 0 {name=w66 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 5920 -100 0 0 {name=MSW L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6060 -100 0 1 {name=l67 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6220 -100 0 0 {name=MTIE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6360 -100 0 1 {name=l68 lab=VSSA}
C {devices/lab_pin.sym} 6180 -100 0 0 {name=l69 lab=PD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6620 -100 0 1 {name=MTIEP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6480 -100 0 0 {name=l70 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -400 0 0 {name=MPL1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 -450 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 7140 -400 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -280 0 0 {name=MPL2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7140 -280 0 1 {name=l73 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -100 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 -50 0 1 {name=l74 lab=VSSA}
C {devices/lab_pin.sym} 7140 -100 0 1 {name=l75 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 7260 -100 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7280 -50 0 1 {name=l76 lab=VSSA}
C {devices/lab_pin.sym} 7400 -100 0 1 {name=l77 lab=VSSA}
C {devices/lab_wire.sym} 7020 -340 3 0 {name=w78 lab=LN}
C {devices/lab_wire.sym} 7440 -190 0 0 {name=w79 lab=GLN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 -160 0 0 {name=CGLN W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 7500 -110 1 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 7820 -400 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7840 -450 0 1 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 7960 -400 0 1 {name=l82 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 7820 -100 0 0 {name=MNO1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7840 -50 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 7960 -100 0 1 {name=l84 lab=VSSA}
C {devices/lab_wire.sym} 8290 -250 0 0 {name=w85 lab=GLB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8040 -220 0 0 {name=CGLB W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 8040 -170 1 0 {name=l86 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 8380 -400 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8400 -450 0 1 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 8520 -400 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 8380 -100 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8400 -50 0 1 {name=l89 lab=VSSA}
C {devices/lab_pin.sym} 8520 -100 0 1 {name=l90 lab=VSSA}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 120 320 0 1 {name=l92 lab=VSSA}
T {pd inverter,
minimum} 330 -470 0 0 0.16 0.16 {}
T {pd inverter,
minimum} 330 -78 0 0 0.16 0.16 {}
T {holds sb
in pd} 680 -470 0 0 0.16 0.16 {}
T {matches
mpa1} 930 -470 0 0 0.16 0.16 {}
T {slow sb fall
slows the s rise} 680 -78 0 0 0.16 0.16 {}
T {matches mna1} 680 82 0 0 0.16 0.16 {}
T {slow s rise,
small kick} 1230 -470 0 0 0.16 0.16 {}
T {slower s fall,
smaller kicks
at hold start} 1230 -78 0 0 0.16 0.16 {}
T {2 um: fast sbb
rise into csbb} 1580 -470 0 0 0.16 0.16 {}
T {slow sbb fall, mny
holds g and y
while p falls} 1580 -78 0 0 0.16 0.16 {}
T {about 20 fF, load
against the kick
of s on sbb} 1830 -210 0 0 0.16 0.16 {}
T {weak stage
into cdelay} 2050 -470 0 0 0.16 0.16 {}
T {long: cb held
a few ns, top
follows vin
before the boost} 2050 -78 0 0 0.16 0.16 {}
T {about 0.13 pF,
a ns of delay} 2250 -210 0 0 0.16 0.16 {}
T {strong stage
holds sd} 2500 -470 0 0 0.16 0.16 {}
T {strong stage
holds sd} 2500 -78 0 0 0.16 0.16 {}
T {minimum: small
kick of s on cbg} 2850 -470 0 0 0.16 0.16 {}
T {small kick of
sd on cbg} 3100 -470 0 0 0.16 0.16 {}
T {minimum: small
kick of s on cbg} 2850 -78 0 0 0.16 0.16 {}
T {nand stack} 2850 82 0 0 0.16 0.16 {}
T {turns mpg off
in hold} 3530 -470 0 0 0.16 0.16 {}
T {short: little
gate charge
to kick p} 3530 -78 0 0 0.16 0.16 {}
T {about 10 fF: p
follows cb, load
against the kick
of s on p} 3850 -90 0 0 0.16 0.16 {}
T {holds mpg gate
at vin once
boosted} 3710 -215 0 0 0.16 0.16 {}
T {ct onto the
switch gate} 4510 -340 0 0 0.16 0.16 {}
T {recharges ct in
hold, well on ct} 4710 -520 0 0 0.16 0.16 {}
T {boost cap about
0.5 pF, ten times
the gate node,
bottom plate c1
on cb} 4830 -90 0 0 0.16 0.16 {}
T {6 um: holds cb at
ground while g
charges from ct} 4710 82 0 0 0.16 0.16 {}
T {cboost bottom plate to
substrate: met3 16.28 um
square, 12.37 aF/um2,
40.99 aF/um} 5050 60 0 0 0.16 0.16 {}
T {vin onto the
bottom plate, small
to limit input kick} 5470 60 0 0 0.16 0.16 {}
T {cascode keeps
the boosted gate
off the pulldown} 5810 -78 0 0 0.16 0.16 {}
T {gate discharge,
beats the cb
pulldown in hold} 5810 42 0 0 0.16 0.16 {}
T {main switch, ron
under 150 ohm
at ss_cold} 6050 -78 0 0 0.16 0.16 {}
T {lvt pass pair ties
top to vcmb in pd,
1.2 us to 1 mV on
5 pF at ss_cold} 6350 -78 0 0 0.16 0.16 {}
T {lvt pmos half
of the tie} 6390 -170 0 0 0.16 0.16 {}
T {nor of s and y, never
sees the boosted gate;
2 um: gln in time
against cgln} 7130 -470 0 0 0.16 0.16 {}
T {nor stack,
matches mpl1} 7130 -350 0 0 0.16 0.16 {}
T {nor, small
miller on gln} 7130 -78 0 0 0.16 0.16 {}
T {nor, small
kick of y on gln} 7390 -78 0 0 0.16 0.16 {}
T {about 10 fF, load
against the kicks
of s and y on gln} 7630 -150 0 0 0.16 0.16 {}
T {output
buffer} 7950 -470 0 0 0.16 0.16 {}
T {1.5 um: glb falls
in time against cglb} 7950 -78 0 0 0.16 0.16 {}
T {drives the
logic input} 8510 -470 0 0 0.16 0.16 {}
T {drives the
logic input} 8510 -78 0 0 0.16 0.16 {}
T {about 10 fF, load
against the kick
of gln on glb} 8170 -210 0 0 0.16 0.16 {}
