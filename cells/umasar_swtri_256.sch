v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 470 -100 470 -140 {lab=VDDD}
N 710 -100 710 -140 {lab=VDDD}
N 470 180 470 220 {lab=VSSD}
N 470 -40 470 0 {lab=GT}
N 470 0 470 30 {lab=GT}
N 470 0 710 0 {lab=GT}
N 710 -40 710 0 {lab=GT}
N 470 90 470 105 {lab=NT1}
N 470 105 470 120 {lab=NT1}
N 430 -70 410 -70 {lab=ENT}
N 410 -70 410 0 {lab=ENT}
N 410 0 410 60 {lab=ENT}
N 410 60 430 60 {lab=ENT}
N 470 -70 580 -70 {lab=VDDD}
N 580 -70 580 -140 {lab=VDDD}
N 710 -70 820 -70 {lab=VDDD}
N 820 -70 820 -140 {lab=VDDD}
N 470 60 580 60 {lab=VSSD}
N 580 60 580 150 {lab=VSSD}
N 580 150 580 220 {lab=VSSD}
N 470 150 580 150 {lab=VSSD}
N 220 400 220 370 {lab=VDDD}
N 220 600 220 630 {lab=VSSD}
N 220 460 220 500 {lab=MB}
N 220 500 220 540 {lab=MB}
N 180 430 160 430 {lab=ENM}
N 160 430 160 500 {lab=ENM}
N 160 500 160 570 {lab=ENM}
N 160 570 180 570 {lab=ENM}
N 220 430 330 430 {lab=VDDD}
N 330 430 330 370 {lab=VDDD}
N 220 570 330 570 {lab=VSSD}
N 330 570 330 630 {lab=VSSD}
N 770 400 770 370 {lab=VDDD}
N 770 600 770 630 {lab=VSSD}
N 770 460 770 500 {lab=MG}
N 770 500 770 540 {lab=MG}
N 730 430 710 430 {lab=MB}
N 710 430 710 500 {lab=MB}
N 710 500 710 570 {lab=MB}
N 710 570 730 570 {lab=MB}
N 770 430 880 430 {lab=VDDD}
N 880 430 880 370 {lab=VDDD}
N 770 570 880 570 {lab=VSSD}
N 880 570 880 630 {lab=VSSD}
N 470 800 470 760 {lab=VDDD}
N 710 800 710 760 {lab=VDDD}
N 470 1080 470 1120 {lab=VSSD}
N 470 860 470 900 {lab=NB}
N 470 900 470 930 {lab=NB}
N 470 900 710 900 {lab=NB}
N 710 860 710 900 {lab=NB}
N 470 990 470 1005 {lab=NB1}
N 470 1005 470 1020 {lab=NB1}
N 430 830 410 830 {lab=ENB}
N 410 830 410 900 {lab=ENB}
N 410 900 410 960 {lab=ENB}
N 410 960 430 960 {lab=ENB}
N 470 830 580 830 {lab=VDDD}
N 580 830 580 760 {lab=VDDD}
N 710 830 820 830 {lab=VDDD}
N 820 830 820 760 {lab=VDDD}
N 470 960 580 960 {lab=VSSD}
N 580 960 580 1050 {lab=VSSD}
N 580 1050 580 1120 {lab=VSSD}
N 470 1050 580 1050 {lab=VSSD}
N 920 800 920 760 {lab=VDDD}
N 920 1000 920 1120 {lab=VSSD}
N 920 860 920 900 {lab=GB}
N 920 900 920 940 {lab=GB}
N 880 830 860 830 {lab=NB}
N 860 830 860 900 {lab=NB}
N 860 900 860 970 {lab=NB}
N 860 970 880 970 {lab=NB}
N 920 830 1030 830 {lab=VDDD}
N 1030 830 1030 760 {lab=VDDD}
N 920 970 1030 970 {lab=VSSD}
N 1030 970 1030 1120 {lab=VSSD}
N 440 -140 470 -140 {lab=VDDD}
N 470 -140 580 -140 {lab=VDDD}
N 580 -140 710 -140 {lab=VDDD}
N 710 -140 820 -140 {lab=VDDD}
N 440 220 470 220 {lab=VSSD}
N 470 220 580 220 {lab=VSSD}
N 130 370 220 370 {lab=VDDD}
N 220 370 330 370 {lab=VDDD}
N 330 370 770 370 {lab=VDDD}
N 770 370 880 370 {lab=VDDD}
N 130 630 220 630 {lab=VSSD}
N 220 630 330 630 {lab=VSSD}
N 330 630 770 630 {lab=VSSD}
N 770 630 880 630 {lab=VSSD}
N 440 760 470 760 {lab=VDDD}
N 470 760 580 760 {lab=VDDD}
N 580 760 710 760 {lab=VDDD}
N 710 760 820 760 {lab=VDDD}
N 820 760 920 760 {lab=VDDD}
N 920 760 1030 760 {lab=VDDD}
N 440 1120 470 1120 {lab=VSSD}
N 470 1120 580 1120 {lab=VSSD}
N 580 1120 920 1120 {lab=VSSD}
N 920 1120 1030 1120 {lab=VSSD}
N 40 0 410 0 {lab=ENT}
N 40 500 160 500 {lab=ENM}
N 40 900 410 900 {lab=ENB}
N 220 500 360 500 {lab=MB}
N 360 500 520 500 {lab=MB}
N 520 500 610 500 {lab=MB}
N 610 500 710 500 {lab=MB}
N 360 150 360 500 {lab=MB}
N 360 500 360 1050 {lab=MB}
N 360 150 430 150 {lab=MB}
N 360 1050 430 1050 {lab=MB}
N 610 -70 610 300 {lab=MB}
N 610 300 610 500 {lab=MB}
N 610 500 610 830 {lab=MB}
N 610 -70 670 -70 {lab=MB}
N 610 830 670 830 {lab=MB}
N 710 900 800 900 {lab=NB}
N 800 900 860 900 {lab=NB}
N 710 0 1000 0 {lab=GT}
N 1000 0 1230 0 {lab=GT}
N 1270 -30 1270 -80 {lab=VREFT}
N 1270 -80 1190 -80 {lab=VREFT}
N 1270 0 1380 0 {lab=VREFT}
N 1380 0 1380 -80 {lab=VREFT}
N 1380 -80 1270 -80 {lab=VREFT}
N 1270 30 1270 60 {lab=BOT}
N 1270 60 1500 60 {lab=BOT}
N 1500 60 1500 370 {lab=BOT}
N 1500 370 1500 450 {lab=BOT}
N 1500 450 1500 840 {lab=BOT}
N 610 300 1230 300 {lab=MB}
N 1270 270 1270 240 {lab=VCMB}
N 1270 240 1190 240 {lab=VCMB}
N 1270 300 1380 300 {lab=VREFT}
N 1270 330 1270 370 {lab=BOT}
N 1270 370 1270 410 {lab=BOT}
N 1270 370 1500 370 {lab=BOT}
N 770 500 1000 500 {lab=MG}
N 1000 500 1150 500 {lab=MG}
N 1150 500 1150 440 {lab=MG}
N 1150 440 1230 440 {lab=MG}
N 1270 470 1270 520 {lab=VCMB}
N 1270 520 1210 520 {lab=VCMB}
N 1270 440 1380 440 {lab=VSSA}
N 920 900 1100 900 {lab=GB}
N 1100 900 1230 900 {lab=GB}
N 1270 870 1270 840 {lab=BOT}
N 1270 840 1500 840 {lab=BOT}
N 1270 930 1270 970 {lab=VREFB}
N 1270 970 1190 970 {lab=VREFB}
N 1270 900 1380 900 {lab=VSSA}
N 1500 450 1560 450 {lab=BOT}
C {devices/iopin.sym} 1560 450 0 0 {name=p1 lab=BOT}
C {devices/iopin.sym} 1190 -80 0 1 {name=p2 lab=VREFT}
C {devices/iopin.sym} 1190 970 0 1 {name=p3 lab=VREFB}
C {devices/iopin.sym} 1190 240 0 1 {name=p4 lab=VCMB}
C {devices/ipin.sym} 40 0 0 0 {name=p5 lab=ENT}
C {devices/ipin.sym} 40 900 0 0 {name=p6 lab=ENB}
C {devices/ipin.sym} 40 500 0 0 {name=p7 lab=ENM}
C {devices/iopin.sym} 440 -140 0 1 {name=p8 lab=VDDD}
C {devices/iopin.sym} 440 220 0 1 {name=p9 lab=VSSD}
C {devices/iopin.sym} 1380 900 0 0 {name=p10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 430 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 570 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 430 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 570 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 -70 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 690 -70 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 830 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 690 830 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 960 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 1050 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 830 0 0 {name=MP7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 970 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MT L=0.15 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1250 900 0 0 {name=MB L=0.15 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 300 0 0 {name=MCP L=0.35 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 440 0 0 {name=MCN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 130 370 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 130 630 0 0 {name=l2 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 440 760 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l4 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l5 sig_type=std_logic lab=VREFT}
C {devices/lab_pin.sym} 1210 520 0 0 {name=l6 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1000 0 0 0 {name=l8 sig_type=std_logic lab=GT}
C {devices/lab_wire.sym} 470 105 0 0 {name=l9 sig_type=std_logic lab=NT1}
C {devices/lab_wire.sym} 520 500 0 0 {name=l10 sig_type=std_logic lab=MB}
C {devices/lab_wire.sym} 1000 500 0 0 {name=l11 sig_type=std_logic lab=MG}
C {devices/lab_wire.sym} 800 900 0 0 {name=l12 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 470 1005 0 0 {name=l13 sig_type=std_logic lab=NB1}
C {devices/lab_wire.sym} 1100 900 0 0 {name=l14 sig_type=std_logic lab=GB}
T {enm inverter, drives the big vcmb pmos
gate} 130 650 0 0 0.2 0.2 {}
T {second inverter, vcmb nmos gate} 680 650 0 0 0.2 0.2 {}
T {nand of ent and mb, so the vreft pmos waits for vcmb to open} 440 -190 0 0 0.2 0.2 {}
T {nand of enb and mb, then an inverter for the vrefb nmos} 440 1140 0 0 0.2 0.2 {}
T {vreft pmos, well on vreft so there is no body
effect; about 88 ohm at ss_cold, wide enough to settle
at DLY = 00 at ss, 85 C and 1.62 V} 1600 -40 0 0 0.2 0.2 {}
T {vcmb gate: lvt pmos carries it at 1.62 V, where the
lvt nmos is near threshold} 1600 270 0 0 0.2 0.2 {}
T {lvt nmos near threshold at ss_cold, so the gate is
sized on its pmos alone} 1600 420 0 0 0.2 0.2 {}
T {vrefb nmos, about 52 ohm at ss_cold} 1600 880 0 0 0.2 0.2 {}
