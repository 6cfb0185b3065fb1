v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -380 0 0 {name=p1 lab=VCM}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VCMB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} -600 -320 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -600 -300 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -600 -280 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {diode for the 1 uA bias, long for matching} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MNT L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=VSSA}
T {four fingers of the diode, 4 uA tail} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=MN1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=VCM}
C {devices/lab_pin.sym} 460 30 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=VSSA}
T {lvt pair in weak inversion keeps the tail high} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=MN2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l13 lab=VCMB}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 680 30 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=VSSA}
T {lvt pair, inverting input, matches mn1} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MP1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=l19 lab=X}
C {devices/lab_pin.sym} 900 0 0 0 {name=l20 lab=VDDA}
T {small mirror so its pole stays above 100 MHz} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l23 lab=VCMB}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=VDDA}
T {mirror output, matches mp1} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPDI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=PD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=PDB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VDDA}
T {pd inverter, static only} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MNDI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l29 lab=PDB}
C {devices/lab_pin.sym} 200 200 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 240 230 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 240 200 0 0 {name=l32 lab=VSSA}
T {pd inverter, half the pmos width} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 460 230 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 460 200 0 0 {name=l36 lab=VSSA}
T {tail off in pd} 400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=MPOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 640 200 0 0 {name=l38 lab=PDB}
C {devices/lab_pin.sym} 680 230 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l40 lab=VDDA}
T {mirror off in pd} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=MNTG L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l41 lab=VCM}
C {devices/lab_pin.sym} 860 200 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 900 230 0 0 {name=l43 lab=VCMB}
C {devices/lab_pin.sym} 900 200 0 0 {name=l44 lab=VSSA}
T {ties vcmb to vcm in pd} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MPTG L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l45 lab=VCMB}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l46 lab=PDB}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l47 lab=VCM}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l48 lab=VDDA}
T {ties vcmb to vcm in pd} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CDEC0 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l49 lab=VCMB}
C {devices/lab_pin.sym} 0 430 0 0 {name=l50 lab=VSSA}
T {decoupling, 11 x 1.8 pF} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 400 0 0 {name=CDEC1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l51 lab=VCMB}
C {devices/lab_pin.sym} 220 430 0 0 {name=l52 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 400 0 0 {name=CDEC2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 0 {name=l53 lab=VCMB}
C {devices/lab_pin.sym} 440 430 0 0 {name=l54 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 400 0 0 {name=CDEC3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 0 {name=l55 lab=VCMB}
C {devices/lab_pin.sym} 660 430 0 0 {name=l56 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 620 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=CDEC4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 880 370 0 0 {name=l57 lab=VCMB}
C {devices/lab_pin.sym} 880 430 0 0 {name=l58 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CDEC5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l59 lab=VCMB}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l60 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 1060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CDEC6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l61 lab=VCMB}
C {devices/lab_pin.sym} 0 630 0 0 {name=l62 lab=VSSA}
T {decoupling, 11 x 1.8 pF} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 600 0 0 {name=CDEC7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l63 lab=VCMB}
C {devices/lab_pin.sym} 220 630 0 0 {name=l64 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 600 0 0 {name=CDEC8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 0 {name=l65 lab=VCMB}
C {devices/lab_pin.sym} 440 630 0 0 {name=l66 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 400 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 600 0 0 {name=CDEC9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 0 {name=l67 lab=VCMB}
C {devices/lab_pin.sym} 660 630 0 0 {name=l68 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 620 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 600 0 0 {name=CDEC10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 880 570 0 0 {name=l69 lab=VCMB}
C {devices/lab_pin.sym} 880 630 0 0 {name=l70 lab=VSSA}
T {decoupling, 11 x 1.8 pF} 840 650 0 0 0.2 0.2 {}
