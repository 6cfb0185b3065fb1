v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -380 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=TOP}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -600 -300 0 0 {name=p5 lab=GLOW}
C {devices/iopin.sym} -600 -280 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=PDB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {pd inverter, minimum} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=VSSA}
T {pd inverter, minimum} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 460 30 0 0 {name=l11 lab=SB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=VDDA}
T {nand clk pdb, hold when pd, drives only mps and mns} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 680 30 0 0 {name=l15 lab=SB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=VDDA}
T {nand clk pdb, matches mpa1} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MNA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17 lab=SB}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 900 30 0 0 {name=l19 lab=NA}
C {devices/lab_pin.sym} 900 0 0 0 {name=l20 lab=VSSA}
T {nand stack, series pair at the pmos width} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MNA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 lab=NA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=VSSA}
T {nand stack, matches mna1} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=SB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=S}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VDDA}
T {sample phase driver, 2 um for the ten gates on s} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l29 lab=S}
C {devices/lab_pin.sym} 200 200 0 0 {name=l30 lab=SB}
C {devices/lab_pin.sym} 240 230 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 240 200 0 0 {name=l32 lab=VSSA}
T {sample phase driver, half the pmos width} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MPSB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 420 200 0 0 {name=l34 lab=S}
C {devices/lab_pin.sym} 460 230 0 0 {name=l35 lab=SBB}
C {devices/lab_pin.sym} 460 200 0 0 {name=l36 lab=VDDA}
T {hold phase driver, drives mny, which must beat the cb pulldown} 400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l37 lab=SBB}
C {devices/lab_pin.sym} 640 200 0 0 {name=l38 lab=S}
C {devices/lab_pin.sym} 680 230 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 680 200 0 0 {name=l40 lab=VSSA}
T {hold phase driver, half the pmos width} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 0 {name=CBOOST W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 0 {name=l41 lab=CT}
C {devices/lab_pin.sym} 880 230 0 0 {name=l42 lab=CB}
T {boost cap about 0.5 pF, ten times the gate node} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l44 lab=G}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l45 lab=CT}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l46 lab=CT}
T {recharges ct in hold, well on ct} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNCB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l47 lab=CB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l48 lab=CBG}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 20 400 0 0 {name=l50 lab=VSSA}
T {holds cb at ground against the p node discharge} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 200 400 0 0 {name=l52 lab=S}
C {devices/lab_pin.sym} 240 430 0 0 {name=l53 lab=SD1}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 lab=VDDA}
T {weak stage into the delay cap} 180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 0 {name=l55 lab=SD1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 lab=S}
C {devices/lab_pin.sym} 460 430 0 0 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 460 400 0 0 {name=l58 lab=VSSA}
T {weak stage into the delay cap} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 400 0 0 {name=CDELAY W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 0 {name=l59 lab=SD1}
C {devices/lab_pin.sym} 660 430 0 0 {name=l60 lab=VSSA}
T {about 0.13 pF, a ns of delay and a negligible kick on sd1} 620 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MPD2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 860 400 0 0 {name=l62 lab=SD1}
C {devices/lab_pin.sym} 900 430 0 0 {name=l63 lab=SD}
C {devices/lab_pin.sym} 900 400 0 0 {name=l64 lab=VDDA}
T {strong stage, holds sd against the kick of its slow input} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MND2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l65 lab=SD}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l66 lab=SD1}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l68 lab=VSSA}
T {strong stage holds sd} 1060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 lab=S}
C {devices/lab_pin.sym} 20 630 0 0 {name=l71 lab=CBG}
C {devices/lab_pin.sym} 20 600 0 0 {name=l72 lab=VDDA}
T {nand of s and sd, releases cb late} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 600 0 0 {name=MPB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 200 600 0 0 {name=l74 lab=SD}
C {devices/lab_pin.sym} 240 630 0 0 {name=l75 lab=CBG}
C {devices/lab_pin.sym} 240 600 0 0 {name=l76 lab=VDDA}
T {nand, matches mpb1} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MNB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 0 {name=l77 lab=CBG}
C {devices/lab_pin.sym} 420 600 0 0 {name=l78 lab=S}
C {devices/lab_pin.sym} 460 630 0 0 {name=l79 lab=NB}
C {devices/lab_pin.sym} 460 600 0 0 {name=l80 lab=VSSA}
T {nand stack, 2 um for the 3 um mncb gate} 400 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MNB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l81 lab=NB}
C {devices/lab_pin.sym} 640 600 0 0 {name=l82 lab=SD}
C {devices/lab_pin.sym} 680 630 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 680 600 0 0 {name=l84 lab=VSSA}
T {nand stack, matches mnb1} 620 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MPG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l85 lab=CT}
C {devices/lab_pin.sym} 860 600 0 0 {name=l86 lab=P}
C {devices/lab_pin.sym} 900 630 0 0 {name=l87 lab=G}
C {devices/lab_pin.sym} 900 600 0 0 {name=l88 lab=CT}
T {ct onto the switch gate} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MPP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l90 lab=S}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l91 lab=P}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l92 lab=VDDA}
T {turns mpg off in hold} 1060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNPS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l93 lab=P}
C {devices/lab_pin.sym} -20 800 0 0 {name=l94 lab=S}
C {devices/lab_pin.sym} 20 830 0 0 {name=l95 lab=CB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l96 lab=VSSA}
T {starts mpg, long so p discharges gently into cb} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=MNPG L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l97 lab=P}
C {devices/lab_pin.sym} 200 800 0 0 {name=l98 lab=G}
C {devices/lab_pin.sym} 240 830 0 0 {name=l99 lab=CB}
C {devices/lab_pin.sym} 240 800 0 0 {name=l100 lab=VSSA}
T {holds mpg gate at vin once boosted} 180 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 0 {name=l101 lab=CB}
C {devices/lab_pin.sym} 420 800 0 0 {name=l102 lab=G}
C {devices/lab_pin.sym} 460 830 0 0 {name=l103 lab=VIN}
C {devices/lab_pin.sym} 460 800 0 0 {name=l104 lab=VSSA}
T {vin onto the bottom plate, small to limit input kick} 400 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=MNC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 0 {name=l105 lab=G}
C {devices/lab_pin.sym} 640 800 0 0 {name=l106 lab=VDDA}
C {devices/lab_pin.sym} 680 830 0 0 {name=l107 lab=Y}
C {devices/lab_pin.sym} 680 800 0 0 {name=l108 lab=VSSA}
T {cascode keeps the boosted gate off the pulldown} 620 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=MNY L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l109 lab=Y}
C {devices/lab_pin.sym} 860 800 0 0 {name=l110 lab=SBB}
C {devices/lab_pin.sym} 900 830 0 0 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 900 800 0 0 {name=l112 lab=VSSA}
T {gate discharge, must beat the cb pulldown in hold} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MSW L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l113 lab=TOP}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l114 lab=G}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l115 lab=VIN}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l116 lab=VSSA}
T {main switch, ron under 150 ohm at ss_cold} 1060 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPL1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l118 lab=S}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l119 lab=LN}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l120 lab=VDDA}
T {nor of s and y, never sees the boosted gate} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MPL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l121 lab=LN}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l122 lab=Y}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l123 lab=GLN}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l124 lab=VDDA}
T {nor stack, matches mpl1} 180 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1000 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 970 0 0 {name=l125 lab=GLN}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l126 lab=S}
C {devices/lab_pin.sym} 460 1030 0 0 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l128 lab=VSSA}
T {nor, small miller on gln} 400 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1000 0 0 {name=MNL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 970 0 0 {name=l129 lab=GLN}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l130 lab=Y}
C {devices/lab_pin.sym} 680 1030 0 0 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l132 lab=VSSA}
T {nor, holds gln low on a weak y level} 620 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1000 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l134 lab=GLN}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l135 lab=GLB}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l136 lab=VDDA}
T {output buffer, loads gln} 840 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l137 lab=GLB}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l138 lab=GLN}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l140 lab=VSSA}
T {output buffer, loads gln} 1060 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l142 lab=GLB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l143 lab=GLOW}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l144 lab=VDDA}
T {drives the logic input} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1200 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l145 lab=GLOW}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l146 lab=GLB}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l148 lab=VSSA}
T {drives the logic input} 180 1250 0 0 0.2 0.2 {}
