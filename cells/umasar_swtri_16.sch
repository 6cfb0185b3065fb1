v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BOT}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VREFT}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VREFB}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VCMB}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=ENT}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=ENB}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=ENM}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VDDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=VSSD}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VSSA}
T {enm inverter, drives the big vcmb pmos gate} -300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=ENM}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l3 lab=MB}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l5 lab=MB}
C {devices/lab_pin.sym} -220 20 0 0 {name=l6 lab=ENM}
C {devices/lab_pin.sym} -180 50 0 0 {name=l7 lab=VSSD}
C {devices/lab_pin.sym} -180 20 0 0 {name=l8 lab=VSSD}
T {second inverter, vcmb nmos gate} -60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=VDDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=MB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=MG}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l13 lab=MG}
C {devices/lab_pin.sym} -20 20 0 0 {name=l14 lab=MB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l15 lab=VSSD}
C {devices/lab_pin.sym} 20 20 0 0 {name=l16 lab=VSSD}
T {nand of ent and mb, so the vreft pmos waits for vcmb to open} 140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 lab=ENT}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l19 lab=GT}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l20 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=VDDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=MB}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l23 lab=GT}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l25 lab=GT}
C {devices/lab_pin.sym} 180 20 0 0 {name=l26 lab=ENT}
C {devices/lab_pin.sym} 220 50 0 0 {name=l27 lab=NT1}
C {devices/lab_pin.sym} 220 20 0 0 {name=l28 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l29 lab=NT1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l30 lab=MB}
C {devices/lab_pin.sym} 220 150 0 0 {name=l31 lab=VSSD}
C {devices/lab_pin.sym} 220 120 0 0 {name=l32 lab=VSSD}
T {nand of enb and mb, then an inverter for the vrefb nmos} 440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l33 lab=VDDD}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l35 lab=NB}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l36 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l37 lab=VDDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l38 lab=MB}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l39 lab=NB}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l41 lab=NB}
C {devices/lab_pin.sym} 480 20 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 520 50 0 0 {name=l43 lab=NB1}
C {devices/lab_pin.sym} 520 20 0 0 {name=l44 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 0 {name=l45 lab=NB1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l46 lab=MB}
C {devices/lab_pin.sym} 520 150 0 0 {name=l47 lab=VSSD}
C {devices/lab_pin.sym} 520 120 0 0 {name=l48 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l49 lab=VDDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l51 lab=GB}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l52 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l53 lab=GB}
C {devices/lab_pin.sym} 680 20 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 720 50 0 0 {name=l55 lab=VSSD}
C {devices/lab_pin.sym} 720 20 0 0 {name=l56 lab=VSSD}
T {vreft pmos, well on vreft so there is no body effect; 1.7 kohm at ss_cold, still 0.3 ns for a 16 group} -240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 330 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 300 0 0 {name=l57 lab=VREFT}
C {devices/lab_pin.sym} -220 330 0 0 {name=l58 lab=GT}
C {devices/lab_pin.sym} -180 360 0 0 {name=l59 lab=BOT}
C {devices/lab_pin.sym} -180 330 0 0 {name=l60 lab=VREFT}
T {vrefb nmos, 1 kohm at ss_cold} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 0 {name=l61 lab=BOT}
C {devices/lab_pin.sym} -20 330 0 0 {name=l62 lab=GB}
C {devices/lab_pin.sym} 20 360 0 0 {name=l63 lab=VREFB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l64 lab=VSSA}
T {vcmb gate: lvt pmos carries it at 1.62 V, where the lvt nmos is near threshold} 200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 330 0 0 {name=MCP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 300 0 0 {name=l65 lab=VCMB}
C {devices/lab_pin.sym} 180 330 0 0 {name=l66 lab=MB}
C {devices/lab_pin.sym} 220 360 0 0 {name=l67 lab=BOT}
C {devices/lab_pin.sym} 220 330 0 0 {name=l68 lab=VREFT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 330 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 0 {name=l69 lab=BOT}
C {devices/lab_pin.sym} 380 330 0 0 {name=l70 lab=MG}
C {devices/lab_pin.sym} 420 360 0 0 {name=l71 lab=VCMB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l72 lab=VSSA}
T {lvt nmos near threshold at ss_cold, so the gate is sized on its pmos alone} 360 400 0 0 0.2 0.2 {}
