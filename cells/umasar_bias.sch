v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=PD}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=IBVCM}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=IBDLY}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=VSSA}
T {beta multiplier, weak inversion so the current follows n*ut*ln(4)/r} -300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l4 lab=VDDA}
T {long l for mirror accuracy} -160 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDDA}
T {diode, same as mp1} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l12 lab=VSSA}
T {unit nmos} -160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l15 lab=NR}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l16 lab=VSSA}
T {four units, sets the ln(4)} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -20 0 0 {name=R1 W=0.35 L=52.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l17 lab=NR}
C {devices/lab_pin.sym} 20 10 0 0 {name=l18 lab=VSSA}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l19 lab=VSSA}
T {res_high_po sets 1 ua} 60 -70 0 0 0.2 0.2 {}
T {pmos mirror outputs} 200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l20 lab=VDDA}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l22 lab=IBVCM}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l23 lab=VDDA}
T {1:1 copy for the vcm buffer} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l26 lab=IBDLY}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l27 lab=VDDA}
T {1:1 copy for the delay} 540 -350 0 0 0.2 0.2 {}
T {start-up: su stays high until the nmos side conducts} -300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=MP5 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} -220 150 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} -180 180 0 0 {name=l30 lab=SU}
C {devices/lab_pin.sym} -180 150 0 0 {name=l31 lab=VDDA}
T {weak pull-up, gated by pd; l 15, as the kit's bin at l 20 has a negative pclm at ss} -160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MN3 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l32 lab=SU}
C {devices/lab_pin.sym} -220 300 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} -180 330 0 0 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} -180 300 0 0 {name=l35 lab=VSSA}
T {two units outpull mp5 once running} -160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l36 lab=VBP}
C {devices/lab_pin.sym} -20 150 0 0 {name=l37 lab=SU}
C {devices/lab_pin.sym} 20 180 0 0 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 20 150 0 0 {name=l39 lab=VSSA}
T {kick, pulls vbp low} 40 100 0 0 0.2 0.2 {}
T {power-down} 200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 280 150 0 0 {name=l41 lab=PD}
C {devices/lab_pin.sym} 320 180 0 0 {name=l42 lab=PDB}
C {devices/lab_pin.sym} 320 150 0 0 {name=l43 lab=VDDA}
T {pd inverter, static only} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l44 lab=PDB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l45 lab=PD}
C {devices/lab_pin.sym} 320 330 0 0 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} 320 300 0 0 {name=l47 lab=VSSA}
T {half the pmos width, static only} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 0 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 480 150 0 0 {name=l49 lab=PDB}
C {devices/lab_pin.sym} 520 180 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 520 150 0 0 {name=l51 lab=VDDA}
T {turns the pmos side off} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l52 lab=VBN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l53 lab=PD}
C {devices/lab_pin.sym} 520 330 0 0 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 520 300 0 0 {name=l55 lab=VSSA}
T {turns the nmos side off} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l56 lab=SU}
C {devices/lab_pin.sym} 680 300 0 0 {name=l57 lab=PD}
C {devices/lab_pin.sym} 720 330 0 0 {name=l58 lab=VSSA}
C {devices/lab_pin.sym} 720 300 0 0 {name=l59 lab=VSSA}
T {holds the kick off} 740 250 0 0 0.2 0.2 {}
