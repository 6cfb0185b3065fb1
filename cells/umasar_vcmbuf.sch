v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -230 -20 -300 {lab=VDDA}
N 420 -230 420 -300 {lab=VDDA}
N -280 -230 -280 -300 {lab=VDDA}
N -20 -200 -130 -200 {lab=VDDA}
N -130 -200 -130 -300 {lab=VDDA}
N 420 -200 530 -200 {lab=VDDA}
N 530 -200 530 -300 {lab=VDDA}
N -280 -200 -130 -200 {lab=VDDA}
N 20 -200 200 -200 {lab=X}
N 200 -200 380 -200 {lab=X}
N 200 -200 200 -150 {lab=X}
N 200 -150 -20 -150 {lab=X}
N -20 -170 -20 -150 {lab=X}
N -20 -150 -20 -30 {lab=X}
N -280 -170 -280 -150 {lab=X}
N -280 -150 -100 -150 {lab=X}
N -100 -150 -20 -150 {lab=X}
N 420 -170 420 -100 {lab=VCMB}
N 420 -100 420 -30 {lab=VCMB}
N -20 0 90 0 {lab=VSSA}
N 420 0 310 0 {lab=VSSA}
N -20 30 -20 70 {lab=TAIL}
N -20 70 120 70 {lab=TAIL}
N 120 70 200 70 {lab=TAIL}
N 200 70 420 70 {lab=TAIL}
N 420 70 420 30 {lab=TAIL}
N 200 70 200 170 {lab=TAIL}
N 0 200 80 200 {lab=IBIAS}
N 80 200 160 200 {lab=IBIAS}
N 80 200 80 150 {lab=IBIAS}
N 80 150 -40 150 {lab=IBIAS}
N -40 150 -40 170 {lab=IBIAS}
N -40 150 -330 150 {lab=IBIAS}
N -330 150 -330 170 {lab=IBIAS}
N -330 150 -600 150 {lab=IBIAS}
N -40 230 -40 300 {lab=VSSA}
N 200 230 200 300 {lab=VSSA}
N -330 230 -330 300 {lab=VSSA}
N -40 200 -150 200 {lab=VSSA}
N -150 200 -150 300 {lab=VSSA}
N 200 200 310 200 {lab=VSSA}
N 310 200 310 300 {lab=VSSA}
N -330 200 -150 200 {lab=VSSA}
N -60 0 -600 0 {lab=VCM}
N 460 0 560 0 {lab=FB}
N -600 -300 -280 -300 {lab=VDDA}
N -280 -300 -130 -300 {lab=VDDA}
N -130 -300 -20 -300 {lab=VDDA}
N -20 -300 420 -300 {lab=VDDA}
N 420 -300 530 -300 {lab=VDDA}
N -600 300 -330 300 {lab=VSSA}
N -330 300 -150 300 {lab=VSSA}
N -150 300 -40 300 {lab=VSSA}
N -40 300 200 300 {lab=VSSA}
N 200 300 310 300 {lab=VSSA}
N -780 520 -780 450 {lab=VDDA}
N -780 780 -780 850 {lab=VSSA}
N -780 550 -670 550 {lab=VDDA}
N -670 550 -670 450 {lab=VDDA}
N -780 750 -670 750 {lab=VSSA}
N -670 750 -670 850 {lab=VSSA}
N -900 450 -780 450 {lab=VDDA}
N -780 450 -670 450 {lab=VDDA}
N -900 850 -780 850 {lab=VSSA}
N -780 850 -670 850 {lab=VSSA}
N -820 550 -840 550 {lab=PD}
N -840 550 -840 650 {lab=PD}
N -840 650 -840 750 {lab=PD}
N -840 750 -820 750 {lab=PD}
N -1000 650 -840 650 {lab=PD}
N -840 750 -840 900 {lab=PD}
N -840 900 -400 900 {lab=PD}
N -400 900 240 900 {lab=PD}
N -370 200 -400 200 {lab=PD}
N -400 200 -400 900 {lab=PD}
N -780 580 -780 650 {lab=PDB}
N -780 650 -780 720 {lab=PDB}
N -780 650 -650 650 {lab=PDB}
N -650 650 -650 400 {lab=PDB}
N -650 400 -450 400 {lab=PDB}
N -450 400 -200 400 {lab=PDB}
N -200 400 240 400 {lab=PDB}
N -450 400 -450 -200 {lab=PDB}
N -450 -200 -320 -200 {lab=PDB}
N 240 400 240 560 {lab=PDB}
N 240 560 280 560 {lab=PDB}
N 240 900 240 720 {lab=PD}
N 240 720 280 720 {lab=PD}
N 320 590 320 640 {lab=VCM}
N 320 640 320 690 {lab=VCM}
N 320 640 200 640 {lab=VCM}
N 320 530 320 500 {lab=VCMB}
N 320 500 520 500 {lab=VCMB}
N 520 500 520 660 {lab=VCMB}
N 520 660 520 800 {lab=VCMB}
N 520 800 320 800 {lab=VCMB}
N 320 800 320 750 {lab=VCMB}
N 320 560 430 560 {lab=VDDA}
N 320 720 430 720 {lab=VSSA}
N 420 -100 700 -100 {lab=VCMB}
N 700 -100 900 -100 {lab=VCMB}
N 700 -100 700 480 {lab=VCMB}
N 700 480 700 660 {lab=VCMB}
N 520 660 700 660 {lab=VCMB}
N 820 480 820 510 {lab=VCMB}
N 820 570 820 600 {lab=VSSA}
N 1000 480 1000 510 {lab=VCMB}
N 1000 570 1000 600 {lab=VSSA}
N 1180 480 1180 510 {lab=VCMB}
N 1180 570 1180 600 {lab=VSSA}
N 1360 480 1360 510 {lab=VCMB}
N 1360 570 1360 600 {lab=VSSA}
N 1540 480 1540 510 {lab=VCMB}
N 1540 570 1540 600 {lab=VSSA}
N 1720 480 1720 510 {lab=VCMB}
N 1720 570 1720 600 {lab=VSSA}
N 700 480 820 480 {lab=VCMB}
N 820 480 1000 480 {lab=VCMB}
N 1000 480 1180 480 {lab=VCMB}
N 1180 480 1360 480 {lab=VCMB}
N 1360 480 1540 480 {lab=VCMB}
N 1540 480 1720 480 {lab=VCMB}
N 820 600 1000 600 {lab=VSSA}
N 1000 600 1180 600 {lab=VSSA}
N 1180 600 1360 600 {lab=VSSA}
N 1360 600 1540 600 {lab=VSSA}
N 1540 600 1720 600 {lab=VSSA}
N 1720 600 1800 600 {lab=VSSA}
N 820 660 820 690 {lab=VCMB}
N 820 750 820 780 {lab=VSSA}
N 1000 660 1000 690 {lab=VCMB}
N 1000 750 1000 780 {lab=VSSA}
N 1180 660 1180 690 {lab=VCMB}
N 1180 750 1180 780 {lab=VSSA}
N 1360 660 1360 690 {lab=VCMB}
N 1360 750 1360 780 {lab=VSSA}
N 1540 660 1540 690 {lab=VCMB}
N 1540 750 1540 780 {lab=VSSA}
N 700 660 820 660 {lab=VCMB}
N 820 660 1000 660 {lab=VCMB}
N 1000 660 1180 660 {lab=VCMB}
N 1180 660 1360 660 {lab=VCMB}
N 1360 660 1540 660 {lab=VCMB}
N 820 780 1000 780 {lab=VSSA}
N 1000 780 1180 780 {lab=VSSA}
N 1180 780 1360 780 {lab=VSSA}
N 1360 780 1540 780 {lab=VSSA}
N 1540 780 1620 780 {lab=VSSA}
C {devices/iopin.sym} -600 0 0 1 {name=p1 lab=VCM}
C {devices/iopin.sym} 900 -100 0 0 {name=p2 lab=VCMB}
C {devices/ipin.sym} 560 0 0 1 {name=p3 lab=FB}
C {devices/iopin.sym} -600 150 0 1 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -1000 650 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -600 -300 0 1 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 300 0 1 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 1 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MNT L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 0 0 0 {name=MN1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 1 {name=MN2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 1 {name=MP1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -800 550 0 0 {name=MPDI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 750 0 0 {name=MNDI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -350 200 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MPOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 720 0 0 {name=MNTG L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 560 0 0 {name=MPTG L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 540 0 0 {name=CDEC0 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 540 0 0 {name=CDEC1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 540 0 0 {name=CDEC2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 540 0 0 {name=CDEC3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 540 0 0 {name=CDEC4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 540 0 0 {name=CDEC5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 720 0 0 {name=CDEC6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 720 0 0 {name=CDEC7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 720 0 0 {name=CDEC8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 720 0 0 {name=CDEC9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 720 0 0 {name=CDEC10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 90 0 0 1 {name=l1 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 310 0 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -900 450 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -900 850 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 200 640 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 430 560 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 430 720 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1800 600 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -100 -150 0 0 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 120 70 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} -200 400 0 0 {name=l12 sig_type=std_logic lab=PDB}
T {diode for the
1 uA bias, long
for matching} -145 235 0 0 0.2 0.2 {}
T {four fingers of the
diode, 4 uA tail} 215 240 0 0 0.2 0.2 {}
T {lvt pair in weak inversion
keeps the tail high} -60 30 0 1 0.2 0.2 {}
T {lvt pair, inverting
input, matches mn1} 460 30 0 0 0.2 0.2 {}
T {small mirror so its pole
stays above 100 MHz} -30 -130 0 1 0.2 0.2 {}
T {mirror output,
matches mp1} 430 -160 0 0 0.2 0.2 {}
T {tail off in pd} -320 240 0 0 0.2 0.2 {}
T {mirror off in pd} -270 -260 0 0 0.2 0.2 {}
T {pd inverter, static only} -880 500 0 1 0.2 0.2 {}
T {pd inverter, half
the pmos width} -880 790 0 1 0.2 0.2 {}
T {ties vcmb to vcm in pd} 330 440 0 0 0.2 0.2 {}
T {ties vcmb to vcm in pd} 330 830 0 0 0.2 0.2 {}
T {decoupling, 11 x 1.8 pF} 800 420 0 0 0.2 0.2 {}
