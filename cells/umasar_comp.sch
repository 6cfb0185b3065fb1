v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=RDY}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VSSA}
T {every pmos at 0.18 um, since at 0.15 um the idle pmos leak about 1 uA at ff_hot} -200 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MPD1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l3 lab=PDB}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDDA}
T {pd inverter, static only} -260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l8 lab=VSSA}
T {minimum, static only} 40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPG1 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=CLKC}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=CLKEB}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=VDDA}
T {nand of clkc and pdb, 3 um for the reset edge} 340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPG2 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l15 lab=CLKEB}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l16 lab=VDDA}
T {matches mpg1} 640 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNG1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l17 lab=CLKEB}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l18 lab=CLKC}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l19 lab=NG}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l20 lab=VSSA}
T {series pair, 2 um for the resolve edge} 940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MNG2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l24 lab=VSSA}
T {matches mng1} 1240 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 60 0 0 {name=MPE L=0.18 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -220 60 0 0 {name=l26 lab=CLKEB}
C {devices/lab_pin.sym} -180 90 0 0 {name=l27 lab=CLKE}
C {devices/lab_pin.sym} -180 60 0 0 {name=l28 lab=VDDA}
T {2 x 3 um, drives the precharge gates on reset} -260 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNE L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l29 lab=CLKE}
C {devices/lab_pin.sym} 80 60 0 0 {name=l30 lab=CLKEB}
C {devices/lab_pin.sym} 120 90 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 120 60 0 0 {name=l32 lab=VSSA}
T {3 um, turns the tail on fast} 40 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MTAIL L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 380 60 0 0 {name=l34 lab=CLKE}
C {devices/lab_pin.sym} 420 90 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 420 60 0 0 {name=l36 lab=VSSA}
T {3 um, modest so the pair keeps a high gm/id} 340 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MINP L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l37 lab=SN}
C {devices/lab_pin.sym} 680 60 0 0 {name=l38 lab=INP}
C {devices/lab_pin.sym} 720 90 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 720 60 0 0 {name=l40 lab=VSSA}
T {3 x 4 um, gm for noise, 9 to 17 fF input} 640 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MINN L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l41 lab=SP}
C {devices/lab_pin.sym} 980 60 0 0 {name=l42 lab=INN}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l44 lab=VSSA}
T {matches minp} 940 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l45 lab=SN}
C {devices/lab_pin.sym} 1300 90 0 0 {name=l46 lab=VSSA}
T {about 52 fF, sets the integration window for noise} 1240 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 220 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 190 0 0 {name=l47 lab=SP}
C {devices/lab_pin.sym} -200 250 0 0 {name=l48 lab=VSSA}
T {matches csn} -260 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MLNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 190 0 0 {name=l49 lab=XN}
C {devices/lab_pin.sym} 80 220 0 0 {name=l50 lab=XP}
C {devices/lab_pin.sym} 120 250 0 0 {name=l51 lab=SN}
C {devices/lab_pin.sym} 120 220 0 0 {name=l52 lab=VSSA}
T {2 um latch nmos} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MLNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l53 lab=XP}
C {devices/lab_pin.sym} 380 220 0 0 {name=l54 lab=XN}
C {devices/lab_pin.sym} 420 250 0 0 {name=l55 lab=SP}
C {devices/lab_pin.sym} 420 220 0 0 {name=l56 lab=VSSA}
T {matches mlnn} 340 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=MLPN L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 680 220 0 0 {name=l58 lab=XP}
C {devices/lab_pin.sym} 720 250 0 0 {name=l59 lab=XN}
C {devices/lab_pin.sym} 720 220 0 0 {name=l60 lab=VDDA}
T {2 um latch pmos} 640 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MLPP L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 980 220 0 0 {name=l62 lab=XN}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l63 lab=XP}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l64 lab=VDDA}
T {matches mlpn} 940 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MRXN L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l66 lab=CLKE}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l67 lab=XN}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l68 lab=VDDA}
T {3 um output precharge for the reset time} 1240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 380 0 0 {name=MRXP L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 350 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} -220 380 0 0 {name=l70 lab=CLKE}
C {devices/lab_pin.sym} -180 410 0 0 {name=l71 lab=XP}
C {devices/lab_pin.sym} -180 380 0 0 {name=l72 lab=VDDA}
T {matches mrxn} -260 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=MRSN L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 350 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 80 380 0 0 {name=l74 lab=CLKE}
C {devices/lab_pin.sym} 120 410 0 0 {name=l75 lab=SN}
C {devices/lab_pin.sym} 120 380 0 0 {name=l76 lab=VDDA}
T {4 um, recharges csn in time and clears memory} 40 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 380 0 0 {name=MRSP L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 380 380 0 0 {name=l78 lab=CLKE}
C {devices/lab_pin.sym} 420 410 0 0 {name=l79 lab=SP}
C {devices/lab_pin.sym} 420 380 0 0 {name=l80 lab=VDDA}
T {matches mrsn} 340 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 380 0 0 {name=MPBN1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 680 380 0 0 {name=l82 lab=XN}
C {devices/lab_pin.sym} 720 410 0 0 {name=l83 lab=YN}
C {devices/lab_pin.sym} 720 380 0 0 {name=l84 lab=VDDA}
T {small first stage keeps the latch load low} 640 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MNBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l85 lab=YN}
C {devices/lab_pin.sym} 980 380 0 0 {name=l86 lab=XN}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l88 lab=VSSA}
T {half the pmos width} 940 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 380 0 0 {name=MPBP1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l90 lab=XP}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l91 lab=YP}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l92 lab=VDDA}
T {matches mpbn1} 1240 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 540 0 0 {name=MNBP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 510 0 0 {name=l93 lab=YP}
C {devices/lab_pin.sym} -220 540 0 0 {name=l94 lab=XP}
C {devices/lab_pin.sym} -180 570 0 0 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} -180 540 0 0 {name=l96 lab=VSSA}
T {matches mnbn1} -260 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MPBN2 L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 80 540 0 0 {name=l98 lab=YN}
C {devices/lab_pin.sym} 120 570 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 120 540 0 0 {name=l100 lab=VDDA}
T {4 um, drives 20 fF and the nand} 40 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=MNBN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 380 540 0 0 {name=l102 lab=YN}
C {devices/lab_pin.sym} 420 570 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 420 540 0 0 {name=l104 lab=VSSA}
T {half the pmos width} 340 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 540 0 0 {name=MPBP2 L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 0 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 680 540 0 0 {name=l106 lab=YP}
C {devices/lab_pin.sym} 720 570 0 0 {name=l107 lab=OUTP}
C {devices/lab_pin.sym} 720 540 0 0 {name=l108 lab=VDDA}
T {matches mpbn2} 640 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MNBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 980 540 0 0 {name=l110 lab=YP}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l112 lab=VSSA}
T {matches mnbn2} 940 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 540 0 0 {name=MPR1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l114 lab=OUTP}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l115 lab=RDYN}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l116 lab=VDDA}
T {1 um rdy nand of the outputs} 1240 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 700 0 0 {name=MPR2 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 670 0 0 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} -220 700 0 0 {name=l118 lab=OUTN}
C {devices/lab_pin.sym} -180 730 0 0 {name=l119 lab=RDYN}
C {devices/lab_pin.sym} -180 700 0 0 {name=l120 lab=VDDA}
T {matches mpr1} -260 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l121 lab=RDYN}
C {devices/lab_pin.sym} 80 700 0 0 {name=l122 lab=OUTP}
C {devices/lab_pin.sym} 120 730 0 0 {name=l123 lab=NR}
C {devices/lab_pin.sym} 120 700 0 0 {name=l124 lab=VSSA}
T {series pair, 1 um} 40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l125 lab=NR}
C {devices/lab_pin.sym} 380 700 0 0 {name=l126 lab=OUTN}
C {devices/lab_pin.sym} 420 730 0 0 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 420 700 0 0 {name=l128 lab=VSSA}
T {matches mnr1} 340 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPR3 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 680 700 0 0 {name=l130 lab=RDYN}
C {devices/lab_pin.sym} 720 730 0 0 {name=l131 lab=RDYI}
C {devices/lab_pin.sym} 720 700 0 0 {name=l132 lab=VDDA}
T {2 um rdy buffer} 640 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l133 lab=RDYI}
C {devices/lab_pin.sym} 980 700 0 0 {name=l134 lab=RDYN}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l135 lab=VSSA}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l136 lab=VSSA}
T {half the pmos width} 940 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MPR4 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l138 lab=RDYI}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l139 lab=RDY}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l140 lab=VDDA}
T {3 um, drives 20 fF} 1240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 860 0 0 {name=MNR4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 830 0 0 {name=l141 lab=RDY}
C {devices/lab_pin.sym} -220 860 0 0 {name=l142 lab=RDYI}
C {devices/lab_pin.sym} -180 890 0 0 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} -180 860 0 0 {name=l144 lab=VSSA}
T {2 um, fast rdy fall on reset} -260 905 0 0 0.2 0.2 {}
